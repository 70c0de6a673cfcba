# hebrailamp

hebrailamp is a rail-to-rail input and output class-AB buffer on IHP SG13G2 for sensor and
ADC-driver channels. It is built from sg13_hv devices, the kit's rppd resistors and cap_cmim
capacitors, and runs from 2.7 V to 3.6 V between -40 C and 125 C. In unity gain it drives 2 kOhm
to mid-supply in parallel with 20 pF, and in fast mode a 1 V step settles to 0.1% well within
150 ns. A pin selects fast or slow mode (all currents scaled by four), and a 5-bit code trims the
offset over about +-12 mV. The output pair is biased by two feedforward translinear class-AB
loops, which hold the device that turns off near half its quiescent current.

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
| ip/hebrailamp_input.sp | complementary pairs, PMOS tail, current switch with its replica gate, 1:1 handover mirror |
| ip/hebrailamp_summing.sp | top sources, cascodes, bottom mirror, cascode bias diodes, Miller capacitors with Rz |
| ip/hebrailamp_classab.sp | output pair, class-AB pair, floating source, the two bias stacks |
| ip/hebrailamp_bias.sp | beta-multiplier, start-up branch, mode inverter, distribution legs, line diodes, trim line |
| ip/hebrailamp_trim.sp | code buffers, five finger-built current cells, steering pairs |
| ip/hebrailamp_wires.sp | estimated wire loads on the nets between blocks |

Estimated wire loads follow one rule: 2 fF on every net inside a block (in the WIRE LOADS section
at the end of each block), 10 fF on every net between blocks, 50 fF on gp and gn and 100 fF on
out (in hebrailamp_wires). The kit's sg13_hv subcircuits compute the junction areas, and ac_fast
prints the drain junction capacitance of MOP (about 0.05 pF) to show it.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | core supply, 2.7 V to 3.6 V |
| vddo, vsso | supply | sources of MOP and MON only, tied to vdd and vss in the chip |
| inp, inn | input | rail-to-rail inputs, inn tied to out for unity gain |
| out | output | 2 kOhm to mid-supply and 20 pF |
| fast | input | high selects fast mode |
| trim4 .. trim0 | input | offset code, trim4 is the MSB, codes 15 and 16 lie half a step either side of zero |

## Results

All figures come from the schematic (no block is drawn yet) and from one whole
`signoff run signoff/hebrailamp.toml`, made by `.ci/run` on a clean clone of commit 837a1e7, which
ended in SIGNOFF OPEN. "Typ" is
the typical corner, "worst" the worst of typ, slow, slow_cold, fast and skew_hot. The trim rows
hold on 16 mismatch samples at typ.

| Row | Limit | Typ | Worst | Where |
|---|---|---|---|---|
| function_typ (func.error_mv) | at most 10 mV | 0.48 | 0.48 | typ |
| function (func.error_mv) | at most 10 mV | 0.48 | 0.68 | slow |
| ugb_fast (ac_fast.ugb_mhz) | at least 20 MHz | 31.5 | 24.2 | slow |
| pm_fast (ac_fast.pm_deg) | at least 55 deg | 69.6 | 60.5 | fast |
| ugb_slow (ac_slow.ugb_mhz) | at least 4 MHz | 9.0 | 6.6 | slow |
| pm_slow (ac_slow.pm_deg) | at least 55 deg | 72.1 | 64.3 | skew_hot |
| settle_fast (settle.t_ns) | at most 150 ns | 57.1 | 81.6 | slow_cold |
| swing_high (swing.err_high_mv) | at most 10 mV | 0.33 | 0.54 | skew_hot |
| swing_low (swing.err_low_mv) | at most 10 mV | 0.50 | 0.70 | slow |
| offset_trimmed (trim.offset_27_mv) | at most 1 mV | 0.91 | 0.91 | typ sample 8 |
| offset_trimmed_temp (trim.offset_temp_mv) | at most 2.5 mV | 2.29 | 2.29 | typ sample 13 |
| offset_untrimmed (trim.offset_raw_mv), reported | at most 12 mV | 2.40 | 2.40 | typ sample 13 |
| offset_cm (cm.offset_span_mv), reported | at most 12 mV | 0.11 | 0.52 | skew_hot |
| offdevice_fast (force.ratio_fast) | at least 0.25 | 0.41 | 0.34 | slow_cold |
| offdevice_slow (force.ratio_slow) | at least 0.25 | 0.39 | 0.37 | slow_cold |
| idd_fast (idle.idd_fast_ma) | at most 1.6 mA | 0.85 | 0.85 | typ |
| startup (startup.t_us) | at most 20 us | 1.09 | 1.42 | slow_cold |
| model_settling (model.settle_error_pct) | at most 15% | not built | not built | |
| noise (noise.en_100k_nv), stretch | at most 20 nV/rtHz | 18.4 | 18.4 | typ |
| ugb_cm_flat (cm.ugb_spread_pct), stretch | at most 20% | 46.6 | 67.0 | skew_hot, missed |

Every row not yet met, and every part not yet built, is listed in signoff/pending: the error
model (so model_settling has no figure), the drawn and extracted class-AB core, the runs at the
crossings of the specification's ranges, the calibration logic, the datasheet, three planted
faults, and the missed stretch row ugb_cm_flat. The binding rows are therefore held on the
schematic only. The planted fault startup_cut (the start-up injector on a dangling net) is
caught by the startup row at every corner.

## Use

    make typ                       # func and the main benches at typ, through signoff sim
    make corners MODE=fast         # that mode's benches at every corner
    make trim MC=8                 # the trim search on 8 mismatch samples
    make test                      # the pytest tests, then the whole signoff run (what CI runs)

`make layout`, `make pex` and `make model` stop with a message until those parts exist.

The project needs the `signoff` command, the project's sign-off tool, together with ngspice and
the IHP SG13G2 kit under PDK_ROOT. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN
means that everything that failed is on the pending list. CI runs `.ci/run`, which installs
numpy, scipy, matplotlib and pytest into a fresh venv and runs `make test`. A whole `.ci/run` on
a clean clone of commit 837a1e7 took 2 min 44 s on 8 cores, of which `make test` took 2 min 29 s.
