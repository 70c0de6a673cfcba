hebrailamp_bias supply threshold of bias_ok on a slow supply ramp
.include ../ip/hebrailamp_bias.sp

* SUPPLY
* Up over 1 ms, the slow ramp of the power-up runs, held for 0.2 ms, and down over 1 ms.
Vdd vdd 0 PWL(0 0 1m {vdd} 1.2m {vdd} 2.2m 0)
Vss vss 0 0

* PINS
* Slow mode and no calibration.
Vfast fast 0 0
Vcal cal 0 0

* BLOCK
* bias_ok drives the shifter down to vdd_core, about 5 fF with its wire.
xdut vdd vss fast cal fastb bp bn bt bias_ok hebrailamp_bias
Cbias bias_ok 0 5f

.control
set num_threads=1
save v(vdd) v(bias_ok) i(vdd)
tran 1u 2.2m

let end_time = time[length(time) - 1]
if end_time < 2.2e-3 - 1e-9
  echo "ERROR: supply_good: the transient stopped at $&end_time s"
  quit 1
end

* THRESHOLDS
* bias_ok counts as high above half of VDD. Below 0.8 V the hv logic has no defined level and
* is not read.
let half = v(vdd) / 2
let live = v(vdd) ge 0.8
let up = live * (time le 1m)
let down = live * (time ge 1.2m)
let high = v(bias_ok) gt half
let t_rise = vecmax(time * up * (high eq 0))
let t_first_high = vecmin(time + 1 - up * high)
let t_fall = vecmin(time + 1 - down * (high eq 0))
let t_last_high = vecmax(time * down * high)

* LEAKAGE LEVEL
* Below 0.8 V bias_ok follows leakage. Its peak must stay under the input threshold of the
* shifter down to vdd_core, which is about 0.54 V at the lowest vdd_core.
let below = (v(vdd) lt 0.8) * (time le 1m)
let leakage_peak = vecmax(v(bias_ok) * below)
let leakage_peak_mv = 1e3 * leakage_peak

* bias_ok must be high at the top and rise only once on the way up.
meas tran top_level find v(bias_ok) at=1.1m
meas tran supply find v(vdd) at=1.1m
if top_level < 0.9 * supply
  echo "ERROR: supply_good: bias_ok is $&top_level V at VDD = $&supply V"
  quit 1
end
if t_first_high < t_rise
  echo "ERROR: supply_good: bias_ok is high at $&t_first_high s, before its rise at $&t_rise s"
  quit 1
end
if t_last_high > t_fall
  echo "ERROR: supply_good: bias_ok is high at $&t_last_high s, after its fall at $&t_fall s"
  quit 1
end
meas tran rise_v find v(vdd) at=$&t_rise
meas tran fall_v find v(vdd) at=$&t_fall
let hysteresis_mv = 1e3 * (rise_v - fall_v)

* STATIC CURRENT
* The whole block at the top of the ramp, with the core running.
meas tran idd avg i(vdd) from=1.1m to=1.19m
let idd_ua = -1e6 * idd

echo "rise_v = $&rise_v"
echo "fall_v = $&fall_v"
echo "hysteresis_mv = $&hysteresis_mv"
echo "idd_ua = $&idd_ua"
echo "leakage_peak_mv = $&leakage_peak_mv"
quit 0
.endc
.end
