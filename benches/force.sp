hebrailamp off-device current with 3 mA forced into the output
.include ../ip/hebrailamp.sp

* MODE
* Fast mode until 12 us, slow mode until 44 us, fast mode again after.
Vfast fast_drive 0 PWL(0 {vdd} 12u {vdd} 12.01u 0 44u 0 44.01u {vdd})

* INPUT
* Mid-supply until 32 us, VDD - 0.3 V after.
Vin in_drive 0 PWL(0 {vdd/2} 32u {vdd/2} 32.1u {vdd-0.3})
Rin in_drive inp 50

* AMPLIFIER
xdut vdd vss vddo vsso vdd_core inp out out fast enable trim4 trim3 trim2 trim1 trim0 cal integrate strobe bias_ok decision hebrailamp
.include fixture.inc

* LOAD RETURN
* The fixture ties the load to mid-supply. Greturn injects the current that Rload would carry
* at the input level, so at VDD - 0.3 V as at mid-supply the load draws nothing while no
* current is forced.
Greturn mid load in_drive mid 0.5m

* FORCED CURRENT
* Positive into out. Edges of 100 ns.
* Mid-supply, fast mode: 0 until 4 us, +3 mA until 8 us, -3 mA until 12 us.
* Mid-supply, slow mode: 0 until 20 us, +3 mA until 26 us, -3 mA until 32 us.
* VDD - 0.3 V, slow mode: 0 until 36 us, +3 mA until 40 us, -3 mA until 44 us.
* VDD - 0.3 V, fast mode: 0 until 48 us, +3 mA until 51 us, -3 mA until 54 us.
Iforce 0 out PWL(0 0 4u 0 4.1u 3m 8u 3m 8.1u -3m 12u -3m 12.1u 0
+ 20u 0 20.1u 3m 26u 3m 26.1u -3m 32u -3m 32.1u 0
+ 36u 0 36.1u 3m 40u 3m 40.1u -3m 44u -3m 44.1u 0
+ 48u 0 48.1u 3m 51u 3m 51.1u -3m 54u -3m)

.control
set num_threads=1
save out mid in_drive vddo#branch vsso#branch
tran 10n 54u

* OUTPUT DEVICE CURRENTS
* MOP draws from vddo and MON returns into vsso. Their sense copies add about 1/800 and 1/380
* of it, and the limit clamps draw nothing while they are off.
let mop_current = -i(vddo)
let mon_current = i(vsso)

* CASES
* Each case is named by its mode and common mode, and sampled at the end of its quiet, sinking
* and sourcing spans.
compose quiet_end values 3.995e-6 19.995e-6 35.995e-6 47.995e-6
compose sink_end values 7.995e-6 25.995e-6 39.995e-6 50.995e-6
compose source_end values 11.995e-6 31.995e-6 43.995e-6 53.995e-6
let index = 0
foreach mode fast slow high_slow high_fast
  let quiet_time = quiet_end[index]
  let sink_time = sink_end[index]
  let source_time = source_end[index]
  let index = index + 1
  let mop_quiet = 1e30
  let mon_quiet = 1e30
  let mop_sink = 1e30
  let mon_source = 1e30
  let out_quiet = 1e30
  let out_sink = 1e30
  let out_source = 1e30
  let in_level = 1e30
  meas tran mop_quiet find mop_current at=$&quiet_time
  meas tran mon_quiet find mon_current at=$&quiet_time
  meas tran mop_sink find mop_current at=$&sink_time
  meas tran mon_source find mon_current at=$&source_time
  meas tran out_quiet find v(out) at=$&quiet_time
  meas tran out_sink find v(out) at=$&sink_time
  meas tran out_source find v(out) at=$&source_time
  meas tran in_level find v(in_drive) at=$&quiet_time
  if mop_quiet > 1e29 or mon_quiet > 1e29 or mop_sink > 1e29 or mon_source > 1e29
    echo "ERROR: force $mode: a current measure failed"
    quit 1
  end
  if out_quiet > 1e29 or out_sink > 1e29 or out_source > 1e29 or in_level > 1e29
    echo "ERROR: force $mode: an output measure failed"
    quit 1
  end

  * The ratio means nothing unless the buffer holds the input level with both devices on.
  let offset_mv = (out_quiet - in_level)*1e3
  if abs(offset_mv) > 50
    echo "ERROR: force $mode: out is $&offset_mv mV from the input"
    quit 1
  end
  if mop_quiet < 1e-6 or mon_quiet < 1e-6
    echo "ERROR: force $mode: an output device carries no quiescent current"
    quit 1
  end

  * Sinking 3 mA turns MOP down, sourcing 3 mA turns MON down.
  let ratio_sink = mop_sink/mop_quiet
  let ratio_source = mon_source/mon_quiet
  let ratio = min(ratio_sink, ratio_source)
  let mop_quiet_ua = mop_quiet*1e6
  let mon_quiet_ua = mon_quiet*1e6
  let mop_sink_ua = mop_sink*1e6
  let mon_source_ua = mon_source*1e6
  let shift_sink_mv = (out_sink - in_level)*1e3
  let shift_source_mv = (out_source - in_level)*1e3
  set shift_sink_$mode = "$&shift_sink_mv"
  set shift_source_$mode = "$&shift_source_mv"
  set ratio_$mode = "$&ratio"
  set ratio_sink_$mode = "$&ratio_sink"
  set ratio_source_$mode = "$&ratio_source"
  set iq_mop_$mode = "$&mop_quiet_ua"
  set iq_mon_$mode = "$&mon_quiet_ua"
  set ioff_mop_$mode = "$&mop_sink_ua"
  set ioff_mon_$mode = "$&mon_source_ua"
end

echo "ratio_fast = $ratio_fast"
echo "ratio_slow = $ratio_slow"
echo "ratio_sink_fast = $ratio_sink_fast"
echo "ratio_source_fast = $ratio_source_fast"
echo "ratio_sink_slow = $ratio_sink_slow"
echo "ratio_source_slow = $ratio_source_slow"
echo "iq_mop_fast_ua = $iq_mop_fast"
echo "iq_mon_fast_ua = $iq_mon_fast"
echo "iq_mop_slow_ua = $iq_mop_slow"
echo "iq_mon_slow_ua = $iq_mon_slow"
echo "ioff_mop_fast_ua = $ioff_mop_fast"
echo "ioff_mon_fast_ua = $ioff_mon_fast"
echo "ioff_mop_slow_ua = $ioff_mop_slow"
echo "ioff_mon_slow_ua = $ioff_mon_slow"
echo "out_sink_fast_mv = $shift_sink_fast"
echo "out_source_fast_mv = $shift_source_fast"
echo "out_sink_slow_mv = $shift_sink_slow"
echo "out_source_slow_mv = $shift_source_slow"
echo "ratio_high_fast = $ratio_high_fast"
echo "ratio_high_slow = $ratio_high_slow"
echo "ratio_sink_high_fast = $ratio_sink_high_fast"
echo "ratio_source_high_fast = $ratio_source_high_fast"
echo "ratio_sink_high_slow = $ratio_sink_high_slow"
echo "ratio_source_high_slow = $ratio_source_high_slow"
echo "iq_mop_high_fast_ua = $iq_mop_high_fast"
echo "iq_mon_high_fast_ua = $iq_mon_high_fast"
echo "iq_mop_high_slow_ua = $iq_mop_high_slow"
echo "iq_mon_high_slow_ua = $iq_mon_high_slow"
echo "ioff_mop_high_fast_ua = $ioff_mop_high_fast"
echo "ioff_mon_high_fast_ua = $ioff_mon_high_fast"
echo "ioff_mop_high_slow_ua = $ioff_mop_high_slow"
echo "ioff_mon_high_slow_ua = $ioff_mon_high_slow"
echo "out_sink_high_fast_mv = $shift_sink_high_fast"
echo "out_source_high_fast_mv = $shift_source_high_fast"
echo "out_sink_high_slow_mv = $shift_sink_high_slow"
echo "out_source_high_slow_mv = $shift_source_high_slow"
quit 0
.endc
.end
