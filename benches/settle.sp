hebrailamp fast-mode settling of a 1 V step
.include ../ip/hebrailamp.sp

* MODE
Vfast fast_drive 0 {vdd}

* INPUT STEP
* Rising edge at 0.5 us, falling edge at 2.5 us, 1 ns each, 2 us plateaus.
Vin in_drive 0 PWL(0 0.9 0.5u 0.9 0.501u 1.9 2.5u 1.9 2.501u 0.9)
Rin in_drive inp 50

* AMPLIFIER
xdut vdd vss vddo vsso vdd_core inp out out fast enable trim4 trim3 trim2 trim1 trim0 cal integrate strobe bias_ok decision hebrailamp
.include fixture.inc

.control
set num_threads=1
save out

* STEP
* A largest step of 0.5 ns reads within 0.4 ns of a 0.1 ns run at slow_cold, in a fifth of the time.
tran 0.1n 4.5u 0 0.5n

* SETTLING TIMES
* The final value is the output 1 ns before the plateau ends. The exit from the 1 mV band
* is interpolated between the last sample outside it and the next sample, which lies inside.
foreach edge rise fall
  strcmp fall "$edge" "fall"
  if $fall = 0
    set edge_time = 2.5e-6
    set plateau_end = 4.5e-6
    set target = 0.9
  else
    set edge_time = 0.5e-6
    set plateau_end = 2.5e-6
    set target = 1.9
  end
  let final_time = $plateau_end - 1e-9
  let final = 1e30
  meas tran final find v(out) at=$&final_time
  if final > 1e29
    echo "ERROR: settle $edge: no final value"
    quit 1
  end

  * A dead or clipped output also has a final value, so it must lie near the input.
  if abs(final - $target) > 0.05
    echo "ERROR: settle $edge: final value $&final V is not near $target V"
    quit 1
  end

  let window = (time ge $edge_time) * (time le final_time)
  let outside = abs(v(out) - final) gt 1e-3
  let last_outside = vecmax(time*outside*window)
  if last_outside < $edge_time
    echo "ERROR: settle $edge: the output never left the band"
    quit 1
  end
  let first_inside = vecmin(time + (time le last_outside))
  if first_inside ge final_time
    echo "ERROR: settle $edge: the output does not stay in the band"
    quit 1
  end

  * BAND EXIT
  let excess = abs(v(out) - final) - 1e-3
  let excess_outside = vecmax(excess*(time eq last_outside))
  let excess_inside = vecmin(excess*(time eq first_inside))
  let exit_time = last_outside + (first_inside - last_outside)*excess_outside/(excess_outside - excess_inside)
  let settle_ns = (exit_time - $edge_time)*1e9
  set t_$edge = "$&settle_ns"
end

* The figure is the worse edge. A ringing bias once left the falling edge unsettled while the
* rising one passed.
let t_worst = max($t_rise, $t_fall)
echo "t_rise_ns = $t_rise"
echo "t_fall_ns = $t_fall"
echo "t_ns = $&t_worst"
quit 0
.endc
.end
