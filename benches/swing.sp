hebrailamp output swing 150 mV from either rail in both modes
.include ../ip/hebrailamp.sp

* MODE
* Fast mode until 10 us, slow mode after.
Vfast fast_drive 0 PWL(0 {vdd} 10u {vdd} 10.01u 0)

* INPUT
* High in fast mode, low in fast mode, low in slow mode, high in slow mode;
* each level is sampled at the end of its span.
Vin in_drive 0 PWL(0 {vdd-0.15} 5u {vdd-0.15} 5.1u 0.15 20u 0.15 20.1u {vdd-0.15})
Rin in_drive inp 50

* AMPLIFIER
xdut vdd vss vddo vsso vdd_core inp out out fast enable trim4 trim3 trim2 trim1 trim0 cal integrate strobe bias_ok decision hebrailamp
.include fixture.inc

.control
set num_threads=1
save inp out xdut.gp xdut.gn vddo#branch vsso#branch
tran 10n 30u

* OUTPUT DEVICE CURRENTS
* MOP draws from vddo and MON returns into vsso. Their sense copies add about 1/800 and 1/380
* of it, and the limit clamps draw nothing while they are off.
let mop_current = -i(vddo)
let mon_current = i(vsso)
let deviation = v(out) - v(inp)

* CASES
foreach case high_fast low_fast low_slow high_slow
  strcmp is_high_fast "$case" "high_fast"
  strcmp is_low_fast "$case" "low_fast"
  strcmp is_low_slow "$case" "low_slow"
  strcmp is_high_slow "$case" "high_slow"
  if $is_high_fast = 0
    let sample_time = 4.995e-6
  end
  if $is_low_fast = 0
    let sample_time = 9.995e-6
  end
  if $is_low_slow = 0
    let sample_time = 19.995e-6
  end
  if $is_high_slow = 0
    let sample_time = 29.995e-6
  end
  let error = 1e30
  let gate_p = 1e30
  let gate_n = 1e30
  let mop = 1e30
  let mon = 1e30
  meas tran error find deviation at=$&sample_time
  meas tran gate_p find v(xdut.gp) at=$&sample_time
  meas tran gate_n find v(xdut.gn) at=$&sample_time
  meas tran mop find mop_current at=$&sample_time
  meas tran mon find mon_current at=$&sample_time
  if error > 1e29 or gate_p > 1e29 or gate_n > 1e29 or mop > 1e29 or mon > 1e29
    echo "ERROR: swing $case: a measure failed"
    quit 1
  end

  * The device that turns off: MON while the output is high, MOP while it is low.
  let error_mv = abs(error)*1e3
  if $is_high_fast = 0 or $is_high_slow = 0
    let off_ua = mon*1e6
  else
    let off_ua = mop*1e6
  end
  set error_$case = "$&error_mv"
  set gp_$case = "$&gate_p"
  set gn_$case = "$&gate_n"
  set ioff_$case = "$&off_ua"
end

let err_high_mv = max($error_high_fast, $error_high_slow)
let err_low_mv = max($error_low_fast, $error_low_slow)
echo "err_high_mv = $&err_high_mv"
echo "err_low_mv = $&err_low_mv"
echo "err_high_fast_mv = $error_high_fast"
echo "gp_high_fast_v = $gp_high_fast"
echo "gn_high_fast_v = $gn_high_fast"
echo "ioff_high_fast_ua = $ioff_high_fast"
echo "err_high_slow_mv = $error_high_slow"
echo "gp_high_slow_v = $gp_high_slow"
echo "gn_high_slow_v = $gn_high_slow"
echo "ioff_high_slow_ua = $ioff_high_slow"
echo "err_low_fast_mv = $error_low_fast"
echo "gp_low_fast_v = $gp_low_fast"
echo "gn_low_fast_v = $gn_low_fast"
echo "ioff_low_fast_ua = $ioff_low_fast"
echo "err_low_slow_mv = $error_low_slow"
echo "gp_low_slow_v = $gp_low_slow"
echo "gn_low_slow_v = $gn_low_slow"
echo "ioff_low_slow_ua = $ioff_low_slow"
quit 0
.endc
.end
