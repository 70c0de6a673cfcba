# hebrailamp

hebrailamp is a rail-to-rail input and output class-AB buffer on IHP SG13G2 for sensor and
ADC-driver channels. It is built from sg13_hv devices, the kit's rppd resistors and cap_cmim
capacitors, and runs from 2.7 V to 3.6 V between -40 C and 125 C. In unity gain it drives 2 kOhm
to mid-supply in parallel with 20 pF from an input source of 50 Ohm or less, and in fast mode a
1 V step settles to 0.1% well within 150 ns. A pin selects fast or slow mode (all currents scaled
by four), and a 5-bit code trims the offset over about +-12 mV. The output pair is biased by two feedforward translinear class-AB
loops, which hold the device that turns off near half its quiescent current. A start-up
calibration uses the amplifier itself to choose the code: SystemVerilog logic on the 1.2 V
supply runs a successive approximation through level shifters, input switches and a clocked
comparator (doc/calibration.md). An enable pin shuts the amplifier down with out at high
impedance, and the output current is limited to between 15 mA and 45 mA each way. The datasheet
is doc/datasheet.md.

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
| ip/hebrailamp_input.sp | complementary pairs, half-density PMOS tail, current switch with its replica gate (drop held in both modes), 1:1 handover mirror, a PMOS mirror that returns the NMOS tail to the top folding nodes, the tail line's shutdown clamp |
| ip/hebrailamp_summing.sp | top sources on their own line, cascodes, bottom mirror, triode-referenced cascode biases, Miller capacitors with Rz, the top-source line's shutdown clamp |
| ip/hebrailamp_classab.sp | output pair, class-AB pair, floating source, the two loop stacks, the floating source's own stack, the output level's steering of the NMOS stack, the output current limit (sense copies, comparisons, clamps) and the shutdown switches (drawn) |
| ip/hebrailamp_bias.sp | beta-multiplier with its 1 pF pole capacitor, start-up branch, mode inverter, distribution legs, line diodes, trim line, supply detector whose hysteresis opens while cal is high, the current limit's reference leg, the shutdown clamps and the delayed lines that release the core on waking |
| ip/hebrailamp_trim.sp | code buffers, five finger-built current cells, steering pairs |
| ip/hebrailamp_calswitch.sp | transmission gates from the pins to the pair gates, to the reference and to out; the reference divider at a quarter of VDD |
| ip/hebrailamp_comparator.sp | clocked StrongARM comparator with PMOS inputs of out against the reference, with its hold latch |
| ip/hebrailamp_shift.sp, ip/hebrailamp_shiftdown.sp | level shifters up from vdd_core (placed by the chip) and down to it |
| ip/hebrailamp_wires.sp | estimated wire loads on the nets between blocks |
| rtl/hebrailamp_calibration.sv | the calibration logic |
| flow/ | the script that takes the logic through the kit's stock OpenROAD flow |
| layout/hebrailamp_classab.py | the klayout.db script that draws the core from the kit's PCells |
| hebrailamp/layout_rules.py | our own measure of LU.b and the wide-metal spacing on a GDS |
| hebrailamp/merge_fingers.py | merges the parallel fingers of the core's extraction into the netlist that the amplifier's benches simulate |
| hebrailamp/trim.py | the trim search |
| hebrailamp/model.py | the error model of settling, offset and noise |
| hebrailamp/plots.py, hebrailamp/datasheet.py | the datasheet's curves and results table, from the decks under plots/ and a sign-off run |
| benches/ | the ngspice decks, their shared fixture, the trim search bench and the core's benches |

Estimated wire loads follow one rule in the blocks that are not drawn: 2 fF on every net inside a
block (in the WIRE LOADS section at the end of each block), 10 fF on every net between blocks,
50 fF on gp and gn and 100 fF on out (in hebrailamp_wires). The drawn core has no estimate, since
its extraction carries 600 fF of wiring capacitance (CI run below).

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | core supply, 2.7 V to 3.6 V |
| vddo, vsso | supply | sources of MOP and MON only, tied to vdd and vss in the chip |
| inp, inn | input | rail-to-rail inputs, inn tied to out for unity gain; inp from 50 Ohm or less, since the loop rows are held from 50 Ohm and a 1 kOhm source leaves 50.4 degrees of phase margin in the handover at the fast corner (note loop_crossings) |
| out | output | 2 kOhm to mid-supply and 20 pF |
| fast | input | high selects fast mode |
| enable | input | high for operation; low shuts the amplifier down, with out at high impedance |
| trim4 .. trim0 | input | offset code, trim4 is the MSB, codes 15 and 16 lie half a step either side of zero |
| vdd_core | supply | logic supply, 1.08 V to 1.32 V |
| cal, integrate, strobe | input | calibration phases at VDD level, from the up-shifters; low in normal use |
| bias_ok, decision | output | at vdd_core level, to the calibration logic |

## Layout

![hebrailamp_classab layout](doc/images/hebrailamp_classab_layout.png)

The class-AB core is drawn by layout/hebrailamp_classab.py from the kit's PCells, 62.3 um by
107.8 um (6718 um2), in six rows. MON sits at the bottom and MOP at the top, each in two halves
with its loop device (MDN1, MDP1), its sense copy (MSN, MSP) and its gate switch (MSGN, MSGP)
between them, so that the 50:1 loops and the limit's sense ratios hold over gradients. The two
middle rows hold the current limit and the stack switches. The devices on each comparison node
sit over one another, those on cp (MSM, MRP, MCPD, MCLP) at the left and those on cn (MRN, MENM,
MCND, MCLN) at the right, because the capacitance of these nodes sets the limit's overshoot (note
classab_limit_wiring). The four devices that steer the NMOS stack by the output level sit in the
loops' rows, their gates joined to the output's Metal5 strip by a Metal4 line. MABN with MFN and
MABP with MFP are ABBA islands with dummy fingers at the row ends; they cannot share a diffusion,
because the two devices of each pair have no source or drain net in common (note
classab_centroid_wells). Fingers of 0.5 um carry their Metal2 bands above the diffusion.
Substrate ties run as strips between the rows. In the CI run below the kit's KLayout deck finds
no error, LVS matches uniquely (netgen counts 53 devices and 27 nets on each side; the schematic
holds 39 devices and 14 ports), and our own rules script gives a worst LU.b
distance of 11.4 um (limit 20 um) and no wide-metal spacing below its rule (least 0.30 um on
Metal3 and Metal4 beside a wide line, against 0.24 um). The planted fault layout_open_centroid
(an open drain in one MABN island) fails LVS. The core's own configuration,
signoff/hebrailamp_classab.toml, judges the extracted core alone at typ, slow, slow_cold,
skew_hot and fast: at rest it draws 544 uA at typ (410 uA at slow_cold to 574 uA at fast, stretch
row core_iq at most 600 uA), and the off-device ratio is at least 0.277, at slow_cold
(core_offdevice, limit 0.25; 0.405 to 0.420 at the other corners).

The amplifier's benches simulate the core from Magic's extraction with the parallel fingers of
each device merged into one device with ng fingers, every capacitor kept (hebrailamp.merge_fingers,
written by `make pex`). signoff matches that netlist to the schematic before any bench runs. Magic
lists each finger apart, 169 devices where the merged netlist has 41, and the benches ran about
45% slower on it. Against a run on Magic's netlist the loop and settling figures agree within 0.3%,
the off-device currents within 1.2%, but the sunk current limit reads up to 7.2% higher, the
start-up from held lines 10% slower and the shutdown currents in the nanoampere range up to 53%
lower (note extraction_fingers).

## Results

All figures come from one whole `signoff run signoff/hebrailamp.toml`, made by `.ci/run` on a
clean clone of commit 2c9607c with an empty HOME. It ended in SIGNOFF PASS, and so did the core's
own configuration. Every locked row and every row of the project's own is met. The stretch rows
noise and ugb_cm_flat are missed, printed and listed in signoff/pending. Every amplifier bench
simulates the class-AB core from its extraction (with the fingers merged, see Layout) and the
other blocks from their schematics;
signoff marks such rows "on the schematic" because not every block is drawn. "Typ" is the typical
corner (the worst typical sample for rows with samples), "worst" the worst of typ, slow,
slow_cold, fast, skew_hot and fast_wcs_cold (ff, 3.6 V, -40 C with wcs passives, a crossing that
CI holds). The trim rows hold on 16 mismatch samples at typ, slow, fast and skew_hot, the
calibration row on 4 samples at every locked corner. The tables were generated by
`python3 -m hebrailamp.datasheet` from that run's values.csv (with `--limits
signoff/hebrailamp.toml` for the project's rows), and the datasheet (doc/datasheet.md) holds the
locked table with its curves.

| Row | Limit | Typ | Worst | At | Source |
|---|---|---|---|---|---|
| function_typ | <= 10 mV | 0.534 | 0.534 | typ | transistors, extracted core |
| function | <= 10 mV | 0.534 | 0.832 | slow | transistors, extracted core |
| ugb_fast | >= 20 MHz | 34.06 | 24.32 | slow | transistors, extracted core |
| pm_fast | >= 55 deg | 67.77 | 56.72 | fast | transistors, extracted core |
| ugb_slow | >= 4 MHz | 9.725 | 6.593 | slow | transistors, extracted core |
| pm_slow | >= 55 deg | 73.84 | 64.89 | skew_hot | transistors, extracted core |
| settle_fast | <= 150 ns | 69.93 | 91.37 | slow_cold | transistors, extracted core |
| swing_high | <= 10 mV | 0.263 | 0.381 | skew_hot | transistors, extracted core |
| swing_low | <= 10 mV | 0.5507 | 0.8663 | slow | transistors, extracted core |
| offset_trimmed | <= 1 mV | 0.5896 | 0.7552 | skew_hot sample 15 | transistors, extracted core |
| offset_trimmed_temp | <= 2.5 mV | 1.437 | 1.653 | skew_hot sample 4 | transistors, extracted core |
| offset_untrimmed (stretch) | <= 12 mV | 3.303 | 3.358 | fast sample 4 | transistors, extracted core |
| offset_cm (stretch) | <= 12 mV | 0.1559 | 0.1993 | slow | transistors, extracted core |
| offdevice_fast | >= 0.25 | 0.4492 | 0.3149 | slow_cold | transistors, extracted core |
| offdevice_slow | >= 0.25 | 0.431 | 0.3624 | slow_cold | transistors, extracted core |
| idd_fast | <= 1.6 mA | 1.022 | 1.022 | typ | transistors, extracted core |
| startup | <= 20 us | 0.4002 | 0.4469 | slow | transistors, extracted core |
| model_settling | <= 15 % | 5.17 | 6.19 | fast_wcs_cold | model and extracted core |
| noise (stretch) | <= 20 nV/rtHz | 27.06 | 36.38 | slow | transistors, extracted core |
| ugb_cm_flat (stretch) | <= 20 % | 43.15 | 61.99 | skew_hot | transistors, extracted core |
| calibration | <= 1 mV | 0.3533 | 0.6367 | skew_hot sample 2 | transistors, extracted core |
| logic_bench | <= 0 | 0 | 0 | typ | RTL in Icarus |
| logic_reset | <= 0 | 0 | 0 | typ | RTL in Icarus |
| flow_setup_slack | >= 0 ns | 78.15 | 78.15 | typ | routed logic |
| flow_hold_slack | >= 0 ns | 0.0989 | 0.0989 | typ | routed logic |
| flow_violations | <= 0 | 0 | 0 | typ | routed logic |

The project's own rows, beyond the specification, from the same run:

| Row | Limit | Typ | Worst | At | Source |
|---|---|---|---|---|---|
| iq_cm_fast | <= 15 % | 4.407 | 9.765 | skew_hot | transistors, extracted core |
| iq_cm_slow | <= 15 % | 3.103 | 12.68 | fast_wcs_cold | transistors, extracted core |
| idd_cm_fast | <= 15 % | 8.628 | 11.68 | fast_wcs_cold | transistors, extracted core |
| idd_cm_max_fast | <= 1.2 mA | 1.111 | 1.111 | typ | transistors, extracted core |
| ugb_cm_fast | >= 20 MHz | 33.82 | 20.72 | slow | transistors, extracted core |
| ugb_cm_slow | >= 4 MHz | 9.725 | 6.593 | slow | transistors, extracted core |
| pm_cm_fast | >= 55 deg | 67.77 | 56.72 | fast | transistors, extracted core |
| pm_cm_slow | >= 55 deg | 73.84 | 64.89 | skew_hot | transistors, extracted core |
| offdevice_high_fast | >= 0.25 | 0.4222 | 0.3259 | slow_cold | transistors, extracted core |
| offdevice_high_slow | >= 0.25 | 0.3614 | 0.2968 | fast_wcs_cold | transistors, extracted core |
| calibration_low | <= 1 mV |  | 0.2248 | fast_wcs_cold sample 4 | transistors, extracted core |
| mode_return | >= 0.98 <= 1.02 | 1 | 1 | typ | transistors, extracted core |
| pm_fast_cold_low | >= 55 deg |  | 57.12 | skew_hot temp=-40 vdd=2.7 vdd_core=1.08 | transistors, extracted core |
| ugb_fast_cold_low | >= 20 MHz |  | 41.23 | skew_hot temp=-40 vdd=2.7 vdd_core=1.08 | transistors, extracted core |
| ugb_fast_hot_high | >= 20 MHz |  | 26.01 | slow temp=125 vdd=3.6 vdd_core=1.32 | transistors, extracted core |
| pm_fast_hot_high | >= 55 deg |  | 76.38 | fast_wcs_cold temp=125 vdd=3.6 vdd_core=1.32 | transistors, extracted core |
| shutdown_current | <= 1000 nA | 5.257 | 5.257 | typ | transistors, extracted core |
| shutdown_leakage | <= 1000 nA | 1.84 | 9.455 | slow | transistors, extracted core |
| wake_fast | <= 5 us | 0.5915 | 0.6508 | slow | transistors, extracted core |
| wake_slow | <= 20 us | 2.937 | 3.196 | fast_wcs_cold | transistors, extracted core |
| calibration_enable | <= 1 mV | 0.3221 | 0.3221 | typ sample 2 | transistors, extracted core |
| short_current_min | >= 15 mA | 22.72 | 15.96 | slow_cold | transistors, extracted core |
| short_current_max | <= 45 mA | 28.19 | 41.17 | skew_hot | transistors, extracted core |
| limit_ringing | <= 10 % | 2.902 | 3.647 | slow_cold | transistors, extracted core |

The loop benches read the loop gain by double injection at the break between out and inn. The
cm rows take the least UGB and phase margin over the cm bench's 18 levels: eleven from 0.2 V to
VDD - 0.2 V and seven at the handover that its own sweep finds, in 0.05 V steps to 0.15 V either
side. ac_fast and ac_slow read 0.3 V, five levels 50 mV apart across the handover, mid-supply and
VDD - 0.3 V, and the rows pm_fast_cold_low, ugb_fast_cold_low, ugb_fast_hot_high and
pm_fast_hot_high hold ac_fast at 2.7 V and -40 C (fast and skew_hot) and at 3.6 V and 125 C (slow
and fast_wcs_cold), crossings that the locked corners leave out (note loop_crossings). The least
fast-mode UGB lies at 0.2 V from a rail at the slow corner, and the least
phase margin in the handover at the fast corner. The idle rows compare Iq and the supply current
at 0.3 V and VDD - 0.3 V with mid-supply, with the load returned to the input level. The class-AB
branch is held at every common mode by a mirror that returns the NMOS tail to the top folding
nodes, and the output level steers a sixth of the NMOS stack current so that MON's barrier
lowering does not move Iq (notes classab_branch_common_mode, classab_high_rail and
input_gm_handover).

| Corner | Least UGB, fast / slow mode (MHz) | Least phase margin, fast / slow mode (deg) | Iq fast mode at 0.3 V, mid-supply, VDD - 0.3 V (uA) | Iq slow mode (uA) |
|---|---|---|---|---|
| typ | 33.8 / 9.72 | 67.8 / 73.8 | 583, 576, 551 | 173, 178, 184 |
| slow | 20.7 / 6.59 | 74.7 / 74.7 | 594, 561, 510 | 168, 161, 153 |
| slow_cold | 28.7 / 7.92 | 70.1 / 72.4 | 337, 330, 316 | 95, 96, 98 |
| fast | 46.6 / 14.4 | 56.7 / 69.7 | 609, 621, 617 | 190, 207, 229 |
| skew_hot | 28.2 / 10.3 | 61.3 / 64.9 | 793, 745, 673 | 223, 214, 201 |
| fast_wcs_cold | 41.1 / 10.6 | 62.4 / 80.2 | 516, 530, 533 | 162, 179, 201 |

The plan's aims beyond the limits are not all reached. The least fast-mode UGB is 20.7 MHz at the
slow corner (at 0.2 V, where MON is in triode) against an aim of 25 MHz, and the least phase margin
56.7 degrees in the handover at the fast corner against 60 (note input_gm_handover gives why input
gm cannot buy both, note loop_crossings the margins at the crossings). These loop figures are read
by double injection, which reads the margin a few degrees lower in the handover than the series
injection of earlier runs. The slow-mode aim of 6 MHz is reached at every corner. model_settling
is at most 6.2% (fast_wcs_cold) against an aim of 5%.

The calibration row's worst sample, skew_hot sample 2, ends 0.637 mV from zero on code 15, and the
worst trimmed offset is 0.755 mV (skew_hot sample 15, code 18). The trim step at skew_hot is
0.99 mV (model bench of the same run), so half a step accounts for 0.49 mV. In the run of commit
c53697a the worst calibration was 0.864 mV at skew_hot sample 3, of which about 0.37 mV was not
explained beyond half a step and a 0.12 mV systematic difference between a quarter of VDD and
mid-supply. The present worst samples were not analysed further. The trim at skew_hot has little
margin on one sample: sample 9's two null codes average 16.495, just below the rounding point,
and its fast-mode offset at 2.7 V lies 0.7 mV from that at 3.0 V to 3.6 V, so code 17 would leave
1.08 mV (note loop_crossings).

The calibration itself, its power-up orders, the fast pin held low, a supply that sags during the
search and a null beside a code boundary are in doc/calibration.md. The five planted faults are
caught: startup_cut by the startup row, miller_half (one Miller capacitor halved, which moves the
model's settling time) by pm_fast, code_in_on_done (the manual code loaded when a calibration
ends) by logic_bench, limit_mode_reference (the limit's reference leg on the mode-switched bp
line) by short_current_min, at 8.74 mA at slow_cold, all in that run, and layout_open_centroid by
LVS in the core's configuration.

The output device that should turn off, at 150 mV from each rail (swing bench of the same run),
in uA, fast mode and slow mode. With the branch held, MON at the high rail falls below its
quiescent current in both modes, as MOP does at the low rail (note high_rail_off_device for the
circuit before).

| Corner | MON at the high rail, fast / slow | MOP at the low rail, fast / slow |
|---|---|---|
| typ | 329 / 121 | 330 / 92 |
| slow | 298 / 86 | 333 / 84 |
| slow_cold | 147 / 50 | 205 / 59 |
| fast | 380 / 167 | 363 / 107 |
| skew_hot | 413 / 111 | 476 / 112 |
| fast_wcs_cold | 330 / 151 | 299 / 91 |

### Shutdown and current limit

With enable low the bias block holds the beta-multiplier off, opens the start-up injection and the
supply detector's stack, holds supply_bad high so that bias_ok falls, and clamps bn and bt to vss
and bp to vdd. The input and summing blocks clamp their bpt lines to vdd. In the core gp goes to
vddo, gn to vsso, dp2 to vdd and dn2 and dn2f to vss, so that neither translinear loop can put both
of its stack voltages across MABP or MABN, and out is left at high impedance. On waking, the core's
clamps follow two delayed lines of the bias block, which let go of the PMOS side about 13 ns before
the NMOS side once the bias lines have settled, so that the two output devices do not pull at once
(note shutdown). A calibration cut by a shutdown starts again from the top once bias_ok is back,
and a finished code is held through a shutdown. The logic bench has both sequences in its model.

Each output device has a sense copy, one narrow finger in its own array (1/800 of MOP, 1/380 of
MON). Its drain ends in a diode, and a copy of its current meets a copy of a 2.5 uA reference on a
short comparison node (cp, cn). The reference is a pcore leg outside the mode switch, so the limit
does not scale with the mode. Only the excess over the reference drives a clamp, which pulls gp
toward vdd or gn toward vss (note current_limit).

The shutdown bench runs both modes at every corner: enable falls, the supply current is read
20 us and 1 ms later, the load's return forces out to 0.2 V and VDD - 0.2 V, and enable rises with
the amplifier in unity gain at mid-supply into 2 kOhm and 20 pF. From the same run:

| Corner | Supply current off, 20 us / 1 ms (nA) | out leakage (nA) | Wake-up fast / slow (us) | bias_ok back (us) | Excursion fast / slow (mV) |
|---|---|---|---|---|---|
| typ | 5.26 / 2.13 | 1.84 | 0.59 / 2.94 | 0.15 | 44 / 96 |
| slow | 18.5 / 14.9 | 9.46 | 0.65 / 2.98 | 0.34 | 20 / 59 |
| slow_cold | 3.89 / 1.67 | 1.09 | 0.50 / 2.87 | 0.26 | 49 / 48 |
| fast | 5 / 2.53 | 1.87 | 0.39 / 2.12 | 0.10 | 72 / 108 |
| skew_hot | 18.5 / 14.9 | 9.45 | 0.43 / 1.83 | 0.35 | 50 / 54 |
| fast_wcs_cold | 5.01 / 2.53 | 1.87 | 0.62 / 3.20 | 0.12 | 74 / 106 |

The supply current stays below 20 nA, most at 125 C, and vddo and vsso carry at most 22 nA from
1 us after the edge (B1 in doc/design_review.rst). The wake-up is the later of out settling to
1 mV and bias_ok rising. The plan's goal of 100 mV for the largest excursion of out on waking is
missed in slow mode at fast (108 mV) and fast_wcs_cold (106 mV), and signoff/pending lists it.

The short bench holds out at each rail through 1 Ohm while the input steps to the other rail, in
both modes, then releases the short, and then loads out with 15 Ohm to mid-supply and the 20 pF
while the input steps by 1 V each way. Ringing is the peak of the output current above its settled
value, in % of it, over all eight cases. From the same run:

| Corner | Sourced, fast / slow (mA) | Sunk, fast / slow (mA) | Ringing (%) | Into 15 Ohm, sourced / sunk, fast mode (mA) | Recovery (us) |
|---|---|---|---|---|---|
| typ | 28.2 / 24.8 | 26.9 / 22.7 | 2.9 | 25.0 / 23.2 | 0.71 |
| slow | 30.6 / 26.5 | 29.9 / 25.3 | 1.4 | 24.7 / 25.3 | 0.87 |
| slow_cold | 20.2 / 17.7 | 19.4 / 16.0 | 3.6 | 18.1 / 17.0 | 0.80 |
| fast | 30.2 / 26.6 | 27.9 / 23.0 | 3.3 | 27.2 / 22.3 | 0.63 |
| skew_hot | 38.4 / 37.1 | 41.2 / 35.3 | 1.0 | 29.1 / 32.6 | 0.75 |
| fast_wcs_cold | 25.3 / 22.4 | 22.7 / 18.6 | 1.6 | 22.8 / 17.8 | 0.84 |

Into 15 Ohm the limit is 10% to 24% lower than into a short, because the output device then has
less V_DS than its sense copy, whose drain does not sit at out. With the clamps' gates tied off
in a copy, swing, force and settle read the same to 3 ppm at typ and fast_wcs_cold (note
current_limit, on the schematic), so the clamps do not act at the locked rows' loads. The limit
was not run over mismatch in CI. Six samples at typ on the schematic gave a sigma of about 3 mA,
against margins of 6% at slow_cold and 9% at skew_hot to the 15 mA to 45 mA window, so some dies
at those corners would leave it. The recovery from the short's release to out within 1 mV is at
most 0.87 us, against the plan's goal of 2 us.

Mismatch beyond the trim, 8 fixed-seed samples at typ (`signoff sim signoff/hebrailamp.toml
force` and `idle --corner typ --samples 8`, the draws of `make mismatch`, on commit c53697a): the
off-device ratio stays within 0.402 to 0.456 in fast mode and 0.374 to 0.467 in slow mode at
mid-supply, and within 0.378 to 0.448 and 0.303 to 0.426 at VDD - 0.3 V. The Iq spreads over the
common mode stay within 3.3% to 6.9% in fast mode and 1.5% to 5.8% in slow mode, and the supply
spread within 7.9% to 9.0%. Iq itself moves with a sigma of 43 uA, so the fast-mode supply
current at mid-supply spans 0.905 mA to 1.11 mA and its largest value over the common mode
0.977 mA to 1.202 mA. Sample 1 thus ends 0.002 mA over the 1.2 mA that idd_cm_max_fast holds
without mismatch, so the room that this row keeps for the shutdown and current-limit circuits
is smaller on some dies. The slow-mode supply current spans 0.266 mA to 0.342 mA. The
current limit and the shutdown's lines have since added 18 uA at typ (1.111 mA largest over the
common mode in the run above), and these mismatch runs were not repeated.

The crossings of the specification's ranges (ff at 125 C and 2.7 V, ff at -40 C and 3.6 V with
wcs passives, ss at -40 C and 3.6 V, fs and sf at 2.7 V at both temperature ends) were run once
outside CI, on an earlier circuit, and are recorded in doc/crossings.md. Every locked row was met
there. One of them showed a ringing bias core, which was mended and is now a corner of the CI run.
ac_fast was run again at every crossing of 2.7 V and 3.6 V with -40 C and 125 C for tt, ss and ff
with their passives, on the current circuit: at least 56.72 degrees and 24.32 MHz.

signoff/pending lists what stays open: the missed stretch rows ugb_cm_flat (the output stage moves
the loop's crossing with the output level, besides the handover's gm peak) and noise (slow mode
runs at a quarter of the current), the plan's goal for the excursion of out on waking, and a find
in the kit's own DRC deck.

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
    make pex                       # draw and extract it, and merge its fingers (build/extracted)
    make plots                     # the datasheet's curves and the layout image in doc/images
    make test                      # the test command that CI runs

Every target that simulates draws and extracts the core first (`make pex`), so each one runs on a
clean clone. `make typ`, `make corners`, `make mismatch` and `make blocks` run every bench at every
corner even when a run misses a row. They then list each missed run by bench and corner, with the
rows that were not met, and exit with an error once. `signoff sim` judges every row of a bench at
the corner that it is given, so `make corners MODE=fast` lists idd_cm_max_fast at skew_hot
(1.43 mA), although the configuration holds that row at typ only. On a fresh clone of commit
c53697a with an empty HOME, `make typ` ran its seven benches in 1 min 59 s with nothing missed,
and on one of commit 1918976 in 2 min 18 s, again with nothing missed.
On a fresh clone of commit f0d2c73 with an empty HOME, `make typ` ran its nine benches (short and
shutdown added) in 4 min 49 s, its Python environment and the core's extraction included, with
nothing missed.
On a fresh clone of commit 0a022be (the circuit and benches of c53697a) with an empty HOME,
`make corners MODE=fast` ran all 54 of its runs (nine benches at six corners) in 38 min 25 s,
listed `idle at skew_hot: idd_cm_max_fast` as its one miss and exited with an error once.
`make test` builds its own Python environment under build/venv from requirements.txt, draws and
extracts the core and merges its fingers, runs the pytest tests and our own layout rules on the
drawn core, and then `signoff run` on both configurations in signoff/. `make plots` takes the offsets from the values.csv of a sign-off run
(VALUES=, by default that of the last `make test`).

The project needs the `signoff` command, the project's sign-off tool, together with ngspice
(with its d_cosim code model for Icarus), Icarus Verilog, KLayout, the IHP SG13G2 kit under
PDK_ROOT, and OpenROAD-flow-scripts at FLOW_HOME with Yosys and OpenROAD. Only a last line of SIGNOFF PASS is signed off;
SIGNOFF OPEN means that everything that failed is on the pending list. `.ci/run` calls
`make test`, prints signoff/pending and requires PASS or OPEN from both configurations. The
`.ci/run` of the results above ran alone on the machine (8 cores) in 40 min 2 s, against 30
minutes that CI aims at: the amplifier's rows took 1634 s and its four planted faults 592 s, of
which startup_cut, whose fault reruns the startup bench at six corners on two cores, took 9.8
minutes. The faults run after the rows, two cores each. The benches took 201.0 CPU-minutes. The
same clean-clone run of commit 9def3a5, on the machine of that time, took 26 min 50 s and 129.2
CPU-minutes. Benches whose decks did not change between the two commits ran 1.3 to 1.7 times
longer in this run (trim
23.5 against 18.1, startup 19.7 against 15.0, cal 58.6 against 36.9, settle 3.7 against 2.4), so
most of the rise is the machine's, although no run of the older commit was repeated here to show
it. The loop benches' double injection, the levels across the
handover and the four crossing runs raised ac_fast, ac_slow and cm from 1.0, 1.0 and 8.8 to 7.2,
4.2 and 15.3 CPU-minutes. Their AC sweeps have since started at 10 kHz instead of 10 Hz, on the
same frequency grid, which took ac_fast at the fast corner from 33 s to 27 s. A second
clean-clone run, of commit 319e64d (that cut, the documents and the curves), gave the same
values.csv to the last digit and SIGNOFF PASS for both configurations, in 48 min 9 s and 237.5
CPU-minutes, with unchanged benches again slower than in the first (cal 66.4, startup 26.7), so the
machine's speed varies between runs. A third, of commit 8b9e718 (the operating points of both AC
analyses of the double injection checked, and notes), gave the same values.csv and SIGNOFF PASS for
both in 46 min 42 s, with `make typ` running on another fresh clone from its fourth minute. That
`make typ` ran its nine benches in 13 min 20 s and listed no miss. signoff/pending lists the CI
time. Two KLayout runs that draw the core at the same moment can break each other,
because the kit's PCell library reads code files from its own folder that the other run is
rewriting (FileNotFoundError on pnpMPA_code.py), so draw one core at a time on one machine.
On Magic's extraction as it is, with every finger a device of its own, the same benches took 202
CPU-minutes and the run could not end within 30 minutes, so the amplifier's benches simulate the
merged netlist (note extraction_fingers). The shutdown and current-limit benches cost 22.8 CPU-minutes in
this run: short 7.8, cal_enable 8.9 (two samples at typ, each a whole calibration with a shutdown
in it) and shutdown 6.1. Earlier cuts of CI time, each with the same corners, samples and checks:

- The startup bench's 10 us ramp runs with a largest step of 5 ns and its held start with the
  default 10 ns, in place of 2 ns for both (note startup_ramp_timestep).
- The settle bench and the model bench's transistor run take a largest step of 0.5 ns in place
  of 0.1 ns, and the exit from the 1 mV band is interpolated between samples.
- The trim bench solves the points of one temperature in one ngspice session, by a dc sweep over
  the supply in each mode, and falls back to a session for each point where a sweep fails (note
  trim_steps).

The CPU minutes of each bench below come from the same run, as the sum over its runs of the time
from the first to the last file written in each run folder (each run is one single-threaded
ngspice or script), generated by `python3 -m hebrailamp.bench_minutes
build/signoff/hebrailamp/spec`. The planted faults ran after the rows and are not in the table.

| Bench | Runs | CPU minutes |
|---|---|---|
| cal | 20 | 58.6 |
| cal_low | 8 | 27.8 |
| trim | 64 | 23.5 |
| startup | 6 | 19.7 |
| cm | 6 | 15.3 |
| cal_enable | 2 | 8.9 |
| short | 6 | 7.8 |
| ac_fast | 10 | 7.2 |
| shutdown | 6 | 6.1 |
| model | 6 | 4.9 |
| ac_slow | 6 | 4.2 |
| flow | 1 | 3.8 |
| settle | 6 | 3.7 |
| func | 6 | 3.2 |
| force | 6 | 2.5 |
| idle | 6 | 1.6 |
| swing | 6 | 1.5 |
| noise | 6 | 0.7 |
| logic | 1 | 0.1 |
| all | 178 | 201.0 |
