hebrailamp output current limit: out shorted to either rail and into a heavy load, both modes
.include ../ip/hebrailamp.sp

* MODE
* Fast mode until 18 us, slow mode after. Each mode runs the same 18 us block.
Vfast fast_drive 0 PWL(0 {vdd} 18u {vdd} 18.01u 0)

* INPUT
* In each block: low rail until 1.5 us, high rail until 7 us, low rail until 12 us, mid-supply
* until 13.5 us, mid-supply + 1 V until 15 us, mid-supply - 1 V until 16.5 us, then mid-supply.
Vin in_drive 0 PWL(0 0 1.5u 0 1.501u {vdd} 7u {vdd} 7.001u 0 12u 0 12.001u {vdd/2}
+ 13.5u {vdd/2} 13.501u {vdd/2+1} 15u {vdd/2+1} 15.001u {vdd/2-1} 16.5u {vdd/2-1} 16.501u {vdd/2}
+ 18u {vdd/2} 18.001u 0 19.5u 0 19.501u {vdd} 25u {vdd} 25.001u 0 30u 0 30.001u {vdd/2}
+ 31.5u {vdd/2} 31.501u {vdd/2+1} 33u {vdd/2+1} 33.001u {vdd/2-1} 34.5u {vdd/2-1} 34.501u {vdd/2})
Rin in_drive inp 50

* AMPLIFIER
xdut vdd vss vddo vsso vdd_core inp out out fast enable trim4 trim3 trim2 trim1 trim0 cal integrate strobe bias_ok decision hebrailamp
.include fixture.inc

* SHORTS AND HEAVY LOAD
* Conductances switched by control voltages with 10 ns edges: 1 S for the shorts, 1/15 S for
* the heavy load, which needs more than the highest limit for a 1 V error at mid-supply.
* Low short: 1 us to 3.5 us. High short: 6.5 us to 9 us. Heavy load: 13 us to 17 us.
Vlow_gate low_gate 0 PWL(0 0 1u 0 1.01u 1 3.5u 1 3.51u 0 19u 0 19.01u 1 21.5u 1 21.51u 0)
Vhigh_gate high_gate 0 PWL(0 0 6.5u 0 6.51u 1 9u 1 9.01u 0 24.5u 0 24.51u 1 27u 1 27.01u 0)
Vheavy_gate heavy_gate 0 PWL(0 0 13u 0 13.01u 1 17u 1 17.01u 0 31u 0 31.01u 1 35u 1 35.01u 0)
Blow_short out low_tap I = v(out, low_tap)*(1e-12 + v(low_gate))
Vlow_short low_tap 0 0
Bhigh_short high_tap out I = v(high_tap, out)*(1e-12 + v(high_gate))
Vhigh_short vdd high_tap 0
Bheavy out heavy_tap I = v(out, heavy_tap)*(1e-12 + v(heavy_gate)/15)
Vheavy heavy_tap mid 0

.control
set num_threads=1
save out vlow_short#branch vhigh_short#branch vheavy#branch
tran 1n 36u 0 2n

* CURRENTS
* Positive in the direction that the limit acts on: sourced into the low short and the heavy
* load, sunk from the high short.
let source_short = i(vlow_short)
let sink_short = i(vhigh_short)
let load_current = i(vheavy)

* LIMIT CASES
* Each case is read from the input step that calls for the current to the end of its span. The
* settled value is the mean of the last 100 ns, and the ringing is the peak above it.
compose case_start values 1.5e-6 7e-6 13.5e-6 15e-6 19.5e-6 25e-6 31.5e-6 33e-6
compose case_end values 3.5e-6 9e-6 15e-6 16.5e-6 21.5e-6 27e-6 33e-6 34.5e-6
let index = 0
foreach case source_fast sink_fast load_source_fast load_sink_fast source_slow sink_slow load_source_slow load_sink_slow
  let start = case_start[index]
  let finish = case_end[index] - 1e-9
  let tail = finish - 100e-9
  let index = index + 1
  strcmp is_source_short "$case" "source_fast"
  strcmp is_source_short_slow "$case" "source_slow"
  strcmp is_sink_short "$case" "sink_fast"
  strcmp is_sink_short_slow "$case" "sink_slow"
  strcmp is_load_source "$case" "load_source_fast"
  strcmp is_load_source_slow "$case" "load_source_slow"
  if $is_source_short = 0 or $is_source_short_slow = 0
    let current = source_short
  end
  if $is_sink_short = 0 or $is_sink_short_slow = 0
    let current = sink_short
  end
  if $is_load_source = 0 or $is_load_source_slow = 0
    let current = load_current
  end
  if $is_load_source <> 0 and $is_load_source_slow <> 0 and $is_source_short <> 0 and $is_source_short_slow <> 0 and $is_sink_short <> 0 and $is_sink_short_slow <> 0
    let current = -load_current
  end
  let settled = 1e30
  let peak = 1e30
  let out_level = 1e30
  meas tran settled avg current from=$&tail to=$&finish
  meas tran peak max current from=$&start to=$&finish
  meas tran out_level find v(out) at=$&finish
  if settled > 1e29 or peak > 1e29 or out_level > 1e29
    echo "ERROR: short $case: a measure failed"
    quit 1
  end

  * A dead output also settles, so the current must be that of a driven one.
  if settled < 1e-3
    echo "ERROR: short $case: only $&settled A flows"
    quit 1
  end
  let current_ma = settled*1e3
  let ringing_pct = 100*(peak - settled)/settled
  set current_$case = "$&current_ma"
  set ringing_$case = "$&ringing_pct"
  set out_$case = "$&out_level"
end

* RECOVERY
* From the release of each short to the last time out lies outside 1 mV of its value at the end
* of the 3 us span that follows.
compose release_time values 3.5e-6 9e-6 21.5e-6 27e-6
let index = 0
foreach case source_fast sink_fast source_slow sink_slow
  let release = release_time[index]
  let index = index + 1
  let final_time = release + 3e-6 - 1e-9
  let final = 1e30
  meas tran final find v(out) at=$&final_time
  if final > 1e29
    echo "ERROR: short $case: no final value after the release"
    quit 1
  end
  let window = (time ge release) * (time le final_time)
  let outside = abs(v(out) - final) gt 1e-3
  let last_outside = vecmax(time*outside*window)
  if last_outside < release
    echo "ERROR: short $case: out never left the band after the release"
    quit 1
  end
  let recovery_us = (last_outside - release)*1e6
  set recovery_$case = "$&recovery_us"
end

let current_min = min(min($current_source_fast, $current_sink_fast), min($current_source_slow, $current_sink_slow))
let current_max = max(max($current_source_fast, $current_sink_fast), max($current_source_slow, $current_sink_slow))
let ringing_short = max(max($ringing_source_fast, $ringing_sink_fast), max($ringing_source_slow, $ringing_sink_slow))
let ringing_load = max(max($ringing_load_source_fast, $ringing_load_sink_fast), max($ringing_load_source_slow, $ringing_load_sink_slow))
let ringing = max(ringing_short, ringing_load)
let recovery = max(max($recovery_source_fast, $recovery_sink_fast), max($recovery_source_slow, $recovery_sink_slow))
echo "current_min_ma = $&current_min"
echo "current_max_ma = $&current_max"
echo "ringing_pct = $&ringing"
echo "ringing_short_pct = $&ringing_short"
echo "ringing_load_pct = $&ringing_load"
echo "recovery_us = $&recovery"
echo "source_fast_ma = $current_source_fast"
echo "sink_fast_ma = $current_sink_fast"
echo "source_slow_ma = $current_source_slow"
echo "sink_slow_ma = $current_sink_slow"
echo "load_source_fast_ma = $current_load_source_fast"
echo "load_sink_fast_ma = $current_load_sink_fast"
echo "load_source_slow_ma = $current_load_source_slow"
echo "load_sink_slow_ma = $current_load_sink_slow"
echo "ringing_source_fast_pct = $ringing_source_fast"
echo "ringing_sink_fast_pct = $ringing_sink_fast"
echo "ringing_source_slow_pct = $ringing_source_slow"
echo "ringing_sink_slow_pct = $ringing_sink_slow"
echo "ringing_load_source_fast_pct = $ringing_load_source_fast"
echo "ringing_load_sink_fast_pct = $ringing_load_sink_fast"
echo "ringing_load_source_slow_pct = $ringing_load_source_slow"
echo "ringing_load_sink_slow_pct = $ringing_load_sink_slow"
echo "out_load_source_fast_v = $out_load_source_fast"
echo "out_load_sink_fast_v = $out_load_sink_fast"
echo "out_load_source_slow_v = $out_load_source_slow"
echo "out_load_sink_slow_v = $out_load_sink_slow"
echo "recovery_source_fast_us = $recovery_source_fast"
echo "recovery_sink_fast_us = $recovery_sink_fast"
echo "recovery_source_slow_us = $recovery_source_slow"
echo "recovery_sink_slow_us = $recovery_sink_slow"
quit 0
.endc
.end
