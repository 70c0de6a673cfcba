# hebrailamp

hebrailamp is a rail-to-rail input and output class-AB buffer on IHP SG13G2 for sensor and
ADC-driver channels. It is built from sg13_hv devices, the kit's rppd resistors and cap_cmim
capacitors, and runs from 2.7 V to 3.6 V between -40 C and 125 C. In unity gain it drives 2 kOhm
to mid-supply in parallel with 20 pF, and in fast mode a 1 V step settles to 0.1% well within
150 ns. A pin selects fast or slow mode (all currents scaled by four), and a 5-bit code trims the
offset over about +-12 mV. The output pair is biased by two feedforward translinear class-AB
loops, which hold the device that turns off near half its quiescent current. A start-up
calibration uses the amplifier itself to choose the code: SystemVerilog logic on the 1.2 V
supply runs a successive approximation through level shifters, input switches and a clocked
comparator (doc/calibration.md). The datasheet is doc/datasheet.md.

## Blocks

```
                 +-----------------+  nfold_l/r   +------------------+  gp   +-------------------+
  inp ---------->| hebrailamp_     |------------->| hebrailamp_      |------>| hebrailamp_       |
  inn (= out) -->| input           |  pfold_l/r   | summing          |  gn   | classab           |---> out
                 | NMOS + PMOS     |------------->| folded cascode,  |------>| MOP, MON,         |
                 | pairs, switch   |              | Cm1+Rz1, Cm2+Rz2 |<--flp-| MABP/MABN, MFP/MFN|
                 +-----------------+              |                  |--fln->| two stacks        |
                        ^   ^                     +------------------+       +-------------------+
                        |   |                            ^  ^                   |         |
  fast ---->+-----------------+  bp, bn                  |  |                  vddo      vsso
            | hebrailamp_bias |--------------------------+  |
            | beta multiplier,|  bt    +-----------------+  |
            | start-up, x4    |------->| hebrailamp_trim |--+ nfold_l/r
            +-----------------+        | 5 binary cells  |<--- trim4..trim0
                                       +-----------------+
```

| File | Contents |
|---|---|
| ip/hebrailamp.sp | top cell, wiring only |
| ip/hebrailamp_input.sp | complementary pairs, half-density PMOS tail, current switch with its replica gate (drop held in both modes), 1:1 handover mirror |
| ip/hebrailamp_summing.sp | top sources on their own line, cascodes, bottom mirror, triode-referenced cascode biases, Miller capacitors with Rz |
| ip/hebrailamp_classab.sp | output pair, class-AB pair, floating source, the two loop stacks and the floating source's own stack (drawn) |
| ip/hebrailamp_bias.sp | beta-multiplier with its 1 pF pole capacitor, start-up branch, mode inverter, distribution legs, line diodes, trim line |
| ip/hebrailamp_trim.sp | code buffers, five finger-built current cells, steering pairs |
| ip/hebrailamp_calswitch.sp | transmission gates from the pins to the pair gates, to the reference and to out; the reference divider at a quarter of VDD |
| ip/hebrailamp_comparator.sp | clocked StrongARM comparator with PMOS inputs of out against the reference, with its hold latch |
| ip/hebrailamp_shift.sp, ip/hebrailamp_shiftdown.sp | level shifters up from vdd_core (placed by the chip) and down to it |
| ip/hebrailamp_wires.sp | estimated wire loads on the nets between blocks |
| rtl/hebrailamp_calibration.sv | the calibration logic |
| flow/ | the script that takes the logic through the kit's stock OpenROAD flow |
| layout/hebrailamp_classab.py | the klayout.db script that draws the core from the kit's PCells |
| hebrailamp/layout_rules.py | our own measure of LU.b and the wide-metal spacing on a GDS |
| hebrailamp/trim.py | the trim search |
| hebrailamp/model.py | the error model of settling, offset and noise |
| hebrailamp/plots.py, hebrailamp/datasheet.py | the datasheet's curves and results table, from the decks under plots/ and a sign-off run |
| benches/ | the ngspice decks, their shared fixture, the trim search bench and the core's benches |

Estimated wire loads follow one rule in the blocks that are not drawn: 2 fF on every net inside a
block (in the WIRE LOADS section at the end of each block), 10 fF on every net between blocks,
50 fF on gp and gn and 100 fF on out (in hebrailamp_wires). The drawn core has no estimate, since
its extraction carries 330 fF of wiring capacitance (CI run below).

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | core supply, 2.7 V to 3.6 V |
| vddo, vsso | supply | sources of MOP and MON only, tied to vdd and vss in the chip |
| inp, inn | input | rail-to-rail inputs, inn tied to out for unity gain |
| out | output | 2 kOhm to mid-supply and 20 pF |
| fast | input | high selects fast mode |
| trim4 .. trim0 | input | offset code, trim4 is the MSB, codes 15 and 16 lie half a step either side of zero |
| vdd_core | supply | logic supply, 1.08 V to 1.32 V |
| cal, integrate, strobe | input | calibration phases at VDD level, from the up-shifters; low in normal use |
| bias_ok, decision | output | at vdd_core level, to the calibration logic |

## Layout

![hebrailamp_classab layout](doc/images/hebrailamp_classab_layout.png)

The class-AB core is drawn by layout/hebrailamp_classab.py from the kit's PCells, 46.4 um by
80.0 um (3710 um2). MON sits at the bottom and MOP at the top, each in two halves with its loop
device (MDN1, MDP1) between them, so that the 40:1 loops match. MABN with MFN and MABP with MFP
are ABBA islands with dummy fingers at the row ends; they cannot share a diffusion, because the
two devices of each pair have no source or drain net in common (note classab_centroid_wells).
Substrate ties run as strips between the rows. In the CI run below the kit's KLayout deck finds
no error, LVS matches 15 devices and 11 ports, and our own rules script gives a worst LU.b
distance of 11.4 um (limit 20 um) and no wide-metal spacing below its rule (least 0.30 um on
Metal3 and Metal4 beside a wide line, against 0.24 um). The planted fault layout_open_centroid
(an open drain in one MABN island) fails LVS. The core's own configuration,
signoff/hebrailamp_classab.toml, judges the extracted core alone at typ, slow, slow_cold,
skew_hot and fast: at rest it draws 430 uA at typ (324 uA at slow_cold to 450 uA at fast), and the
off-device ratio is at least 0.274, at slow_cold (core_offdevice, limit 0.25; 0.407 to 0.418 at the
other corners).

## Results

All figures come from one whole `signoff run signoff/hebrailamp.toml`, made by `.ci/run` on a
clean clone of commit 61d7432 with an empty HOME. It ended in SIGNOFF OPEN, because three of the
project's own rows are missed and stand in signoff/pending, and the core's own configuration
ended in SIGNOFF PASS. Every locked row is met. Every amplifier bench simulates the class-AB core
from its extraction and the other blocks from their schematics; signoff marks such rows "on the
schematic" because not every block is drawn. "Typ" is the typical corner (the worst typical
sample for rows with samples), "worst" the worst of typ, slow, slow_cold, fast, skew_hot and
fast_wcs_cold (ff, 3.6 V, -40 C with wcs passives, a crossing that CI holds). The trim rows hold
on 16 mismatch samples at typ, slow, fast and skew_hot, the calibration row on 4 samples at every
locked corner. The tables were generated by `python3 -m hebrailamp.datasheet` from that run's
values.csv (with `--limits signoff/hebrailamp.toml` for the project's rows), and the datasheet
(doc/datasheet.md) holds the locked table with its curves.

| Row | Limit | Typ | Worst | At | Source |
|---|---|---|---|---|---|
| function_typ | <= 10 mV | 0.6066 | 0.6066 | typ | transistors, extracted core |
| function | <= 10 mV | 0.6066 | 0.9741 | slow | transistors, extracted core |
| ugb_fast | >= 20 MHz | 29.92 | 22.44 | slow | transistors, extracted core |
| pm_fast | >= 55 deg | 70.49 | 62.28 | skew_hot | transistors, extracted core |
| ugb_slow | >= 4 MHz | 9.449 | 6.444 | slow | transistors, extracted core |
| pm_slow | >= 55 deg | 69.57 | 61.19 | skew_hot | transistors, extracted core |
| settle_fast | <= 150 ns | 61.09 | 83.32 | slow_cold | transistors, extracted core |
| swing_high | <= 10 mV | 0.4325 | 0.5847 | skew_hot | transistors, extracted core |
| swing_low | <= 10 mV | 0.626 | 1.015 | slow | transistors, extracted core |
| offset_trimmed | <= 1 mV | 0.4952 | 0.5384 | slow sample 3 | transistors, extracted core |
| offset_trimmed_temp | <= 2.5 mV | 1.265 | 1.337 | slow sample 3 | transistors, extracted core |
| offset_untrimmed (stretch) | <= 12 mV | 2.81 | 2.81 | typ sample 1 | transistors, extracted core |
| offset_cm (stretch) | <= 12 mV | 0.156 | 0.1991 | slow | transistors, extracted core |
| offdevice_fast | >= 0.25 | 0.4426 | 0.3122 | slow_cold | transistors, extracted core |
| offdevice_slow | >= 0.25 | 0.4134 | 0.3651 | slow_cold | transistors, extracted core |
| idd_fast | <= 1.6 mA | 0.881 | 0.881 | typ | transistors, extracted core |
| startup | <= 20 us | 0.5956 | 0.7746 | slow_cold | transistors, extracted core |
| model_settling | <= 15 % | 4.173 | 10.25 | skew_hot | model and extracted core |
| noise (stretch) | <= 20 nV/rtHz | 27.21 | 36.59 | slow | transistors, extracted core |
| ugb_cm_flat (stretch) | <= 20 % | 30.47 | 58.35 | fast_wcs_cold | transistors, extracted core |
| calibration | <= 1 mV | 0.3409 | 0.4684 | skew_hot sample 1 | transistors, extracted core |
| logic_bench | <= 0 | 0 | 0 | typ | RTL in Icarus |
| logic_reset | <= 0 | 0 | 0 | typ | RTL in Icarus |
| flow_setup_slack | >= 0 ns | 78.15 | 78.15 | typ | routed logic |
| flow_hold_slack | >= 0 ns | 0.0989 | 0.0989 | typ | routed logic |
| flow_violations | <= 0 | 0 | 0 | typ | routed logic |

The project's own rows, beyond the specification, from the same run:

| Row | Limit | Typ | Worst | At | Source |
|---|---|---|---|---|---|
| iq_cm_fast | <= 15 % | 67.53 | 75.87 | fast_wcs_cold | transistors, extracted core |
| iq_cm_slow | <= 15 % | 87.49 | 102.2 | fast_wcs_cold | transistors, extracted core |
| idd_cm_fast | <= 15 % | 34.91 | 40.37 | fast_wcs_cold | transistors, extracted core |
| offdevice_high_fast | >= 0.25 | 0.5256 | 0.4934 | fast_wcs_cold | transistors, extracted core |
| offdevice_high_slow | >= 0.25 | 0.4262 | 0.364 | fast_wcs_cold | transistors, extracted core |
| calibration_low | <= 1 mV |  | 0.3442 | slow_cold sample 1 | transistors, extracted core |
| mode_return | >= 0.98 <= 1.02 | 1 | 1 | slow | transistors, extracted core |

The calibration itself, its power-up orders, the fast pin held low and a null beside a code
boundary are in doc/calibration.md. The four planted faults are caught: startup_cut by the
startup row, miller_half (one Miller capacitor halved, which moves the model's settling time) by
pm_fast, code_in_on_done (the manual code loaded when a calibration ends) by logic_bench, all in
that run, and layout_open_centroid by LVS in the core's configuration.

The output device that should turn off, at 150 mV from each rail (swing bench of the same run),
in uA, fast mode and slow mode. At the low rail MOP falls as the loop intends. At the high rail
MON stays above its quiescent current, because the NMOS pair takes its tail from the top folding
nodes and the class-AB branch falls (note high_rail_off_device); the idle bench shows the same
rise of Iq without load (rows iq_cm_fast and iq_cm_slow).

| Corner | MON at the high rail, fast / slow | MOP at the low rail, fast / slow |
|---|---|---|
| typ | 565 / 213 | 223 / 65 |
| slow | 507 / 162 | 227 / 62 |
| slow_cold | 286 / 99 | 145 / 42 |
| fast | 641 / 275 | 242 / 72 |
| skew_hot | 669 / 209 | 316 / 83 |
| fast_wcs_cold | 563 / 246 | 202 / 61 |

Mismatch beyond the trim, 8 fixed-seed samples at typ (`make mismatch`, commit dc823ed): the
off-device ratio stays within 0.415 to 0.445 in fast mode and 0.376 to 0.468 in slow mode, and
the supply current within 0.814 to 0.954 mA in fast mode and 0.238 to 0.298 mA in slow mode, so
no row needs samples for it.

The crossings of the specification's ranges (ff at 125 C and 2.7 V, ff at -40 C and 3.6 V with
wcs passives, ss at -40 C and 3.6 V, fs and sf at 2.7 V at both temperature ends) were run once
outside CI and are recorded in doc/crossings.md. Every locked row is met there. One of them
showed a ringing bias core, which was mended and is now a corner of the CI run.

signoff/pending lists what stays open: the project's rows for Iq and supply current across the
common mode (finding S2 of the review, four attempts in note classab_branch_common_mode), the
missed stretch rows ugb_cm_flat and noise (slow mode runs at a quarter of the current), and a find
in the kit's own DRC deck. Every locked row is met.

## Use

    make typ                       # func and the main benches at typ, through signoff sim
    make corners MODE=fast         # that mode's benches at every corner
    make trim MC=8                 # the trim search on 8 mismatch samples
    make model MODE=slow STEP=1.0  # the error model's settling, offset and noise (CORNER= picks another)
    make mismatch                  # force and idle on 8 mismatch samples at typ
    make blocks                    # the calibration blocks' own benches at typ
    make logic                     # the calibration logic's testbench and reset test in Icarus
    make flow                      # the logic through the kit's stock OpenROAD flow
    make calibration               # the calibration runs outside CI (doc/calibration.md), hours of CPU
    make layout                    # draw the core into build/layout
    make pex                       # draw and extract it (build/extracted)
    make plots                     # the datasheet's curves and the layout image in doc/images
    make test                      # the test command that CI runs

Every target that simulates draws the core first (`make layout`), so each one runs on a clean
clone. `make typ`, `make corners`, `make mismatch` and `make blocks` run every bench at every
corner even when a run misses a row. They then list each missed run by bench and corner, with the
rows that were not met, and exit with an error once. While the idle bench's project rows
iq_cm_fast, iq_cm_slow and idd_cm_fast are missed (they stand in signoff/pending), `make typ` ends
with that list. In a working tree of commit a47da10 (not a fresh clone) it ran all seven benches
and did so after 1 min 55 s. In the same tree at commit 24b1a85, whose netlists and Makefile have
not changed since, `make corners MODE=slow` ran its 30 runs (five benches at six corners) in
22 min 9 s with nothing missed.
`make test` builds its own Python environment under build/venv from requirements.txt, runs the
pytest tests and our own layout rules on the drawn core, and then `signoff run` on both
configurations in signoff/. `make plots` takes the offsets from the values.csv of a sign-off run
(VALUES=, by default that of the last `make test`).

The project needs the `signoff` command, the project's sign-off tool, together with ngspice
(with its d_cosim code model for Icarus), Icarus Verilog, KLayout, the IHP SG13G2 kit under
PDK_ROOT, and OpenROAD-flow-scripts at FLOW_HOME with Yosys and OpenROAD. Only a last line of SIGNOFF PASS is signed off;
SIGNOFF OPEN means that everything that failed is on the pending list. `.ci/run` calls
`make test`, prints signoff/pending and requires PASS or OPEN from both configurations. The `.ci/run` of the results
above ran alone on the machine (8 cores) in 23 min 20 s: the amplifier's rows took 959 s and its
planted faults 405 s. The faults run after the rows, two cores each, so the startup bench of
startup_cut runs its six corners in three rounds. Two more clean-clone runs gave the same
tables: commit 8f7f868 (documents, the pending list and its print in `.ci/run` changed) in
23 min 59 s, and commit 8544634 (the trim bench's sources and line parsing built once, with a
check that each analysis made its own plot, and comments) in 23 min 58 s. Three cuts took the
run from 34 min 56 s (commit 403797a) to these figures, each with the same corners, samples and
checks:

- The startup bench's 10 us ramp runs with a largest step of 5 ns and its held start with the
  default 10 ns, in place of 2 ns for both (note startup_ramp_timestep).
- The settle bench and the model bench's transistor run take a largest step of 0.5 ns in place
  of 0.1 ns, and the exit from the 1 mV band is interpolated between samples. The worst
  settle_fast figure moved from 83.06 ns to 83.32 ns, and the worst model_settling from 9.47% to
  10.25%.
- The trim bench solves the points of one temperature in one ngspice session, by a dc sweep over
  the supply in each mode, and falls back to a session for each point where a sweep fails (note
  trim_steps). On the samples compared (16 at typ, 4 at slow, 2 at fast and at skew_hot) its
  codes and figures are those of the single steps to within 0.001 mV, and the trim rows of this
  run equal those of the run of 403797a.

The CPU minutes of each bench below come from the same run, as the sum over its runs of the time
from the first to the last file written in each run folder (each run is one single-threaded
ngspice or script), generated by `python3 -m hebrailamp.bench_minutes
build/signoff/hebrailamp/spec`. The planted faults ran after the rows and are not in the table.

| Bench | Runs | CPU minutes |
|---|---|---|
| cal | 20 | 38.6 |
| trim | 64 | 23.7 |
| cal_low | 8 | 18.1 |
| startup | 6 | 16.0 |
| cm | 6 | 5.3 |
| model | 6 | 4.0 |
| flow | 1 | 2.5 |
| settle | 6 | 2.5 |
| func | 6 | 1.9 |
| force | 6 | 1.7 |
| ac_slow | 6 | 1.3 |
| idle | 6 | 1.1 |
| swing | 6 | 1.0 |
| ac_fast | 6 | 1.0 |
| noise | 6 | 0.9 |
| logic | 1 | 0.1 |
| all | 160 | 119.8 |
