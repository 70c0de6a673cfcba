Design review of the plan
=========================

The plan was reviewed before any design work, from the specification and the plan
alone. Ten findings came back, and every one was taken into the design. The table keeps each
failing case, its severity, the fix, and the bench and corner that show it closed. Figures in
the last column come from the whole sign-off run that the README names, on the extracted core,
unless they say otherwise. A second
reading of the plan gave four more cases, listed after the table.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Fast corner, fast mode, mid-supply. The output pole without the output pair's gate
       capacitance is put at 2 GBW, while with it the pole sits at 1.2 to 1.4 GBW and the phase
       margin falls to 39 to 51 degrees.
     - High
     - Each Miller capacitor (1.57 pF cap_cmim) is in series with a 2.4 kOhm rppd resistor for a
       left-half-plane zero, and the output pair runs at about 430 uA at typ.
     - ac_fast and ac_slow pm_deg at every corner in CI (worst 63.6 degrees in fast mode and
       61.7 degrees in slow mode, both at skew_hot). On the schematic of the first landing
       ac_fast printed cgg of MOP and MON from its operating point (0.56 pF and 0.17 pF at typ,
       0.69 pF and 0.25 pF with the overlap capacitances); it no longer does, because
       extraction renames the devices.
   * - 2
     - ss, 2.7 V, 125 C with bcs passives. Small Miller capacitors and a high bias current
       against slow output devices give about 53.5 degrees.
     - Medium
     - The crossing is the corner skew_hot, so every row holds there.
     - ac_fast and ac_slow at skew_hot in CI.
   * - 3
     - Fast corner, common mode VDD - 0.4 V. The NMOS pair has a lower slope factor, so its gm
       is 10 to 20% higher and the phase margin drops by about 4 degrees.
     - Medium
     - The ac benches report the worst of 0.3 V, the handover, VDD/2 and VDD - 0.3 V. The
       handover mirror was first drawn 0.85:1, but at the slow corner the NMOS pair then had
       about 10% less gm than the PMOS pair and the bandwidth fell to 18.3 MHz, so it is now
       1:1 with a wider NMOS pair.
     - ac_fast at fast with the four common modes, and cm.ugb_spread_pct at every corner. The
       stretch row ugb_cm_flat is missed (35% to 67%) and listed as pending.
   * - 4
     - slow_cold, common mode 1.5 V to 2.5 V. A switch gate at a fixed VDD - 1.1 V takes the
       tail only after the PMOS tail source has left saturation.
     - Medium
     - The switch gate is VDD less the V_SG of a diode-connected copy of the switch at tail
       density (XMSR), less a drop of about 0.25 V across XRSW that is the same in both
       modes (R3).
     - cm at slow_cold in both modes prints the tail source's V_SD and current (see R3).
       settle at slow_cold (82.2 ns).
   * - 5
     - slow_cold, fast mode. The PTAT-over-R bias gives the least tail current there, and a
       weak-inversion pair would slew at 13 V/us, leaving 13 ns of margin.
     - Medium
     - Both pairs run in moderate inversion (gm/Id near 14) on a 90 uA tail.
     - settle at slow_cold and slow in CI (82.2 ns and 69.4 ns, the worse of both edges).
   * - 6
     - typ, 16 mismatch samples, code chosen in fast mode and used in slow mode. The current
       sources' share of the offset grows in slow mode to about 1.7 mV.
     - High
     - Top sources and mirrors run at gm/Id near 6 on large areas. The trim search chooses one
       code from both modes and the bench reports the worse mode.
     - trim at typ, slow, fast and skew_hot with 16 samples, both modes (0.89 mV worst at
       27 C, 1.78 mV over temperature).
   * - 7
     - A unit of 0.19 uA gives a trim range of +-9.2 mV.
     - Low
     - One unit is 0.25 uA in fast mode (1/30 of the trim line), about 0.4 mV at the input, so a
       code step is about 0.8 mV.
     - trim at typ prints the offsets at codes 0 and 31.
   * - 8
     - slow_cold, 10 us ramp. Coupling of the ramp seeds the beta-multiplier, so the
       zero-current state is never tested.
     - Medium
     - The startup bench also starts at full VDD with the bias lines held at the rails by
       ``.ic`` and runs a 1 ms ramp, in both modes. The planted fault startup_cut disconnects the
       start-up injector.
     - startup at every corner, slow_cold among them (0.78 us worst), and the fault startup_cut
       in CI, which gives 40 us (never in its band) at every corner.
   * - 9
     - ff, 2.7 V, 125 C. Fixed cascode biases approach triode as the thresholds fall.
     - Medium
     - The cascode gates come from replicas of the cascodes on triode devices, which follow the
       top sources' and mirror's V_DSsat (R4). The first fix, diodes at a reduced density, left
       the cascodes in triode at this crossing.
     - func, swing and force at the crossing, once outside CI (crossings note): 0.78 mV,
       0.58 and 0.80 mV, and ratios of 0.45 and 0.44.
   * - 10
     - slow_cold, output at VDD - 0.15 V. The plan asked gp to reach 0.4 V, which the class-AB
       pair cannot allow.
     - Low
     - The headroom rule compares V_SG of MOP at 0.15 V and the load current with
       VDD - V_GS(MON) - V_DS(MABN), and its mirror image for gn.
     - swing at every corner, both modes, printing gp, gn and the off-device current.

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 56

   * - No.
     - Case
     - Outcome
   * - 1
     - A dead amplifier passes the start-up row, because its output rests at mid-supply, which is
       also its own final value.
     - Held. The startup input sits at 0.5 V, the output is timed to within 10 mV of 0.5 V and
       must stay there, and a run that never arrives fails. The held-state start is checked for
       a converged operating point.
   * - 2
     - At 2.7 V mid-supply lies in the pair handover, so a code chosen at 3.3 V can miss 1 mV.
     - Held. The trim bench measures the chosen code at 2.7, 3.3 and 3.6 V at each temperature
       and reports the worst. The handover was later moved so that mid-supply at 2.7 V lies
       below it at every process (R1).
   * - 3
     - No run holds the binding rows to the extracted core.
     - Held. The core is drawn, and its layout key in the sign-off configuration makes every
       bench simulate its extraction; without the GDS the extraction, and with it every row,
       fails. The trim bench takes every block from the sign-off netlist and stops when one of
       them is missing.
   * - 4
     - One code cannot hold 1 mV in both modes, because the trim current scales by four while
       gm1 scales by about three.
     - Held, and fixed. The trim cells mirror their own line, which the fast pin scales by three
       like gm1 rather than by four, the search aims midway between the best codes of the two
       modes, and the bench reports the worse mode.

Review of the first landing
---------------------------

The whole amplifier was read as netlists and run at every corner and at the crossings of the
specification's ranges. Eight findings came back. Figures in the last column name their runs;
"CI run" is the whole sign-off run that the README names, on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Fast corner, 16 samples: offset_trimmed_temp 3.50 mV (fast mode at 125 C) and
       offset_trimmed 0.95 mV. The trim rows were held at typ only.
     - High
     - Two causes, each mended. The folded cascode left saturation when hot, which moved the
       systematic offset (cascodes wider, cascode bias from a replica on a triode device, top
       sources on a half-density line). At 2.7 V mid-supply lay inside the current-switch
       handover, so one code could not serve both pairs (smaller replica drop, half-density
       tail). The step stays within 5% of 0.8 mV over the four processes and was not changed
       for temperature.
     - trim rows at typ, slow, fast and skew_hot on 16 samples in CI: worst 0.89 mV at 27 C
       (skew_hot) and 1.78 mV over temperature (fast). Notes trim_steps and
       cascode_headroom_hot.
   * - R2
     - typ: MFN 0.4 uA against 49 uA in MABN, because fln sits at the bottom mirror's V_GS.
     - Medium
     - MFN's gate has its own stack on a replica of the bottom mirror (XMDN1F, XMDN2F, XMDNSF).
     - Whole-amplifier op at typ: MFP 48.1, MFN 51.6, MABP 50.3, MABN 49.2 uA. The core's block
       bench prints the pair and floating-source totals in CI; core_split prints the four
       currents at typ and at the other corners (crossings note).
   * - R3
     - slow_cold, slow mode, common mode above 1.8 V: tail source V_SD 0.11 V, tail 16.9 uA
       against 17.9 uA, because the replica drop followed the mode's current.
     - Medium
     - The replica resistor is a string of four segments, three of which XMRS shorts in fast
       mode, so the drop is the same in both modes. The drop was then lowered to about 0.25 V
       with the tail at half density (R1).
     - cm in both modes at every corner in CI prints the tail's V_SD and current. slow_cold:
       tail falls from 69.31 to 68.06 uA in fast mode and 17.98 to 17.73 uA in slow mode, with
       at least 0.20 V across it (note slow_mode_tail_saturation).
   * - R4
     - ff, 125 C, 2.7 V: swing_low 7.14 mV, func 2.91 mV; the PMOS and NMOS cascodes and, at a
       low common mode, the PMOS pair were in triode.
     - Medium
     - As R1, first cause. The crossing is recorded with the others rather than kept as a
       corner, because it meets every row with margin.
     - swing 0.58 and 0.81 mV, func 0.78 mV at the crossing (note cascode_headroom_hot), and the
       crossings note.
   * - R5
     - typ, output at VDD - 0.15 V: MON 528 uA against about 455 uA at rest (565 uA against
       430 uA in the CI run).
     - Low
     - Not mended. MOP works at its triode edge there, and a larger MOP costs phase margin in
       the loop it drives. No row fails.
     - swing prints the off-device current at both rails in both modes at every corner in CI;
       the README lists it (note high_rail_off_device).
   * - R6
     - Low supply, -40 C: poor convergence of the operating point, cause unknown.
     - Low
     - Cause found in part: the Miller-zero nodes reach DC only through rppd resistors, whose
       r3_cmc conductance collapses on wild Newton steps. A 1 TOhm shunt on every node is in the
       sign-off options. The rest of the cold slow-mode fallbacks is still unexplained after
       three recorded attempts.
     - Note cold_op_convergence. Every bench checks the state it measures.
   * - R7
     - make corners MODE=slow ran idle; make layout named a pending key that did not exist;
       about 30 lines repeated in every deck.
     - Low
     - MODE=slow runs the slow-mode benches only; make layout draws the core; the supplies,
       pins, bias guess and load are in benches/fixture.inc (pins and load alone in
       benches/pins.inc for the ramped start-up bench).
     - make targets; every deck includes the fixture.
   * - R8
     - On a clean clone with an empty HOME, make test stopped on "No module named pytest".
     - Medium
     - make test builds a venv under build/ from requirements.txt and uses it; .ci/run calls
       make test and nothing else.
     - .ci/run on a clean clone with an empty HOME (README).

Finding 9 of the plan's review now has its run: func, swing and force at ff, 125 C, 2.7 V and
the other crossings are in the crossings note, after the fix of R4.

Review of the calibration plan
------------------------------

The start-up calibration changes the architecture, so its plan was reviewed by reading, before any
design, against the specification and the figures of the first landing. Seven findings came back,
and each fix was taken into the plan before the blocks were designed. Runs named "calibration
note" are the ones outside CI in doc/calibration.md.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - Fast mode, 24 MHz, 2.7 V, offset -1.6 mV: a fixed open-loop wait of 2 us from the rail
       moves out by 0.6 V for the -2.0 mV residual of code 16, so bit 4 is kept wrongly.
     - High
     - Each bit closes the loop around the reference for 2 us, integrates for 5 us from there,
       and a clocked comparator (hebrailamp_comparator) reads out against the reference.
     - The logic bench runs offsets beside every code boundary from both rails. The cal row at
       every corner on 4 samples in CI, and the sample nearest a boundary in the calibration
       note.
   * - C2
     - Any finished calibration with code_in at 00000: code took code_in as soon as cal fell.
     - High
     - code_in is loaded only at reset release and on a load pulse.
     - The logic bench checks the code 100 us after cal_done with code_in set to another value.
       The cal bench holds code_in at 01010 and reads the code after cal_done. The planted fault
       code_in_on_done loads code_in when a calibration ends and fails logic_bench.
   * - C3
     - vdd_core first, VDD on the 1 ms ramp: the search ends with VDD near 0.12 V and code 00000;
       with vdd_core absent the cal shifter's state is undefined.
     - High
     - The search waits for a synchronised bias_ok. bias_ok rises only once the bias core runs
       and vdd has passed a threshold below 2.7 V (note bias_ok_supply). Every up-shifter rests
       low without vdd_core (note shift_rest_without_core).
     - The shift bench with vdd_core absent and dropped at four corners. Both power-up orders
       with the 1 ms ramp in the calibration note.
   * - C4
     - Offset +0.39 mV at 27 C: the truncating search ends at code 15 with +0.79 mV.
     - Medium
     - One extra unit cell, half a code step, goes to nfold_l while cal is high, so the kept code
       leaves at most half a step either way.
     - The halfstep bench: -0.504 to -0.505 of a code step at typ, slow, slow_cold, fast and
       skew_hot. The logic bench's model, and the cal row.
   * - C5
     - Fast pin low: a code chosen in slow mode leaves -1.10 mV in fast mode for a 2.5 mV offset.
     - Medium
     - cal forces fast mode inside hebrailamp (fastb = NOR(fast, cal)).
     - The halfstep bench with the fast pin low moves the offset by less than 1e-9 mV. The
       fast pin held low in the calibration note.
   * - C6
     - A 300 Ohm inn switch with 1.3 pF of pair gates puts a pole near 410 MHz and costs up to
       6 degrees of phase margin at the fast corner.
     - Medium
     - The inn switch is at most 100 Ohm over the input range at every corner, the inp switch at
       most 300 Ohm.
     - The calswitch bench: inn at most 63 Ohm at slow_cold and 73 Ohm at slow and skew_hot, inp
       at most 191 Ohm. ac_fast at fast with the switches: 63.98 degrees against 64.02 without
       them; every ac row in CI.
   * - C7
     - Calibration at -40 C, use at 125 C: a 4 mV correction drifts by 2.85 mV as the step grows.
     - Low
     - None in the loop. The calibration nulls the offset where it runs, and its drift is the
       trim drift that R1 mended.
     - The trim rows at typ, slow, fast and skew_hot on 16 samples in CI.

Review of the specification as built
------------------------------------

The amplifier was read as netlists and benches at commit 816584e, when every locked row was met
with the class-AB core extracted. Seven findings came back (S1 to S7). A review of the plan
beyond the specification (shutdown, current limit, noise, drawn blocks and CI time) gave five
more (B1 to B5). Runs named "CI run" are the clean-clone ``.ci/run`` that the README names.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - vdd_core first, VDD on a 1 ms ramp: the search runs at 2.2 V to 2.4 V, where mid-supply
       lies inside the input handover. Slow_cold, sample 3: a code chosen there misses by up to
       1.37 mV at 2.7 V.
     - High
     - The reference is a quarter of VDD (an rppd divider of 60 kOhm over 20 kOhm), below the
       input handover at every supply where bias_ok can be high, its hysteresis included. The
       comparator has PMOS inputs to work at that level (note calibration_low_supply).
     - The bench cal_low holds the search at the supply where bias_ok rises and reads the offset
       at 2.7 V, on 4 samples at slow_cold and fast_wcs_cold (row calibration_low, CI run).
       Before the fix the same case missed by 1.08 mV at slow_cold, sample 2. The 1 ms ramp with
       vdd_core first ran outside CI on 4 samples at each corner on the released circuit, worst
       0.428 mV (calibration note).
   * - S2
     - typ, no load current: fast-mode Iq 452 uA at mid-supply and 758 uA at VDD - 0.3 V, because
       the NMOS pair takes its tail from the top folding nodes and the class-AB branch falls from
       100 uA to 55 uA.
     - Medium
     - Not mended after four recorded attempts (note classab_branch_common_mode). Holding the
       branch exposes a gm peak of about 35% at the handover that costs the phase margin there
       (attempts 1 to 3). A second switch that squares the NMOS pair's share flattened the gm and
       held every margin, but slowed the rising step across the handover to 75.9 ns at skew_hot
       against 40.9 ns falling, and model_settling failed at three corners in the whole run of
       commit 16b4006, so it was taken out. The rows iq_cm_fast, iq_cm_slow and idd_cm_fast stay
       pending, and the note high_rail_off_device now names the branch current as the cause. The
       branch is taken up again with a changed input stage and a new count of attempts, together
       with the loop's margins over the whole input range.
     - The idle bench prints Iq and the supply current at 0.3 V, mid-supply and VDD - 0.3 V, and
       force runs at VDD - 0.3 V, at every corner (project rows iq_cm_fast, iq_cm_slow,
       idd_cm_fast, offdevice_high_fast and offdevice_high_slow, CI run). The swing bench's
       off-device currents at the rails are in the README.
   * - S3
     - slow, fast mode, 100 kHz: 22.5 nV/rtHz, the bottom mirror's flicker leading.
     - Low
     - The noise bench runs both modes and prints the contributors' split. Three attempts are
       recorded (note noise_mirror). The best brings fast mode under 20 nV/rtHz at every corner
       but leaves pm_slow 1 degree over its limit at skew_hot and doubles the UGB spread over
       the common mode, so it was not kept. Slow mode runs the pairs and the fold at a quarter
       of the current, and without the mirror its other devices still give 25.0 nV/rtHz at
       slow, so the stretch row stays pending.
     - The noise bench at every corner prints both modes, the split and the cascode margins (CI
       run). The attempts are in note noise_mirror.
   * - S4
     - Clean clone with an empty HOME: ``make typ`` stops after 1 s for want of the drawn core.
     - Medium
     - Every target that simulates depends on ``make layout``.
     - ``make typ`` on a clean clone of commit 27e16a1 with an empty HOME: the core drawn and all
       seven benches run at typ in 2 min 41 s.
   * - S5
     - core_offdevice is 0.27 at slow_cold, a corner that the core's own configuration did not
       run.
     - Low
     - The core's configuration runs typ, slow, slow_cold, skew_hot and fast.
     - The core's configuration in the CI run. Before it, core_offdevice gave 0.274 at slow_cold
       and 0.418 at skew_hot on the extracted core (`signoff sim signoff/hebrailamp_classab.toml
       core --corner C`).
   * - S6
     - No bench switched from slow mode to fast mode.
     - Low
     - The idle bench runs fast, slow and fast again, and the project row mode_return holds the
       supply current after the return to 2% of the first value.
     - The idle bench at every corner (row mode_return, CI run).
   * - S7
     - The cal bench fails in a run folder whose path holds a capital letter, because ngspice
       lowercases d_cosim's arguments.
     - Medium
     - The Icarus program is named by its file name, relative to the run folder, and the bench
       stops on a program path that holds a capital.
     - The cal bench at typ on 4 samples in a folder made by mktemp (RunCAL.qDCW) gave the
       offsets of the earlier bench to four digits (note cal_bench_capital_path).
   * - B1
     - Shutdown with only gp and gn clamped: MABN carries 145 uA and vddo draws 159 uA 20 us after
       the edge.
     - Critical
     - dp2 to vdd, dn2 and dn2f to vss, gp to vddo and gn to vsso, and every bias line to its
       rail: bn and bt to vss, bp and both bpt lines to vdd (note shutdown). On waking the core's
       clamps follow two delayed lines of the bias block.
     - The shutdown bench at every corner (rows shutdown_current and shutdown_leakage, CI run):
       vdd and vddo together draw at most 18.5 nA 20 us after the edge and 14.9 nA
       after 1 ms, and vddo and vsso carry at most 22 nA from 1 us after the edge.
   * - B2
     - The supply detector draws about 2 uA in shutdown.
     - High
     - XMV14 opens the detector's stack at its top, and XME3 holds supply_low high, so supply_bad
       and bias_ok keep their bad levels. The detector's re-check counts in the wake-up rows.
     - The same bench: bias_ok is low 20 us after the edge at every corner and rises again
       0.10 us to 0.35 us after enable, within a wake-up of at most 0.69 us in fast mode and
       3.19 us in slow mode (rows wake_fast and wake_slow, CI run).
   * - B3
     - A current limit referred to the bias lines would move by four with the mode.
     - High
     - XMLIM, a pcore leg of its own outside the mode switch, feeds the limit's reference, with N
       times it near 24 mA at typ (note current_limit). The planted fault limit_mode_reference
       takes XMLIM's gate from bp.
     - The short bench at every corner, both modes (rows short_current_min, short_current_max and
       limit_ringing, CI run): 15.96 mA to 41.16 mA, the fast-mode limit 5% to 22% above the
       slow-mode one, and ringing of at most 4.7%. The fault fails short_current_min
       (8.74 mA at slow_cold, and below 15 mA at five corners).
   * - B4
     - The noise was put down to the thermal gm of the folding sources, while the bottom
       mirror's flicker leads, and degeneration has little headroom.
     - Medium
     - The split is printed, and the mirror area and rppd degeneration were weighed at
       slow_cold and at ff, 125 C, 2.7 V (note noise_mirror). Degeneration needs a mode signal
       in the summing block and a matching resistor in the drawn core, so it waits for the
       core's next redraw.
     - The noise bench's split and margins at every corner (CI run), and the phase margin rows at
       skew_hot and fast for each attempt (note noise_mirror).
   * - B5
     - CI took 32 to 35 minutes against an aim of 30.
     - Medium
     - The trim search checks each step's mismatch draw from ngspice's listing of every device's
       mismatch parameters instead of a second op at an anchor point, and solves the points of
       one temperature in one session by dc sweeps over the supply (note trim_steps). The cal
       bench stops each transient once its read is over, and the search at the supply threshold
       runs at the two corners of its row only. The startup bench's 10 us ramp takes a largest
       step of 5 ns and its held start the default, in place of 2 ns for both (note
       startup_ramp_timestep). The settling runs take a largest step of 0.5 ns with the band
       exit interpolated, in place of 0.1 ns.
     - The clean-clone .ci/run of commit 61d7432, alone on 8 cores: 23 min 20 s (rows 959 s,
       faults 405 s, 119.8 CPU-minutes of benches), against 34 min 56 s for commit 403797a. The
       README gives each bench's CPU minutes.

Review of the repairs
---------------------

The landing of commit bc0f466 (the calibration reference at a quarter of VDD, the project's rows
over the common mode, the mode return and the fresh-clone targets) was read as netlists, benches
and notes, with runs of ``signoff sim`` and a clean-clone ``.ci/run`` and ``make typ``. Five
findings came back (S8 to S12). "CI run" below is the clean-clone ``.ci/run`` of commit c53697a,
which ended in SIGNOFF PASS for both configurations.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S8
     - fast_wcs_cold, a supply that sags after bias_ok rises: bias_ok's hysteresis of about
       100 mV could hold it high down to about 1.82 V on a sample with a low threshold, where a
       quarter of VDD lies inside the input handover. A margin, not a failure seen.
     - Medium
     - A switch (XMV11, driven from cal through XMV12 and XMV13) opens the supply detector's
       hysteresis branch while cal is high, so bias_ok falls where it rose and the logic restarts
       the search (note calibration_supply_sag). With cal high it falls 2 mV to 4 mV above the
       rising threshold, which lies below 2.7 V at every corner.
     - The bench cal_low climbs until bias_ok rises, sags at 5 mV/us until it falls and holds
       5 mV above that threshold for the search that restarts there, then reads the offset at
       2.7 V. In the CI run every sample of both corners restarted once, searched at 1.921 V to
       2.054 V (fast_wcs_cold) and 2.149 V to 2.279 V (slow_cold), and met calibration_low
       (worst 0.360 mV, slow_cold sample 4), in 18.9 CPU-minutes against 18.1 for the held case.
       The supply_good bench falls with cal high in a second pass (2.2214 V against a rise at
       2.2195 V at typ).
   * - S9
     - Clean clone, ``make corners MODE=fast``: idle's missed rows stop the loop after three of
       45 runs, and ``make typ`` ends in "Error 1".
     - High
     - Each loop runs every bench at every corner, keeps the bench, corner and missed rows of
       each failed run, lists them at the end and exits non-zero once. fast_wcs_cold joins
       CORNERS.
     - On clean clones with an empty HOME, ``make typ`` (commit c53697a) ran its seven benches in
       1 min 59 s with nothing missed, and ``make corners MODE=fast`` (commit 0a022be, the same
       circuit and benches) ran all 54 runs in 38 min 25 s and listed one miss, idd_cm_max_fast
       at skew_hot, which ``signoff sim`` judges at the corner that it is given although the row
       holds at typ only.
   * - S10
     - Fast mode at the slow corner: 19.75 MHz at VDD - 0.2 V. skew_hot: 57.8 degrees in the
       handover. No row held the loop away from mid-supply, and holding the class-AB branch took
       the handover to 53.5 degrees at the fast corner.
     - High
     - The cm bench adds seven levels at its own handover and 0.05 V steps to 0.15 V either
       side, and prints the UGB and phase margin at all 18 levels in both modes. Project rows
       ugb_cm_fast, ugb_cm_slow, pm_cm_fast and pm_cm_slow hold the least of them at the locked
       limits. The margin came back from the class-AB core (Iq a quarter higher at the output
       devices' old density, MOP at 0.4u, note classab_high_rail) and a faster tail return
       mirror (note input_gm_handover).
     - CI run: ugb_cm_fast 20.50 MHz (slow, at 0.2 V), ugb_cm_slow 6.33 MHz (slow),
       pm_cm_fast 59.58 degrees (fast, in the handover), pm_cm_slow 59.87 degrees (skew_hot).
       Settling at slow_cold 82.5 ns rising and 81.8 ns falling. The aims of 25 MHz and
       60 degrees are not reached at the slow and fast corners (note input_gm_handover).
   * - S11
     - With the branch held, 3 mA sunk at VDD - 0.3 V in slow mode: MOP at 0.234 to 0.247 of Iq
       at fast and fast_wcs_cold.
     - High
     - The cause was Iq rising at the high level through MON's drain-induced barrier lowering,
       not MOP itself. The output level steers a sixth of the NMOS stack current (XMCN, XMCP),
       so the NMOS loop holds Iq over the output range (note classab_high_rail).
     - CI run: offdevice_high_slow at least 0.298 (fast_wcs_cold) and offdevice_high_fast at
       least 0.326 (slow_cold), with the branch held.
   * - S12
     - typ, branch held: the supply gains 17.6% at VDD - 0.3 V, and slow-mode Iq moves 18.8% to
       26.7% through MON's channel-length modulation and barrier lowering.
     - Medium
     - The same steering of the NMOS stack. Above the handover the supply still gains the
       returned NMOS tail, 8.7% at typ. iq_cm_slow and idd_cm_fast are met, so neither stands
       out of reach (attempts in note classab_high_rail).
     - CI run: iq_cm_fast at most 9.8% (skew_hot), iq_cm_slow 12.3% (fast_wcs_cold),
       idd_cm_fast 11.7% (fast_wcs_cold), idd_cm_max_fast 1.093 mA at typ. The rows stand off
       the pending list.
   * - S13
     - ff and ss, bcs, 2.7 V, -40 C: 52.7 to 53.3 degrees in the handover. ss, wcs, 3.6 V,
       125 C: 19.4 MHz near VDD - 0.3 V, with MFP off.
     - High
     - Double injection. Mirror 70u/2u, Miller 1.57 pF, Rz 2.4 kOhm (note loop_crossings).
     - Four crossing rows in CI.
   * - S14
     - 100 ns supply ramp: bias_ok pulses high before the bias runs. A 1 kOhm source leaves
       50.4 degrees in the handover at the fast corner.
     - Low
     - The datasheet and README state the ramps and the source.
     - Deck copies (notes bias_ok_supply, loop_crossings).
