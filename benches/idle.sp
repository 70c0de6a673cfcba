hebrailamp supply current in fast and slow mode from a transient
.include ../ip/hebrailamp.sp

* MODE
* Fast mode for the first 10 us, slow mode after.
Vfast fast_drive 0 PWL(0 {vdd} 10u {vdd} 10.01u 0)

* INPUT
Vin in_drive 0 {vdd/2}
Rin in_drive inp 50

* AMPLIFIER
xdut vdd vss vddo vsso vdd_core inp out out fast trim4 trim3 trim2 trim1 trim0 cal integrate strobe bias_ok decision hebrailamp
.include fixture.inc

.control
set num_threads=1
save out mid vdd#branch vddo#branch vload#branch
tran 10n 30u

* SUPPLY CURRENTS
* Each figure is the mean over the last microsecond of its mode. Current that out
* sources into the load comes from vddo and is not drawn by the amplifier, so it is taken off.
foreach mode fast slow
  strcmp slow "$mode" "slow"
  if $slow = 0
    set from = 28.995u
    set to = 29.995u
  else
    set from = 8.995u
    set to = 9.995u
  end
  let idd_core = 1e30
  let idd_output = 1e30
  let iload = 1e30
  let vout = 1e30
  meas tran idd_core avg i(vdd) from=$from to=$to
  meas tran idd_output avg i(vddo) from=$from to=$to
  meas tran iload avg i(vload) from=$from to=$to
  meas tran vout find v(out) at=$to
  if idd_core > 1e29 or idd_output > 1e29 or iload > 1e29 or vout > 1e29
    echo "ERROR: idle $mode: a measure failed"
    quit 1
  end

  * The output must sit at mid-supply, or the current is not the idle one.
  let offset_mv = (vout - v(mid)[0])*1e3
  if abs(offset_mv) > 50
    echo "ERROR: idle $mode: out is $&offset_mv mV from mid-supply"
    quit 1
  end

  let sourced = iload*(iload gt 0)
  let idd_ma = (-idd_core - idd_output - sourced)*1e3
  let iload_ua = iload*1e6
  set idd_$mode = "$&idd_ma"
  set iload_$mode = "$&iload_ua"
  set offset_$mode = "$&offset_mv"
end

echo "idd_fast_ma = $idd_fast"
echo "idd_slow_ma = $idd_slow"
echo "iload_fast_ua = $iload_fast"
echo "iload_slow_ua = $iload_slow"
echo "offset_fast_mv = $offset_fast"
echo "offset_slow_mv = $offset_slow"
quit 0
.endc
.end
