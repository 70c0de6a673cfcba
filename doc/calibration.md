# Start-up calibration

The start-up calibration nulls the amplifier's offset with the amplifier itself. The logic,
hebrailamp_calibration, searches the five trim bits MSB first. Each bit is set, the loop is closed
in unity gain around a reference at a quarter of VDD for 2 us, both pair gates are then put on the
reference for 5 us so that the open-loop amplifier integrates its own residual offset, and a
clocked comparator reads out against the reference. The logic clears the bit when out ended
above the reference. While cal is high the amplifier is held in fast mode and a half-step cell
lowers the offset by half a code step, so the code that the search keeps leaves at most half a
step either way in normal operation.

bias_ok has no hysteresis while cal is high, so a supply that sags during the search drops bias_ok
and the search restarts once it is back. The reference lies below the input handover at every
supply where a search can run, so the search always nulls the PMOS pair alone, also when it runs at
the supply threshold on a slow ramp (notes calibration_low_supply and calibration_supply_sag). The
code is then used at the pins' common mode, which moves the offset by about 0.06 mV between a
quarter of VDD and mid-supply.

## Blocks

| Block | File | Role |
|---|---|---|
| hebrailamp_calswitch | ip/hebrailamp_calswitch.sp | transmission gates from the pins to the pair gates, to the reference and, for inn, to out; the rppd reference divider at a quarter of VDD, on only during cal |
| hebrailamp_comparator | ip/hebrailamp_comparator.sp | StrongARM latch with PMOS inputs of out against the reference, with a NAND latch that holds the decision |
| hebrailamp_shiftdown | ip/hebrailamp_shiftdown.sp | decision and bias_ok down to vdd_core |
| hebrailamp_shift | ip/hebrailamp_shift.sp | code, cal, integrate and strobe up from vdd_core; rests low without vdd_core |
| hebrailamp_bias | ip/hebrailamp_bias.sp | bias_ok, once the core runs and vdd has passed 2.04 V to 2.49 V on supply ramps of 10 us and slower (on a 100 ns ramp it pulses high before the bias runs, and the logic restarts on the fall), with its hysteresis open while cal is high; fast mode forced while cal is high |
| hebrailamp_trim | ip/hebrailamp_trim.sp | the half-step unit cell, to nfold_l while cal is high and to vdd otherwise |
| hebrailamp_calibration | rtl/hebrailamp_calibration.sv | the search, on sg13g2_stdcell at vdd_core |

## Whole-circuit bench

benches/cal.py compiles the RTL with Icarus into its run folder and runs it inside ngspice through
d_cosim (simulation="ivlng"), with one input vector and one output vector (benches/cal_cosim.sv).
ngspice lowercases the deck, d_cosim's sim_args among it, so the program is named by its file
name alone, relative to the run folder, and the bench runs from a folder whose path holds
capitals. adc_bridge and dac_bridge models, with 1 ns edges at the vdd_core levels, connect the
logic to the transistor blocks: the eight up-shifters placed by the bench, and the amplifier with
its drawn core extracted. A 10 MHz clock with 1 ns edges drives the logic. The bench cal runs the
first case below at every corner of the calibration row, and the bench cal_low (the same script
with `--power-up low`) runs the second one at slow_cold and fast_wcs_cold for the project's row
calibration_low. In both the fast pin is high and code_in is held at 01010.

| Case | Supplies and start | Offset read | Figures |
|---|---|---|---|
| power-up of the locked row | both supplies rise from 0 V in 5 us, reset is released 0.5 us later and cal_start follows 0.5 us after that | at the corner's VDD | code, search_us, offset_signed_mv, offset_mv |
| search at the supply threshold | vdd_core up, reset released and cal_start given with VDD at 0 V; VDD rises to 1.85 V in 5 us, climbs at 50 mV/us until bias_ok rises, sags at 5 mV/us until bias_ok falls, steps up by 5 mV and holds there until cal_done, then rises to 2.7 V in 2 us | at 2.7 V | code, search_us, vdd_search_v, vdd_threshold_v, vdd_hold_margin_mv, restarts, searches_on_ramp, offset_signed_mv, offset_mv (bench cal_low) |

The bench checks that cal rose, that cal_done rose and that cal fell with it, and reads the offset
as the mean of out less inp from 3 us to 4 us after cal_done, with the buffer in unity gain at
mid-supply. Each transient stops once that read is over. In the second case it also checks that
bias_ok fell on the sag while cal was high, that the logic restarted after that, and that the
search that ended in cal_done ran 5 mV (within 1 mV) above the supply where bias_ok fell, with VDD
moving by less than 2 mV during it.

## Runs outside CI

The runs below were made once, each with the `signoff sim` line that `make calibration` holds for
it (CAL_POWER_UP and CAL_FAST_PIN select the case), on the working tree of commit 3fcac10, with no
mismatch unless a sample is named.

| Case | Corner | What happened | Code | Offset after calibration |
|---|---|---|---|---|
| vdd_core first, VDD on the 1 ms ramp (C3) | typ | reset released and cal_start at 1 us with VDD at 0 V; cal rose at 675 us (VDD 2.22 V), cal_done at 716 us (VDD 2.36 V) | 16 | +0.328 mV at 3.3 V |
| VDD first on the 1 ms ramp, vdd_core 20 us later (C3) | typ | cal stayed low while vdd_core was absent (its first rise past VDD/2 came after reset release at 1.031 ms); cal_done at 1.072 ms | 16 | +0.328 mV |
| fast pin held low (C5) | slow_cold | cal forced fast mode; the search took 41.0 us as in fast mode | 16 | +0.259 mV, in slow mode |

Both power-up orders end on the code and offset of the run at full supply (the locked row's run
without mismatch, code 16). In the vdd_core-first order the search ran on the last part of the
ramp, between 2.22 V and 2.36 V, and still kept code 16: the supply threshold of bias_ok lies
between 2.04 V and 2.49 V over the corners (note bias_ok_supply), and the offset moves little
with the supply above it. These runs had no mismatch and predate the reference at a quarter of
VDD. With mismatch and the reference at mid-supply, a search held at the supply threshold missed
by up to 1.08 mV at 2.7 V (note calibration_low_supply), and CI now holds that case in the
bench cal_low.

In the fast-pin-low run the offset is read in slow mode after calibration, so it carries the
difference between the modes that the trim rows bound (offset_trimmed, worse of both modes).

## The 1 ms ramp with mismatch

With the reference at a quarter of VDD, the vdd_core-first order on the 1 ms ramp was run on
mismatch samples at slow_cold and fast_wcs_cold, the corners of the review's failing case:

    CAL_POWER_UP=core_first signoff sim signoff/hebrailamp.toml cal --corner slow_cold --samples 4 -j 4 --out build/calibration/core_first_slow_cold
    CAL_POWER_UP=core_first signoff sim signoff/hebrailamp.toml cal --corner fast_wcs_cold --samples 4 -j 4 --out build/calibration/core_first_fast_wcs_cold

Each sample simulates 1.052 ms and takes about 23 minutes. The offset is read at the end of the
run, at the corner's VDD.

All four samples at both corners were run on the released circuit (commit bc0f466, with -j 2 in
place of -j 4). The last column is the case held at the supply threshold on the same samples, from
the bench cal_low in the CI run of commit 61d7432, read at 2.7 V. The hysteresis switch of note
calibration_supply_sag came later and changes the mismatch draws, so its runs give other codes
for the same sample numbers.

| Corner | Sample | VDD when cal rose and at cal_done | Code | Offset after calibration | cal_low: VDD of the search, code, offset |
|---|---|---|---|---|---|
| slow_cold | 1 | 2.279 V, 2.389 V | 15 | -0.344 mV at 2.7 V | 2.283 V, 15, -0.344 mV |
| slow_cold | 2 | 2.238 V, 2.349 V | 16 | +0.173 mV at 2.7 V | 2.243 V, 16, +0.173 mV |
| slow_cold | 3 | 2.179 V, 2.290 V | 16 | +0.183 mV at 2.7 V | 2.184 V, 16, +0.183 mV |
| slow_cold | 4 | 2.141 V, 2.252 V | 16 | -0.136 mV at 2.7 V | 2.146 V, 16, -0.136 mV |
| fast_wcs_cold | 1 | 2.053 V, 2.201 V | 15 | -0.248 mV at 3.6 V | 2.057 V, 15, -0.278 mV |
| fast_wcs_cold | 2 | 2.012 V, 2.159 V | 16 | +0.063 mV at 3.6 V | 2.016 V, 16, +0.114 mV |
| fast_wcs_cold | 3 | 1.951 V, 2.099 V | 15 | -0.428 mV at 3.6 V | 1.956 V, 16, +0.209 mV |
| fast_wcs_cold | 4 | 1.913 V, 2.060 V | 16 | -0.124 mV at 3.6 V | 1.917 V, 16, -0.156 mV |

Every sample meets the calibration row's 1 mV (worst 0.428 mV), although its search ran on the
ramp between 1.91 V and 2.39 V. At slow_cold the ramp and the held case end on the same code and
offset. Sample 3 at fast_wcs_cold has its null near the boundary between codes 15 and 16, so the
search on the ramp kept code 15 and the one held at the threshold code 16, each within half a
step. The ramp and the supply-threshold case are both searches on the PMOS pair alone.

An earlier set of the same runs, on the tree of commit d0697bf whose input stage held the
class-AB branch with a second switch (attempt 4 of note classab_branch_common_mode, taken out
afterwards), also met 1 mV on every sample (worst 0.365 mV). Its extra devices change the mismatch
draws, so its codes differ from the table above.

## A null beside a code boundary (C1)

Eight mismatch samples at typ (`signoff sim signoff/hebrailamp.toml cal --corner typ --samples 8
-j 2`, with the code of commit 8c5745c) gave these codes and offsets after calibration. One code step is 0.80 mV at typ,
so half a step is 0.40 mV.

| Sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| Code | 15 | 16 | 16 | 16 | 18 | 18 | 17 | 17 |
| Offset (mV) | -0.341 | +0.092 | +0.200 | -0.102 | -0.375 | +0.049 | -0.116 | -0.418 |

Sample 8 has its null beside the boundary between codes 17 and 18. Code 18 would leave about
+0.38 mV, so with the half step the decision on bit 0 was taken on a residual of about -0.02 mV,
which moves out by roughly 20 mV in the 5 us integration (2 pi GBW T times the residual, at about
30 MHz). The search kept code 17, at -0.418 mV, so that decision came out high, within the reach
of the comparator's own offset (3.6 mV sigma at typ in its bench) and of the switches' charge. That is
half a step plus a decision error of about 0.02 mV, as the plan budgets (0.03 mV), and within the
1 mV limit. Samples 1 to 4 are the four samples of the locked row at typ and give the same figures
as the CI run.
