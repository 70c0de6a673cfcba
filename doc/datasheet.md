# hebrailamp datasheet

hebrailamp is a rail-to-rail input and output buffer for sensor and ADC-driver channels on IHP
SG13G2. It is built from sg13_hv transistors, rppd resistors and cap_cmim capacitors. Complementary
input pairs with a current switch feed a folded-cascode summing stage with two Miller capacitors,
each with its own zero resistor. The common-source output pair is biased by two feedforward
translinear class-AB loops, which keep the device that turns off near half its quiescent current.
The NMOS pair's tail is returned to the folding nodes, and the output level steers part of the
NMOS loop's stack current, so the quiescent current stays within 15% of its mid-supply value over
the input range.
A beta-multiplier sets every current, and the fast pin scales them all by four. The enable pin shuts
the amplifier down with out at high impedance, and the output current is limited each way. A 5-bit
current DAC at the folding nodes trims the offset. A start-up calibration uses the amplifier itself
as the sensor: for each bit the loop is closed around a reference at a quarter of VDD, the amplifier
then integrates its own residual offset with both inputs on the reference, and a clocked comparator
reads the output. A successive-approximation register in the 1.2 V logic, through level shifters,
drives the same DAC.

## Pins

| Pin | Direction | Level | Description |
|---|---|---|---|
| vdd, vss | supply | 2.7 V to 3.6 V | analog supply |
| vddo, vsso | supply | vdd, vss | sources of the output pair only, tied to vdd and vss in the chip's supply ring |
| vdd_core | supply | 1.08 V to 1.32 V | logic supply, for the shifters down and the calibration logic |
| inp, inn | input | 0 V to vdd | inputs; inn is tied to out for unity gain |
| out | output | 0.15 V to vdd - 0.15 V | into 2 kOhm to mid-supply and 20 pF |
| fast | input | vdd CMOS | high selects fast mode |
| enable | input | vdd CMOS | high for operation; low for shutdown, with every current off, out at high impedance and bias_ok low |
| trim4 .. trim0 | input | vdd CMOS | offset code, trim4 is the MSB; codes 15 and 16 lie half a step either side of zero |
| cal | input | vdd CMOS | high during calibration: inputs on the reference, fast mode forced, half-step cell on |
| integrate | input | vdd CMOS | high during the integration phase of a bit, low during its reset phase |
| strobe | input | vdd CMOS | comparator clock, one pulse at the end of integration |
| bias_ok | output | vdd_core CMOS | high once the bias runs and vdd is high enough for the amplifier, on supply ramps of 10 us and slower; on a 100 ns ramp it pulses high before the bias runs and the calibration logic restarts on the fall (note bias_ok_supply); no hysteresis while cal is high |
| decision | output | vdd_core CMOS | high when out was above the reference at the last strobe |

The calibration logic, hebrailamp_calibration, runs on vdd_core from the sg13g2_stdcell library.
Its code, cal, integrate and strobe reach the pins above through hebrailamp_shift level shifters,
which rest low while vdd_core is absent.

| Port of hebrailamp_calibration | Direction | Description |
|---|---|---|
| clk | input | 10 MHz |
| reset_n | input | asynchronous reset, active low, released through two flip-flops |
| cal_start | input | a rising edge starts a calibration, also during one |
| load | input | a rising edge loads code_in into the code |
| code_in[4:0] | input | manual code, loaded at reset release and on load |
| bias_ok, decision | input | from hebrailamp, synchronised by two flip-flops each |
| code[4:0] | output | to trim4 .. trim0 through the shifters; held after a calibration until reset, load or the next cal_start |
| cal, integrate, strobe | output | phase controls, through the shifters |
| cal_done | output | high once a calibration has finished, until the next cal_start |

## Operating conditions

| Condition | Range |
|---|---|
| vdd | 2.7 V to 3.6 V |
| vdd_core | 1.08 V to 1.32 V |
| temperature | -40 C to 125 C |
| load | 2 kOhm to mid-supply in parallel with 20 pF |
| input source | 50 Ohm or less; the loop rows are held from 50 Ohm, and a 1 kOhm source leaves 50.4 degrees of fast-mode phase margin in the handover at the fast corner, below the 55 degrees of the specification (note loop_crossings) |
| input common mode | 0 V to vdd (rows held from 0.2 V or 0.3 V to vdd less the same) |
| calibration clock | 10 MHz |

## Calibration sequence

After cal_start the logic waits for the synchronised bias_ok and 4 us more in forced fast mode
with code 10000. Each bit, MSB first, is set and then tried in three phases: 2 us of reset with
the loop closed around the reference, 5 us of integration, and one clock of strobe. Three clocks
after the strobe the synchronised decision clears the bit if out ended above the reference. While
cal is high a half-step cell lowers the offset by half a code step, so the code that the search
keeps leaves at most half a step either way once cal falls. A calibration takes about 41 us from
cal_start with the bias up. The reference, a quarter of VDD from an rppd divider, lies below the
input handover at every supply where bias_ok can be high, so the search nulls the PMOS pair alone
even when it runs at the supply threshold on a slow ramp. The divider draws about 41 uA at 3.3 V
during calibration and nothing otherwise.

## Shutdown and output current limit

With enable low every current of the amplifier stops, out is left at high impedance and bias_ok
is low, so two buffers can share one ADC input and only the enabled one drives it. The bias
lines are clamped to their rails, and so are both output gates and the gates of the class-AB
pair, so no translinear loop can turn the pair on. On waking, the bias returns first and the
core's clamps let go about 13 ns apart, the PMOS side first, once the bias lines have settled. A
calibration cut by a shutdown starts again from the top once bias_ok is back, and a finished code
is held through a shutdown.

The output current is limited in both directions. A sense copy of each output device, one finger
in its array, is compared with a reference from the bias core that does not scale with the mode,
and the excess drives a clamp on the output gate. The limit does not act at any load of the
rows: with the clamps tied off, swing, force and settle read the same to 3 ppm. It follows the
core current over the corners. The sense copy's drain does not sit at out, so the copy reads high
when the output device has less V_DS than it, and the limit is 10% to 24% lower into 15 Ohm to
mid-supply than into a short.

## Results

Every figure comes from one whole `signoff run signoff/hebrailamp.toml`, made by `.ci/run` on a
clean clone of commit 2c9607c with an empty HOME, which ended in SIGNOFF PASS. The amplifier's
benches simulate the class-AB core from its extraction, with the parallel fingers merged, and the other analog blocks from their
schematics with estimated wire loads. "Typ" is the typical corner (for rows with samples, the
worst typical sample), "worst" the worst of typ, slow, slow_cold, fast, skew_hot and
fast_wcs_cold. The trim rows hold on 16 mismatch samples at typ, slow, fast and skew_hot, and the
calibration row on 4 samples at every locked corner. The tables were generated by
`python3 -m hebrailamp.datasheet VALUES` from that run's values.csv, the second with `--limits
signoff/hebrailamp.toml`.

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

The model's settling time lies within 1.5% to 6.2% of the transistors' (limit 15%, aim 5%).
The largest error is at fast_wcs_cold, where the model's slower edge takes 77.7 ns against the
transistors' 82.9 ns. The model leaves out the folding-node poles and the tail return mirror, and
treats gp and gn as one node. In the same run at typ, the model bench gives a trim step of 0.80 mV, a range of
+-12.4 mV, a residual of 0.41 mV after trim and 0.45 mV after calibration, and 18.8 nV/rtHz at
100 kHz. The stretch rows noise (judged on the worse mode: 27.1 nV/rtHz at typ and 36.4 at slow,
both in slow mode, which runs at a quarter of the current) and ugb_cm_flat (31% to 62%) are
missed and listed as pending.

The project's own rows, beyond the specification, hold the loop and the quiescent current over the
common mode, the shutdown and the output current limit:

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

| Corner | Least UGB, fast / slow mode (MHz) | Least phase margin, fast / slow mode (deg) | Iq fast mode at 0.3 V, mid-supply, VDD - 0.3 V (uA) | Iq slow mode (uA) |
|---|---|---|---|---|
| typ | 33.8 / 9.72 | 67.8 / 73.8 | 583, 576, 551 | 173, 178, 184 |
| slow | 20.7 / 6.59 | 74.7 / 74.7 | 594, 561, 510 | 168, 161, 153 |
| slow_cold | 28.7 / 7.92 | 70.1 / 72.4 | 337, 330, 316 | 95, 96, 98 |
| fast | 46.6 / 14.4 | 56.7 / 69.7 | 609, 621, 617 | 190, 207, 229 |
| skew_hot | 28.2 / 10.3 | 61.3 / 64.9 | 793, 745, 673 | 223, 214, 201 |
| fast_wcs_cold | 41.1 / 10.6 | 62.4 / 80.2 | 516, 530, 533 | 162, 179, 201 |

Shutdown and the output current limit at each corner, both modes (shutdown and short benches of
the same run). The largest excursion of out on waking misses the plan's goal of 100 mV in slow
mode at fast and fast_wcs_cold. Ringing is the peak of the output current above its settled value
over the eight cases of the short bench, and recovery the time from the short's release to out
within 1 mV.

| Corner | Supply current off, 20 us / 1 ms (nA) | out leakage (nA) | Wake-up fast / slow (us) | bias_ok back (us) | Excursion fast / slow (mV) |
|---|---|---|---|---|---|
| typ | 5.26 / 2.13 | 1.84 | 0.59 / 2.94 | 0.15 | 44 / 96 |
| slow | 18.5 / 14.9 | 9.46 | 0.65 / 2.98 | 0.34 | 20 / 59 |
| slow_cold | 3.89 / 1.67 | 1.09 | 0.50 / 2.87 | 0.26 | 49 / 48 |
| fast | 5 / 2.53 | 1.87 | 0.39 / 2.12 | 0.10 | 72 / 108 |
| skew_hot | 18.5 / 14.9 | 9.45 | 0.43 / 1.83 | 0.35 | 50 / 54 |
| fast_wcs_cold | 5.01 / 2.53 | 1.87 | 0.62 / 3.20 | 0.12 | 74 / 106 |

| Corner | Sourced, fast / slow (mA) | Sunk, fast / slow (mA) | Ringing (%) | Into 15 Ohm, sourced / sunk, fast mode (mA) | Recovery (us) |
|---|---|---|---|---|---|
| typ | 28.2 / 24.8 | 26.9 / 22.7 | 2.9 | 25.0 / 23.2 | 0.71 |
| slow | 30.6 / 26.5 | 29.9 / 25.3 | 1.4 | 24.7 / 25.3 | 0.87 |
| slow_cold | 20.2 / 17.7 | 19.4 / 16.0 | 3.6 | 18.1 / 17.0 | 0.80 |
| fast | 30.2 / 26.6 | 27.9 / 23.0 | 3.3 | 27.2 / 22.3 | 0.63 |
| skew_hot | 38.4 / 37.1 | 41.2 / 35.3 | 1.0 | 29.1 / 32.6 | 0.75 |
| fast_wcs_cold | 25.3 / 22.4 | 22.7 / 18.6 | 1.6 | 22.8 / 17.8 | 0.84 |

The planted faults are caught in the same run: startup_cut (the start-up injector cut) fails the
startup row, miller_half (one Miller capacitor at half its area) fails pm_fast,
code_in_on_done (the manual code loaded when a calibration ends) fails logic_bench, and
limit_mode_reference (the limit's reference on the mode-switched bp line) fails
short_current_min. The core's own
configuration catches layout_open_centroid by LVS. miller_half also moves the model: at skew_hot
Cm1 falls from 1.35 pF to 0.68 pF and the model's settling time from 41.9 ns to 34.1 ns, while the
transistors' rises from 42.1 ns to 50.5 ns (note miller_half, on the tree before the calibration
blocks).

## Curves

The curves are generated by `make plots` (hebrailamp/plots.py) from the decks under plots/ at the
corners named, run on the circuit of commit 2c9607c, and from the values of the run named above for
the offsets.

![Settling of the 1 V step at typ and slow_cold](images/settling.png)

![Loop gain at mid-supply in both modes, typ](images/loop_gain.png)

![Follower error over the output range, both modes, typ](images/swing_error.png)

![Offset magnitude before trim, after trim and after calibration, every sample of the run](images/offset_samples.png)

![Unity-gain bandwidth and phase margin over input common mode, both modes, typ](images/ugb_common_mode.png)

![Quiescent current and supply current over input common mode, load returned to the input level, both modes, typ](images/iq_common_mode.png)

![Input noise density, fast mode, typ](images/noise_density.png)

![Output current against a forced output voltage, input at the other rail, both modes, typ](images/limit_current.png)

![Layout of the class-AB core](images/hebrailamp_classab_layout.png)
