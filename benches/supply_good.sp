hebrailamp_bias supply threshold of bias_ok on a slow supply ramp
.include ../ip/hebrailamp_bias.sp

* SUPPLY
* Two passes, each up over 1 ms (the slow ramp of the power-up runs), held for 0.2 ms and down
* over 1 ms.
Vdd vdd 0 PWL(0 0 1m {vdd} 1.2m {vdd} 2.2m 0 3.2m {vdd} 3.4m {vdd} 4.4m 0)
Vss vss 0 0

* PINS
* Slow mode. cal rises during the second hold and follows VDD down, as the up-shifter would.
Vfast fast 0 0
Vcal cal 0 PWL(0 0 3.3m 0 3.301m {vdd} 3.4m {vdd} 4.4m 0)

* BLOCK
* bias_ok drives the shifter down to vdd_core, about 5 fF with its wire.
xdut vdd vss fast cal vdd fastb output_enable output_enb bp bn bt blim bias_ok hebrailamp_bias
Cbias bias_ok 0 5f

.control
set num_threads=1
save v(vdd) v(bias_ok) i(vdd)
tran 1u 4.4m

let end_time = time[length(time) - 1]
if end_time < 4.4e-3 - 1e-9
  echo "ERROR: supply_good: the transient stopped at $&end_time s"
  quit 1
end

* THRESHOLDS
* bias_ok counts as high above half of VDD. Below 0.8 V the hv logic has no defined level and
* is not read. Each crossing is interpolated between time points.
let half = v(vdd) / 2
let live = v(vdd) ge 0.8
let excess = live * (v(bias_ok) - half) - (1 - live)

* bias_ok must rise once on each way up and fall once on each way down.
let high = excess gt 0
let last = length(high) - 1
let before = length(high) - 2
let change = high[1,$&last] - high[0,$&before]
let rises = mean(change gt 0.5) * length(change)
let falls = mean(change lt -0.5) * length(change)
if rises ne 2 or falls ne 2
  echo "ERROR: supply_good: bias_ok rose $&rises times and fell $&falls times, not twice each"
  quit 1
end
let t_rise = 1
let t_fall = 1
let t_rise_again = 1
let t_fall_cal = 1
meas tran t_rise when excess=0 rise=1
meas tran t_fall when excess=0 fall=1
meas tran t_rise_again when excess=0 rise=2
meas tran t_fall_cal when excess=0 fall=2
if t_rise > 1m or t_fall < 1.2m or t_fall > 2.2m
  echo "ERROR: supply_good: the first pass crossed at $&t_rise s and $&t_fall s, off its ramps"
  quit 1
end
if t_rise_again < 2.2m or t_rise_again > 3.2m or t_fall_cal < 3.4m or t_fall_cal > 4.4m
  echo "ERROR: supply_good: the second pass crossed at $&t_rise_again s and $&t_fall_cal s, off its ramps"
  quit 1
end

* LEAKAGE LEVEL
* Below 0.8 V bias_ok follows leakage. Its peak must stay under the input threshold of the
* shifter down to vdd_core, which is about 0.54 V at the lowest vdd_core.
let below = (v(vdd) lt 0.8) * (time le 1m)
let leakage_peak = vecmax(v(bias_ok) * below)
let leakage_peak_mv = 1e3 * leakage_peak

* bias_ok must be high at each top.
meas tran top_level find v(bias_ok) at=1.1m
meas tran supply find v(vdd) at=1.1m
if top_level < 0.9 * supply
  echo "ERROR: supply_good: bias_ok is $&top_level V at VDD = $&supply V"
  quit 1
end
meas tran top_level_cal find v(bias_ok) at=3.35m
if top_level_cal < 0.9 * supply
  echo "ERROR: supply_good: bias_ok is $&top_level_cal V with cal high at VDD = $&supply V"
  quit 1
end
meas tran rise_v find v(vdd) at=$&t_rise
meas tran fall_v find v(vdd) at=$&t_fall
meas tran rise_again_v find v(vdd) at=$&t_rise_again
meas tran fall_cal_v find v(vdd) at=$&t_fall_cal
let hysteresis_mv = 1e3 * (rise_v - fall_v)

* With cal high the hysteresis branch is open, so the falling threshold must meet the rising one.
let hysteresis_cal_mv = 1e3 * (rise_again_v - fall_cal_v)

* STATIC CURRENT
* The whole block at the top of the ramp, with the core running.
meas tran idd avg i(vdd) from=1.1m to=1.19m
let idd_ua = -1e6 * idd

echo "rise_v = $&rise_v"
echo "fall_v = $&fall_v"
echo "hysteresis_mv = $&hysteresis_mv"
echo "rise_again_v = $&rise_again_v"
echo "fall_cal_v = $&fall_cal_v"
echo "hysteresis_cal_mv = $&hysteresis_cal_mv"
echo "idd_ua = $&idd_ua"
echo "leakage_peak_mv = $&leakage_peak_mv"
quit 0
.endc
.end
