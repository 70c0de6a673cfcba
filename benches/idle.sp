hebrailamp supply and quiescent current across the common mode, fast to slow to fast mode
.include ../ip/hebrailamp.sp

* MODE
* Fast mode until 12 us, slow mode until 23 us, fast mode again after.
Vfast fast_drive 0 PWL(0 {vdd} 12u {vdd} 12.01u 0 23u 0 23.01u {vdd})

* INPUT
* Fast mode: mid-supply, 0.3 V, VDD - 0.3 V. Slow mode: mid-supply, 0.3 V, VDD - 0.3 V.
* Fast mode again: mid-supply. Each level is sampled over the last microsecond of its span.
Vin in_drive 0 PWL(0 {vdd/2} 6u {vdd/2} 6.1u 0.3 9u 0.3 9.1u {vdd-0.3} 12u {vdd-0.3}
+ 12.1u {vdd/2} 17u {vdd/2} 17.1u 0.3 20u 0.3 20.1u {vdd-0.3} 23u {vdd-0.3} 23.1u {vdd/2})
Rin in_drive inp 50

* AMPLIFIER
xdut vdd vss vddo vsso vdd_core inp out out fast enable trim4 trim3 trim2 trim1 trim0 cal integrate strobe bias_ok decision hebrailamp
.include fixture.inc

* LOAD RETURN
* The fixture ties the load to mid-supply. Greturn injects the current that Rload would carry
* at the input level, so the load is in effect returned to the input and the output pair
* carries only its quiescent current at every common mode.
Greturn mid load in_drive mid 0.5m

.control
set num_threads=1
save out mid in_drive vdd#branch vddo#branch vsso#branch vload#branch
tran 10n 27u

* SPANS
* A span is named by its mode and common mode; the last one is fast mode after slow mode.
let mop_current = -i(vddo)
let mon_current = i(vsso)
let deviation = v(out) - v(in_drive)
compose span_end values 5.995e-6 8.995e-6 11.995e-6 16.995e-6 19.995e-6 22.995e-6 26.995e-6
let index = 0
foreach span fast_mid fast_low fast_high slow_mid slow_low slow_high return_mid
  let to = span_end[index]
  let from = to - 1e-6
  let index = index + 1
  let idd_core = 1e30
  let idd_output = 1e30
  let iload = 1e30
  let mop = 1e30
  let mon = 1e30
  let error = 1e30
  meas tran idd_core avg i(vdd) from=$&from to=$&to
  meas tran idd_output avg i(vddo) from=$&from to=$&to
  meas tran iload avg i(vload) from=$&from to=$&to
  meas tran mop avg mop_current from=$&from to=$&to
  meas tran mon avg mon_current from=$&from to=$&to
  meas tran error find deviation at=$&to
  if idd_core > 1e29 or idd_output > 1e29 or iload > 1e29 or mop > 1e29 or mon > 1e29 or error > 1e29
    echo "ERROR: idle $span: a measure failed"
    quit 1
  end

  * The output must follow the input, or the current is not the idle one.
  let offset_mv = error*1e3
  if abs(offset_mv) > 50
    echo "ERROR: idle $span: out is $&offset_mv mV from the input"
    quit 1
  end

  * Current that out sources into the load comes from vddo and is not drawn by the amplifier.
  let sourced = iload*(iload gt 0)
  let idd_ma = (-idd_core - idd_output - sourced)*1e3
  let iq_ua = (mop + mon)/2*1e6
  let iload_ua = iload*1e6
  set idd_$span = "$&idd_ma"
  set iq_$span = "$&iq_ua"
  set iload_$span = "$&iload_ua"
  set offset_$span = "$&offset_mv"
end

* SPREAD ACROSS THE COMMON MODE
* The largest deviation from the mid-supply value, in percent.
let iq_fast = $iq_fast_mid
let iq_slow = $iq_slow_mid
let idd_fast = $idd_fast_mid
let iq_spread_fast = max(abs($iq_fast_low - iq_fast), abs($iq_fast_high - iq_fast))/iq_fast*100
let iq_spread_slow = max(abs($iq_slow_low - iq_slow), abs($iq_slow_high - iq_slow))/iq_slow*100
let iq_spread = max(iq_spread_fast, iq_spread_slow)
let idd_spread = max(abs($idd_fast_low - idd_fast), abs($idd_fast_high - idd_fast))/idd_fast*100
let idd_fast_max = max(max($idd_fast_low, $idd_fast_high), idd_fast)

* RETURN TO FAST MODE
* After slow mode the amplifier must draw the same current and hold the same offset as before.
let return_ratio = $idd_return_mid/idd_fast

echo "idd_fast_ma = $idd_fast_mid"
echo "idd_slow_ma = $idd_slow_mid"
echo "iload_fast_ua = $iload_fast_mid"
echo "iload_slow_ua = $iload_slow_mid"
echo "offset_fast_mv = $offset_fast_mid"
echo "offset_slow_mv = $offset_slow_mid"
echo "idd_fast_low_ma = $idd_fast_low"
echo "idd_fast_high_ma = $idd_fast_high"
echo "idd_spread_pct = $&idd_spread"
echo "idd_fast_max_ma = $&idd_fast_max"
echo "iq_fast_ua = $iq_fast_mid"
echo "iq_fast_low_ua = $iq_fast_low"
echo "iq_fast_high_ua = $iq_fast_high"
echo "iq_slow_ua = $iq_slow_mid"
echo "iq_slow_low_ua = $iq_slow_low"
echo "iq_slow_high_ua = $iq_slow_high"
echo "iq_spread_fast_pct = $&iq_spread_fast"
echo "iq_spread_slow_pct = $&iq_spread_slow"
echo "iq_spread_pct = $&iq_spread"
echo "idd_return_ma = $idd_return_mid"
echo "offset_return_mv = $offset_return_mid"
echo "return_idd_ratio = $&return_ratio"
quit 0
.endc
.end
