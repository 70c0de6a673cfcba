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
| ip/hebrailamp_calswitch.sp | transmission gates from the pins to the pair gates, to the reference and to out; the reference divider |
| ip/hebrailamp_comparator.sp | clocked comparator of out against the reference, with its latch |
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
signoff/hebrailamp_classab.toml, judges the extracted core alone: at rest it draws 430 uA at typ
(399 uA at slow, 450 uA at fast) and the off-device ratio is at least 0.407 (core_offdevice,
limit 0.25).

## Results

All figures come from one whole `signoff run signoff/hebrailamp.toml`, made by `.ci/run` on a
clean clone of commit ca045ed with an empty HOME, which ended in SIGNOFF OPEN. Every bench
simulates the class-AB core from its extraction and the other blocks from their schematics;
signoff marks such rows "on the schematic" because not every block is drawn. "Typ" is the
typical corner, "worst" the worst of typ, slow, slow_cold, fast, skew_hot and fast_wcs_cold
(ff, 3.6 V, -40 C with wcs passives, a crossing that CI now holds). The trim rows hold on 16
mismatch samples at typ, slow, fast and skew_hot.

| Row | Limit | Typ | Worst | Where |
|---|---|---|---|---|
| function_typ (func.error_mv) | at most 10 mV | 0.61 | 0.61 | typ |
| function (func.error_mv) | at most 10 mV | 0.61 | 0.97 | slow |
| ugb_fast (ac_fast.ugb_mhz) | at least 20 MHz | 30.5 | 22.8 | slow |
| pm_fast (ac_fast.pm_deg) | at least 55 deg | 70.6 | 63.6 | skew_hot |
| ugb_slow (ac_slow.ugb_mhz) | at least 4 MHz | 9.6 | 6.5 | slow |
| pm_slow (ac_slow.pm_deg) | at least 55 deg | 69.7 | 61.7 | skew_hot |
| settle_fast (settle.t_ns, worse edge) | at most 150 ns | 62.1 | 82.2 | slow_cold |
| swing_high (swing.err_high_mv) | at most 10 mV | 0.43 | 0.58 | skew_hot |
| swing_low (swing.err_low_mv) | at most 10 mV | 0.63 | 1.01 | slow |
| offset_trimmed (trim.offset_27_mv) | at most 1 mV | 0.57 | 0.89 | skew_hot sample 15 |
| offset_trimmed_temp (trim.offset_temp_mv) | at most 2.5 mV | 1.67 | 1.78 | fast sample 15 |
| offset_untrimmed (trim.offset_raw_mv), reported | at most 12 mV | 3.90 | 3.91 | slow sample 15 |
| offset_cm (cm.offset_span_mv), reported | at most 12 mV | 0.16 | 0.20 | slow |
| offdevice_fast (force.ratio_fast) | at least 0.25 | 0.44 | 0.31 | slow_cold |
| offdevice_slow (force.ratio_slow) | at least 0.25 | 0.41 | 0.37 | slow_cold |
| idd_fast (idle.idd_fast_ma) | at most 1.6 mA | 0.88 | 0.88 | typ |
| startup (startup.t_us) | at most 20 us | 0.60 | 0.78 | slow_cold |
| model_settling (model.settle_error_pct) | at most 15% | not built | not built | |
| noise (noise.en_100k_nv), stretch | at most 20 nV/rtHz | 18.8 | 22.4 | slow, missed |
| ugb_cm_flat (cm.ugb_spread_pct), stretch | at most 20% | 30.8 | 61.2 | fast_wcs_cold, missed |

The trim rows by process, worst of 16 samples at 27 C and over temperature: typ 0.57 and
1.67 mV, slow 0.63 and 1.62 mV, fast 0.55 and 1.78 mV, skew_hot 0.89 and 1.40 mV.

The output device that should turn off, at 150 mV from each rail (swing bench, same run), in uA,
fast mode and slow mode. At the low rail MOP falls as the loop intends; at the high rail MON
stays near or above its quiescent current (note high_rail_off_device).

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

Every row not yet met, and every part not yet built, is listed in signoff/pending: the error
model (so model_settling has no figure), the start-up calibration loop with its logic, flow and
rows, the datasheet, the two planted faults that wait for those parts, the missed stretch rows
ugb_cm_flat and noise, and a find in the kit's own DRC deck. The planted faults startup_cut (caught by
the startup row at every corner) and layout_open_centroid (caught by LVS) are in place.

## Use

    make typ                       # func and the main benches at typ, through signoff sim
    make corners MODE=fast         # that mode's benches at every corner
    make trim MC=8                 # the trim search on 8 mismatch samples
    make model MODE=slow STEP=1.0  # the error model's settling, offset and noise (CORNER= picks another)
    make mismatch                  # force and idle on 8 mismatch samples at typ
    make blocks                    # the calibration blocks' own benches at typ
    make logic                     # the calibration logic's testbench and reset test in Icarus
    make flow                      # the logic through the kit's stock OpenROAD flow
    make calibration               # the calibration runs outside CI (doc/calibration.md)
    make layout                    # draw the core into build/layout
    make pex                       # draw and extract it (build/extracted)
    make plots                     # the datasheet's curves and the layout image in doc/images
    make test                      # the test command that CI runs

`make test` builds its own Python environment under build/venv from requirements.txt, runs the
pytest tests and our own layout rules on the drawn core, and then `signoff run` on both
configurations in signoff/. `make plots` takes the offsets from the values.csv of a sign-off run
(VALUES=, by default that of the last `make test`).

The project needs the `signoff` command, the project's sign-off tool, together with ngspice,
KLayout and the IHP SG13G2 kit under PDK_ROOT. Only a last line of SIGNOFF PASS is signed off;
SIGNOFF OPEN means that everything that failed is on the pending list. `.ci/run` calls
`make test` and requires PASS or OPEN from both configurations. A whole `.ci/run` on a clean
clone of commit ca045ed with an empty HOME took 16 min 11 s on 8 cores. Of that, the rows of the
amplifier's configuration took 817 s (the trim search at four processes on 16 samples each and
the two-mode cm bench among them) and its planted-fault run 110 s.
