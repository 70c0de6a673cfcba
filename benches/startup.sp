hebrailamp start-up from supply ramps and from held bias lines
.include ../ip/hebrailamp.sp

.param ramp_time=10u start_level=0 held=0 fast_level=1

* SUPPLIES
* Mid-supply and the pin levels follow the ramping supply, as they do on a chip.
Vdd vdd 0 PWL(0 {start_level*vdd} {ramp_time} {vdd})
Vss vss 0 0
Vddo vddo 0 PWL(0 {start_level*vdd} {ramp_time} {vdd})
Vsso vsso 0 0
Emid mid 0 vdd 0 0.5

* PIN LEVELS
Efast fast_drive 0 vdd 0 {fast_level}
Ehigh high_drive 0 vdd 0 1
Vlow low_drive 0 0

* INPUT
* Held far from mid-supply, where a dead buffer leaves out through the load.
Vin in_drive 0 0.5
Rin in_drive inp 50

* AMPLIFIER
xdut vdd vss vddo vsso vdd_core inp out out fast enable trim4 trim3 trim2 trim1 trim0 cal integrate strobe bias_ok decision hebrailamp
.include pins.inc

* SHUNT
* With every current source off many nodes float, so the held operating point fails and ngspice
* drops the holds without an error. A 1 TOhm shunt on each node keeps it solvable.
.option rshunt=1e12

* TIMESTEP
* With the core dead, the 1 ms ramp at the fast corner stalls near 3.48 V with the default
* truncation-error factor; a tighter one (trtol = 1) lets it through. On the 10 us ramp at the
* fast corner the default 10 ns largest step stalls at 6.1 us, where the supply detector flips,
* so that ramp runs with at most 5 ns.
.option trtol=1

* HELD BIAS LINES
* Without uic the operating point is solved with these nodes held, and they are let go at 0.
.if (held == 1)
.ic v(xdut.bp)={vdd} v(xdut.bn)=0 v(xdut.xbias.pcore)={vdd} v(xdut.xbias.ncore)=0
.endif

.control
set num_threads=1

* CASES
* Each case runs 40 us past the time VDD reaches its final value. The figure is the time from
* then until out enters the 10 mV band around the input for good; an output that is outside
* the band at the end of the run gets the whole 40 us.
foreach mode fast slow
  foreach case ramp_10us ramp_1ms held
    strcmp is_slow "$mode" "slow"
    strcmp is_ramp_10us "$case" "ramp_10us"
    strcmp is_ramp_1ms "$case" "ramp_1ms"
    if $is_slow = 0
      alterparam fast_level=0
    else
      alterparam fast_level=1
    end
    if $is_ramp_10us = 0
      alterparam ramp_time=10u
      alterparam start_level=0
      alterparam held=0
      let final_time = 10e-6
      set step = 10n
      set largest = 5n
    else
      if $is_ramp_1ms = 0
        alterparam ramp_time=1m
        alterparam start_level=0
        alterparam held=0
        let final_time = 1e-3
        set step = 100n
        set largest = 100n
      else
        alterparam ramp_time=1u
        alterparam start_level=1
        alterparam held=1
        let final_time = 0
        set step = 10n
        set largest = 10n
      end
    end
    let stop_time = final_time + 40e-6
    reset
    save inp out vdd xdut.bp xdut.bn xdut.xbias.pcore xdut.xbias.ncore
    tran $step $&stop_time 0 $largest

    let end_time = time[length(time) - 1]
    if end_time < stop_time - 1e-9
      echo "ERROR: startup $mode $case: the transient stopped at $&end_time s"
      quit 1
    end
    let supply_end = v(vdd)[length(time) - 1]
    let supply_start = v(vdd)[0]
    echo "note: startup $mode $case: VDD from $&supply_start V to $&supply_end V"

    * A failed held operating point falls back to a free one, so check the holds.
    if $is_ramp_10us ne 0 and $is_ramp_1ms ne 0
      let held_error = abs(v(xdut.bp)[0] - supply_end) + abs(v(xdut.bn)[0])
      let held_error = held_error + abs(v(xdut.xbias.pcore)[0] - supply_end) + abs(v(xdut.xbias.ncore)[0])
      if held_error > 1e-3
        echo "ERROR: startup $mode held: the bias lines were not held at the rails at 0"
        quit 1
      end
      let out_start = v(out)[0]
      echo "note: startup $mode held: out starts at $&out_start V"
    end

    let outside = abs(v(out) - v(inp)) gt 0.01
    let last_outside = vecmax(time*outside)
    if last_outside ge end_time
      let startup_us = (end_time - final_time)*1e6
      echo "note: startup $mode $case: out is outside the band at the end of the run"
    else
      let first_inside = vecmin(time + (time le last_outside))
      let startup_us = max(first_inside - final_time, 0)*1e6
    end
    set t_{$mode}_{$case} = "$&startup_us"
  end
end

let t_us = max(max(max($t_fast_ramp_10us, $t_fast_ramp_1ms), max($t_fast_held, $t_slow_ramp_10us)), max($t_slow_ramp_1ms, $t_slow_held))
echo "t_us = $&t_us"
echo "t_fast_ramp_10us_us = $t_fast_ramp_10us"
echo "t_fast_ramp_1ms_us = $t_fast_ramp_1ms"
echo "t_fast_held_us = $t_fast_held"
echo "t_slow_ramp_10us_us = $t_slow_ramp_10us"
echo "t_slow_ramp_1ms_us = $t_slow_ramp_1ms"
echo "t_slow_held_us = $t_slow_held"
quit 0
.endc
.end
