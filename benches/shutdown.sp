hebrailamp shutdown current, output leakage and wake-up
.include ../ip/hebrailamp.sp

.param fast_level=1
.param t_off=2u hold=1m settle=20u
.param t_low={t_off + hold + 5u}
.param t_high={t_low + 25u}
.param t_back={t_high + 25u}
.param t_on={t_back + 10u}
.param t_stop={t_on + 60u}
.csparam t_off={t_off} hold={hold} settle={settle} t_high={t_high} t_back={t_back} t_on={t_on} t_stop={t_stop}
.csparam supply_level={vdd} core_level={vdd_core}

* SUPPLIES
* The load returns to mid-supply, except while the amplifier is off: the return then steps to
* 0.2 V and to VDD - 0.2 V, so the load forces out there and its own current is the amplifier's.
Vdd vdd 0 {vdd}
Vss vss 0 0
Vddo vddo 0 {vdd}
Vsso vsso 0 0
Vcore vdd_core 0 {vdd_core}
Vmid mid 0 PWL(0 {vdd/2} {t_low} {vdd/2} {t_low + 1u} 0.2 {t_high} 0.2 {t_high + 1u} {vdd - 0.2}
+ {t_back} {vdd - 0.2} {t_back + 1u} {vdd/2})

* INPUT
Vin in_drive 0 {vdd/2}
Rin in_drive inp 50

* PINS
* enable falls at t_off and rises at t_on, 10 ns edges. The rest is as the shared pins, and no
* pin source hangs on VDD, so the supply sources carry the amplifier alone.
Venable enable_drive 0 PWL(0 {vdd} {t_off} {vdd} {t_off + 10n} 0 {t_on} 0 {t_on + 10n} {vdd})
Renable enable_drive enable 1k
Vfast fast_drive 0 {fast_level*vdd}
Rfast fast_drive fast 1k
Vhigh high_drive 0 {vdd}
Vlow low_drive 0 0
Rtrim4 high_drive trim4 1k
Rtrim3 low_drive trim3 1k
Rtrim2 low_drive trim2 1k
Rtrim1 low_drive trim1 1k
Rtrim0 low_drive trim0 1k
Rcal low_drive cal 1k
Rintegrate low_drive integrate 1k
Rstrobe low_drive strobe 1k
Cbias_ok bias_ok 0 5f
Cdecision decision 0 5f

* LOAD
Vload out load 0
Rload load mid 2k
Cload load 0 20p

* AMPLIFIER
xdut vdd vss vddo vsso vdd_core inp out out fast enable trim4 trim3 trim2 trim1 trim0 cal integrate strobe bias_ok decision hebrailamp

* TIMESTEP
* On waking at the fast corner the input node stalled with the default truncation-error factor;
* a tighter one (trtol = 1) lets it through, as in the start-up bench.
.option trtol=1

* BIAS CORE GUESS
.nodeset v(xdut.xbias.ncore)=0.9 v(xdut.xbias.pcore)={vdd-1.1}

.control
set num_threads=1

foreach mode fast slow
  strcmp is_slow "$mode" "slow"
  if $is_slow = 0
    alterparam fast_level=0
  else
    alterparam fast_level=1
  end
  reset
  save out bias_ok i(vdd) i(vddo) i(vsso) i(vload)

  * The step grows through the hold; the edges are breakpoints of the sources.
  tran 10n $&t_stop 0 200n

  let end_time = time[length(time) - 1]
  if end_time < t_stop - 1e-9
    echo "ERROR: shutdown $mode: the transient stopped at $&end_time s"
    quit 1
  end

  * SUPPLY CURRENT IN SHUTDOWN
  let supply = -(i(vdd) + i(vddo))
  let read_early = t_off + settle
  let read_late = t_off + hold
  let idd_early = 1e30
  let idd_late = 1e30
  meas tran idd_early find supply at=$&read_early
  meas tran idd_late find supply at=$&read_late
  if idd_early > 1e29 or idd_late > 1e29
    echo "ERROR: shutdown $mode: the supply current was not read"
    quit 1
  end
  let bias_ok_off = 1
  meas tran bias_ok_off find v(bias_ok) at=$&read_early
  if bias_ok_off > core_level / 2
    echo "ERROR: shutdown $mode: bias_ok is $&bias_ok_off V in shutdown"
    quit 1
  end

  * OUTPUT-RAIL CURRENT AFTER THE EDGE
  * The pair and the gate switches sit in the drawn core, whose extraction renumbers its devices,
  * so the bench reads what flows in vddo and vsso instead. Once MOP and MON are off, a current
  * through the pair or a gate switch can only close through these rails.
  let rails = max(abs(i(vddo)), abs(i(vsso)))
  let read_1us = t_off + 1u
  let rail_1us = 1e30
  let rail_early = 1e30
  let rail_max = 1e30
  meas tran rail_1us find rails at=$&read_1us
  meas tran rail_early find rails at=$&read_early
  meas tran rail_max max rails from=$&read_1us to=$&read_late
  if rail_1us > 1e29 or rail_early > 1e29 or rail_max > 1e29
    echo "ERROR: shutdown $mode: the output-rail current was not read"
    quit 1
  end

  * OUTPUT LEAKAGE
  * Read over the last 5 us of each forced level; positive flows out of the amplifier.
  let leak_low = 1e30
  let leak_high = 1e30
  let low_from = t_high - 5u
  let high_from = t_back - 5u
  meas tran leak_low avg i(vload) from=$&low_from to=$&t_high
  meas tran leak_high avg i(vload) from=$&high_from to=$&t_back
  if leak_low > 1e29 or leak_high > 1e29
    echo "ERROR: shutdown $mode: the leakage was not read"
    quit 1
  end
  let out_low = 1e30
  let out_high = 1e30
  meas tran out_low find v(out) at=$&t_high
  meas tran out_high find v(out) at=$&t_back
  if abs(out_low - 0.2) > 1m or abs(out_high - supply_level + 0.2) > 1m
    echo "ERROR: shutdown $mode: out was forced to $&out_low V and $&out_high V"
    quit 1
  end

  * WAKE-UP
  * The final value is the mean over the run's last 2 us. The wake-up ends at the sample after
  * the last one outside the 1 mV band; a run that ends outside it gets the whole 60 us.
  let final_from = t_stop - 2u
  let final = 1e30
  meas tran final avg v(out) from=$&final_from to=$&t_stop
  if final > 1e29
    echo "ERROR: shutdown $mode: no final value of out"
    quit 1
  end
  let woken = time ge t_on
  let error = abs(v(out) - final)
  let excursion = vecmax(error * woken)
  let outside = (error gt 1m) * woken
  let last_outside = vecmax(time * outside)
  if last_outside ge final_from
    let wake = t_stop - t_on
    echo "note: shutdown $mode: out is outside the 1 mV band at the end of the run"
  else
    let wake = max(vecmin(time + 1 * (time le last_outside)) - t_on, 0)
  end
  * The re-check ends at the first sample with bias_ok high for good.
  let bias_threshold = core_level / 2
  let bias_ok_high = v(bias_ok) gt bias_threshold
  let last_low = vecmax(time * (1 - bias_ok_high))
  let recheck = vecmin(time + 1 * (time le last_low)) - t_on

  * bias_ok must be high before the edge, and rise once after it.
  let bias_ok_on = -1
  meas tran bias_ok_on find v(bias_ok) at=$&t_off
  let after_off = time gt read_early
  let last_point = length(time) - 1
  let before_last = length(time) - 2
  let bias_ok_change = (bias_ok_high[1,$&last_point] - bias_ok_high[0,$&before_last]) gt 0.5
  let bias_ok_rises = mean(bias_ok_change * after_off[1,$&last_point]) * length(bias_ok_change)
  if bias_ok_on < bias_threshold or abs(bias_ok_rises - 1) > 0.5
    echo "ERROR: shutdown $mode: bias_ok was $&bias_ok_on V before the edge and rose $&bias_ok_rises times after it"
    quit 1
  end

  let wake_us = 1e6 * max(wake, recheck)
  let out_settle_us = 1e6 * wake
  let bias_ok_us = 1e6 * recheck
  let idd_20us_na = 1e9 * idd_early
  let idd_1ms_na = 1e9 * idd_late
  let leak_low_na = 1e9 * leak_low
  let leak_high_na = 1e9 * leak_high
  let rail_1us_ua = 1e6 * rail_1us
  let rail_20us_ua = 1e6 * rail_early
  let rail_max_ua = 1e6 * rail_max
  let excursion_mv = 1e3 * excursion
  echo "wake_{$mode}_us = $&wake_us"
  echo "out_settle_{$mode}_us = $&out_settle_us"
  echo "bias_ok_{$mode}_us = $&bias_ok_us"
  echo "excursion_{$mode}_mv = $&excursion_mv"
  echo "idd_20us_{$mode}_na = $&idd_20us_na"
  echo "idd_1ms_{$mode}_na = $&idd_1ms_na"
  echo "leak_low_{$mode}_na = $&leak_low_na"
  echo "leak_high_{$mode}_na = $&leak_high_na"
  echo "rail_1us_{$mode}_ua = $&rail_1us_ua"
  echo "rail_20us_{$mode}_ua = $&rail_20us_ua"
  echo "rail_max_{$mode}_ua = $&rail_max_ua"
  set idd_{$mode} = "$&idd_20us_na"
  set idd_late_{$mode} = "$&idd_1ms_na"
  set leak_{$mode} = "$&leak_low_na"
  set leak_high_{$mode} = "$&leak_high_na"
  set excursion_{$mode} = "$&excursion_mv"
  set rail_{$mode} = "$&rail_max_ua"
end

* WORSE OF BOTH MODES
let idd_off_na = max(max($idd_fast, $idd_late_fast), max($idd_slow, $idd_late_slow))
let leak_na = max(max(abs($leak_fast), abs($leak_high_fast)), max(abs($leak_slow), abs($leak_high_slow)))
let excursion_mv = max($excursion_fast, $excursion_slow)
let rail_max_ua = max($rail_fast, $rail_slow)
echo "idd_off_na = $&idd_off_na"
echo "leak_na = $&leak_na"
echo "excursion_mv = $&excursion_mv"
echo "rail_max_ua = $&rail_max_ua"
quit 0
.endc
.end
