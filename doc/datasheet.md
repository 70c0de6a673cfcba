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
| bias_ok | output | vdd_core CMOS | high once the bias runs and vdd is high enough for the amplifier; no hysteresis while cal is high |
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
core current over the corners, and the sense copy, whose drain does not sit at out, reads high
when the output device has little V_DS, so the limit is 10% to 25% lower with out near
mid-supply than into a short.

## Results

Every figure comes from one whole `signoff run signoff/hebrailamp.toml`, made by `.ci/run` on a
clean clone of commit c53697a with an empty HOME, which ended in SIGNOFF PASS. The amplifier's
benches simulate the class-AB core from its extraction and the other analog blocks from their
schematics with estimated wire loads. "Typ" is the typical corner (for rows with samples, the
worst typical sample), "worst" the worst of typ, slow, slow_cold, fast, skew_hot and
fast_wcs_cold. The trim rows hold on 16 mismatch samples at typ, slow, fast and skew_hot, and the
calibration row on 4 samples at every locked corner. The tables were generated by
`python3 -m hebrailamp.datasheet VALUES` from that run's values.csv, the second with `--limits
signoff/hebrailamp.toml`.

| Row | Limit | Typ | Worst | At | Source |
|---|---|---|---|---|---|
| function_typ | <= 10 mV | 0.5751 | 0.5751 | typ | transistors, extracted core |
| function | <= 10 mV | 0.5751 | 0.9209 | slow | transistors, extracted core |
| ugb_fast | >= 20 MHz | 31.66 | 23.62 | slow | transistors, extracted core |
| pm_fast | >= 55 deg | 68.42 | 59.77 | fast | transistors, extracted core |
| ugb_slow | >= 4 MHz | 9.751 | 6.782 | slow | transistors, extracted core |
| pm_slow | >= 55 deg | 69.25 | 61.48 | skew_hot | transistors, extracted core |
| settle_fast | <= 150 ns | 63.81 | 82.5 | slow_cold | transistors, extracted core |
| swing_high | <= 10 mV | 0.3539 | 0.4775 | skew_hot | transistors, extracted core |
| swing_low | <= 10 mV | 0.5912 | 0.9546 | slow | transistors, extracted core |
| offset_trimmed | <= 1 mV | 0.642 | 0.7874 | skew_hot sample 16 | transistors, extracted core |
| offset_trimmed_temp | <= 2.5 mV | 1.138 | 1.682 | slow sample 6 | transistors, extracted core |
| offset_untrimmed (stretch) | <= 12 mV | 3.93 | 3.949 | slow sample 13 | transistors, extracted core |
| offset_cm (stretch) | <= 12 mV | 0.1703 | 0.221 | slow | transistors, extracted core |
| offdevice_fast | >= 0.25 | 0.4491 | 0.3148 | slow_cold | transistors, extracted core |
| offdevice_slow | >= 0.25 | 0.4309 | 0.3626 | slow_cold | transistors, extracted core |
| idd_fast | <= 1.6 mA | 1.005 | 1.005 | typ | transistors, extracted core |
| startup | <= 20 us | 0.6458 | 0.7709 | slow_cold | transistors, extracted core |
| model_settling | <= 15 % | 4.175 | 11.96 | skew_hot | model and extracted core |
| noise (stretch) | <= 20 nV/rtHz | 27.21 | 36.6 | slow | transistors, extracted core |
| ugb_cm_flat (stretch) | <= 20 % | 52.08 | 91.64 | fast_wcs_cold | transistors, extracted core |
| calibration | <= 1 mV | 0.3844 | 0.8641 | skew_hot sample 3 | transistors, extracted core |
| logic_bench | <= 0 | 0 | 0 | typ | RTL in Icarus |
| logic_reset | <= 0 | 0 | 0 | typ | RTL in Icarus |
| flow_setup_slack | >= 0 ns | 78.15 | 78.15 | typ | routed logic |
| flow_hold_slack | >= 0 ns | 0.0989 | 0.0989 | typ | routed logic |
| flow_violations | <= 0 | 0 | 0 | typ | routed logic |

The model's settling time lies within 2.0% to 12.0% of the transistors' (limit 15%, aim 5%).
The largest error is at skew_hot, where the model's falling edge takes 44.9 ns against the
transistors' 40.1 ns. The model leaves out the folding-node poles and the tail return mirror, and
treats gp and gn as one node. In the same run at typ, the model bench gives a trim step of 0.80 mV, a range of
+-12.4 mV, a residual of 0.41 mV after trim and 0.45 mV after calibration, and 18.8 nV/rtHz at
100 kHz. The stretch rows noise (judged on the worse mode: 27.2 nV/rtHz at typ and 36.6 at slow,
both in slow mode, which runs at a quarter of the current) and ugb_cm_flat (26% to 92%) are
missed and listed as pending.

The rows of the input range hold the loop and the quiescent current over the common mode. They
are the project's own, beyond the specification:

| Row | Limit | Typ | Worst | At | Source |
|---|---|---|---|---|---|
| iq_cm_fast | <= 15 % | 4.622 | 9.785 | skew_hot | transistors, extracted core |
| iq_cm_slow | <= 15 % | 3.213 | 12.28 | fast_wcs_cold | transistors, extracted core |
| idd_cm_fast | <= 15 % | 8.746 | 11.71 | fast_wcs_cold | transistors, extracted core |
| idd_cm_max_fast | <= 1.2 mA | 1.093 | 1.093 | typ | transistors, extracted core |
| ugb_cm_fast | >= 20 MHz | 28.54 | 20.5 | slow | transistors, extracted core |
| ugb_cm_slow | >= 4 MHz | 9.092 | 6.332 | slow | transistors, extracted core |
| pm_cm_fast | >= 55 deg | 67.66 | 59.58 | fast | transistors, extracted core |
| pm_cm_slow | >= 55 deg | 68.29 | 59.87 | skew_hot | transistors, extracted core |
| offdevice_high_fast | >= 0.25 | 0.4231 | 0.3261 | slow_cold | transistors, extracted core |
| offdevice_high_slow | >= 0.25 | 0.3616 | 0.2976 | fast_wcs_cold | transistors, extracted core |
| calibration_low | <= 1 mV |  | 0.3603 | slow_cold sample 4 | transistors, extracted core |
| mode_return | >= 0.98 <= 1.02 | 1 | 1 | fast_wcs_cold | transistors, extracted core |

| Corner | Least UGB, fast / slow mode (MHz) | Least phase margin, fast / slow mode (deg) | Iq fast mode at 0.3 V, mid-supply, VDD - 0.3 V (uA) | Iq slow mode (uA) |
|---|---|---|---|---|
| typ | 28.5 / 9.09 | 67.7 / 68.3 | 581, 574, 548 | 172, 178, 183 |
| slow | 20.5 / 6.33 | 72.3 / 68.8 | 592, 559, 508 | 167, 161, 152 |
| slow_cold | 27.5 / 8.14 | 69.3 / 69.4 | 336, 329, 315 | 94, 95, 97 |
| fast | 37.0 / 12.9 | 59.6 / 64.9 | 606, 618, 611 | 189, 206, 227 |
| skew_hot | 28.0 / 9.49 | 60.1 / 59.9 | 791, 744, 671 | 223, 213, 200 |
| fast_wcs_cold | 27.5 / 9.66 | 71.2 / 74.3 | 513, 527, 528 | 161, 178, 200 |

The planted faults are caught in the same run: startup_cut (the start-up injector cut) fails the
startup row, miller_half (one Miller capacitor at half its area) fails pm_fast, and
code_in_on_done (the manual code loaded when a calibration ends) fails logic_bench. The core's own
configuration catches layout_open_centroid by LVS. miller_half also moves the model: at skew_hot
Cm1 falls from 1.35 pF to 0.68 pF and the model's settling time from 41.9 ns to 34.1 ns, while the
transistors' rises from 42.1 ns to 50.5 ns (note miller_half, on the tree before the calibration
blocks).

## Curves

The curves are generated by `make plots` (hebrailamp/plots.py) from the decks under plots/ at the
corners named, run on the code of commit c53697a, and from the values of the run named above for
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
