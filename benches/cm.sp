hebrailamp offset, bandwidth and tail over input common mode, fast mode then slow mode
.include ../ip/hebrailamp.sp

* MODE AND INPUT
Vfast fast_drive 0 {vdd}
vcm cm 0 {vdd/2}
rsource cm inp 50

* LOOP BREAK
* Double injection (double_injection.inc), as in the loop benches. Don't break the loop with an
* inductor: ngspice's transient operating point sees it open and settles with out at the rail.
vinject break out dc 0 ac 1
iinject 0 break dc 0 ac 0
vprobe break inn dc 0

xdut vdd vss vddo vsso vdd_core inp inn out fast enable trim4 trim3 trim2 trim1 trim0 cal integrate strobe bias_ok decision hebrailamp
.include fixture.inc

.control
set itail = @n.xdut.xin.xmtail.nsg13_hv_pmos[ids]
set iswitch = @n.xdut.xin.xmsw.nsg13_hv_pmos[ids]
set ipair1 = @n.xdut.xin.xmp1.nsg13_hv_pmos[ids]
set ipair2 = @n.xdut.xin.xmp2.nsg13_hv_pmos[ids]
set inpair1 = @n.xdut.xin.xmn1.nsg13_hv_nmos[ids]
set inpair2 = @n.xdut.xin.xmn2.nsg13_hv_nmos[ids]
save v(vdd) v(fast) v(inp) v(out) v(inn) vinject#branch vprobe#branch v(xdut.xin.ptail) v(xdut.xin.rsw) v(xdut.xin.vsw) $itail $iswitch $ipair1 $ipair2 $inpair1 $inpair2

* RESULTS
* Results live in the constant plot, because each analysis makes a new current plot. Index 0 of
* each mode vector is fast mode, index 1 slow mode.
set curplot = const
let measured = 0
let supply = 0
let cm_top = 0
let base_points = 11
let points = 18
let modes = 2
let offset_span = vector(modes)
let ugb_spread = vector(modes)
let ugb_min = vector(modes)
let ugb_max = vector(modes)
let pm_min = vector(modes)
let pm_min_cm = vector(modes)
let ugb_min_cm = vector(modes)
let vsd_min = vector(modes)
let current_min = vector(modes)
let share_min = vector(modes)
let handover = vector(modes)
let replica_drop = vector(modes)
let mid_current = vector(modes)
let ugb_values = vector(points)
let pm_values = vector(points)
let cm_levels = vector(points)
let gm_values = vector(points)
let gm_spread = vector(modes)
let rest_spread = vector(modes)
let gm_point = 0
let vsd_values = vector(points)
let current_values = vector(points)
let mode = 0
let point = 0
let cm_value = 0
let cm_error = 0
let follower_error = 1
let mode_error = 1
let pair_current = 0
let op_error = 1
let ac_points = 0
let needed = modes * (points + 1) + 1

* TRANSIENT OP
* In slow mode at a high common mode the op at the fast corner often fails Newton, gmin and source
* stepping, and the default transient op (100 ns steps over 10 us) then stops on a too small step.
* Steps of 10 ns over 50 us finish. The checks below still test every state that the op reaches.
optran 1 1 1 10n 50u 0

op
let supply = v(vdd)

while mode < modes
  if mode = 0
    set mode_name = fast
    alter vfast dc = $&supply
  else
    set mode_name = slow
    alter vfast dc = 0
  end

* OFFSET, TAIL AND HANDOVER SWEEP
  let cm_top = supply - 0.2
  dc vcm 0.2 $&cm_top 0.01
  let offset = v(out) - v(inp)
  let tail_vsd = v(vdd) - v(xdut.xin.ptail)
  let tail_current = abs($itail)
  let pair_share = (abs($ipair1) + abs($ipair2) + abs($inpair1) + abs($inpair2)) / tail_current
  let switch_share = abs($iswitch) / tail_current
  let handover_found = -1
  meas dc handover_found when switch_share=0.5
  if mode = 0
    let mode_error = abs(vecmin(v(fast)) / supply - 1)
  else
    let mode_error = abs(vecmax(v(fast)) / supply)
  end
  if length(offset) > 100 & handover_found > 0 & mode_error < 1e-3
    let offset_span[mode] = vecmax(offset) - vecmin(offset)
    let vsd_min[mode] = vecmin(tail_vsd)
    let current_min[mode] = vecmin(tail_current)
    let share_min[mode] = vecmin(pair_share)
    let handover[mode] = handover_found
    let replica_drop[mode] = mean(v(xdut.xin.rsw) - v(xdut.xin.vsw))
    let measured = measured + 1
  else
    echo "error: the $mode_name mode sweep stopped short, found no handover or missed its mode"
  end

* COMMON-MODE LEVELS
* The least phase margin lies in the narrow handover, so seven levels follow the handover that this
* mode's sweep found, besides the eleven even ones.
  let point = 0
  while point < base_points
    let cm_levels[point] = 0.2 + point * (supply - 0.4) / (base_points - 1)
    let point = point + 1
  end
  while point < points
    let cm_levels[point] = handover[mode] + (point - base_points - 3) * 0.05
    if cm_levels[point] < 0.2
      let cm_levels[point] = 0.2
    end
    if cm_levels[point] > cm_top
      let cm_levels[point] = cm_top
    end
    let point = point + 1
  end

* LOOP GAIN AND TAIL AT EACH COMMON MODE
  let point = 0
  while point < points
    let cm_value = cm_levels[point]
    set cm_string = "$&cm_value"
    alter vcm dc = $cm_string
* A failed op leaves these at the values of the last point, so they start out failing.
    let cm_error = 1
    let follower_error = 1
    let pair_current = 0
    let op_error = 1
    let gm_point = 0
    op
* The pair's transconductance is that of one device of each pair.
    let gm_point = @n.xdut.xin.xmp1.nsg13_hv_pmos[gm] + @n.xdut.xin.xmn1.nsg13_hv_nmos[gm]
    let cm_error = abs(v(inp) - cm_value)
    let follower_error = abs(v(out) - v(inp))
    let pair_current = abs(@n.xdut.xin.xmp1.nsg13_hv_pmos[ids]) + abs(@n.xdut.xin.xmn1.nsg13_hv_nmos[ids])
    let vsd_values[point] = v(vdd) - v(xdut.xin.ptail)
    let current_values[point] = abs($itail)
* The AC analyses solve their own operating point, which must be the one checked above. A failed
* AC analysis leaves the op plot current, where frequency is missing.
    let ac_points = 0
    set loop_sweep = "dec 20 10k 1g"
    set op_probe = "abs(@n.xdut.xin.xmp1.nsg13_hv_pmos[ids]) + abs(@n.xdut.xin.xmn1.nsg13_hv_nmos[ids])"
    .include double_injection.inc
    let ac_points = length(frequency)
    let op_error = abs(probe_voltage_run / pair_current - 1) + abs(probe_current_run / pair_current - 1)
    if ac_points = 0
      let op_error = 1
    end
    let loop_db = db(loop_gain)
    let loop_phase = 180 * cph(loop_gain) / pi
    let unity_hz = -1
    let unity_phase = -1e6
    meas ac unity_hz when loop_db=0 fall=last
    meas ac unity_phase find loop_phase at=unity_hz
    if cm_error > 1e-4
      echo "error: the input did not reach common mode $cm_string V in $mode_name mode"
    else
      if follower_error > 0.1
        echo "error: the output does not follow the input at common mode $cm_string V in $mode_name mode"
      else
        if op_error > 1e-3
          echo "error: the AC analysis found another operating point at common mode $cm_string V in $mode_name mode"
        else
          if unity_hz > 0 & unity_phase > -1e5
            let ugb_values[point] = unity_hz / 1e6
            let pm_values[point] = 180 + unity_phase
            let pm_point = pm_values[point]
            let gm_values[point] = gm_point * 1e6
            let ugb_per_gm = ugb_values[point] / gm_values[point] * 1000
            let gm_value = gm_values[point]
            let ugb_point = ugb_values[point]
            let vsd_point = vsd_values[point]
            let current_point = current_values[point] * 1e6
            echo "cm_v_{$mode_name}_$&point = $cm_string"
            echo "ugb_mhz_{$mode_name}_$&point = $&ugb_point"
            echo "pm_deg_{$mode_name}_$&point = $&pm_point"
            echo "gm_in_us_{$mode_name}_$&point = $&gm_value"
            echo "ugb_per_gm_{$mode_name}_$&point = $&ugb_per_gm"
            echo "tail_vsd_v_{$mode_name}_$&point = $&vsd_point"
            echo "tail_current_ua_{$mode_name}_$&point = $&current_point"
            let measured = measured + 1
          else
            echo "error: no unity-gain crossing at common mode $cm_string V in $mode_name mode"
          end
        end
      end
    end
    let point = point + 1
  end
  let mid_current[mode] = current_values[5]
  let ugb_min[mode] = vecmin(ugb_values)
  let ugb_max[mode] = vecmax(ugb_values)
  let ugb_spread[mode] = (ugb_max[mode] - ugb_min[mode]) / ugb_min[mode] * 100
  let pm_min[mode] = vecmin(pm_values)
  let point = 0
  while point < points
    if ugb_values[point] = ugb_min[mode]
      let ugb_min_cm[mode] = cm_levels[point]
    end
    if pm_values[point] = pm_min[mode]
      let pm_min_cm[mode] = cm_levels[point]
    end
    let point = point + 1
  end

* UGB SPLIT
* The UGB is the input stage's gm times a factor set by the Miller capacitors and the poles beyond
* them. The spread of each over the common mode is given in the same terms as ugb_spread_pct.
  let gm_spread[mode] = (vecmax(gm_values) - vecmin(gm_values)) / vecmin(gm_values) * 100
  let ugb_factor = ugb_values / gm_values
  let rest_spread[mode] = (vecmax(ugb_factor) - vecmin(ugb_factor)) / vecmin(ugb_factor) * 100
  let mode = mode + 1
end

* MODE CHECK
* Slow mode divides every current by four, so a tail ratio far from four means the pin did not act.
let tail_ratio = mid_current[0] / mid_current[1]
if tail_ratio > 3 & tail_ratio < 5
  let measured = measured + 1
else
  echo "error: the tail current of fast mode is $&tail_ratio times that of slow mode"
end

* FIGURES
if measured = needed
  set complete
end
if $?complete
  let offset_span_mv = offset_span[0] * 1000
  let ugb_spread_pct = ugb_spread[0]
  let ugb_min_mhz = ugb_min[0]
  let ugb_max_mhz = ugb_max[0]
  let pm_min_deg = pm_min[0]
  let ugb_min_v = ugb_min_cm[0]
  let pm_min_v = pm_min_cm[0]
  echo "offset_span_mv = $&offset_span_mv"
  echo "ugb_min_mhz = $&ugb_min_mhz"
  echo "ugb_min_cm_v = $&ugb_min_v"
  echo "pm_min_deg = $&pm_min_deg"
  echo "pm_min_cm_v = $&pm_min_v"
  echo "ugb_max_mhz = $&ugb_max_mhz"
  echo "ugb_spread_pct = $&ugb_spread_pct"
  let gm_spread_pct = gm_spread[0]
  let pole_spread_pct = rest_spread[0]
  echo "ugb_spread_gm_pct = $&gm_spread_pct"
  echo "ugb_spread_pole_pct = $&pole_spread_pct"
  echo "tail_ratio = $&tail_ratio"
  let mode = 0
  while mode < modes
    if mode = 0
      set mode_name = fast
    else
      set mode_name = slow
    end
    let vsd_min_v = vsd_min[mode]
    let current_min_ua = current_min[mode] * 1e6
    let share_min_value = share_min[mode]
    let handover_v = handover[mode]
    let drop_v = replica_drop[mode]
    echo "tail_vsd_min_v_$mode_name = $&vsd_min_v"
    echo "tail_current_min_ua_$mode_name = $&current_min_ua"
    echo "pair_share_min_$mode_name = $&share_min_value"
    echo "handover_v_$mode_name = $&handover_v"
    echo "replica_drop_v_$mode_name = $&drop_v"
    let mode = mode + 1
  end
  let offset_span_mv_slow = offset_span[1] * 1000
  let ugb_min_mhz_slow = ugb_min[1]
  let ugb_spread_pct_slow = ugb_spread[1]
  let pm_min_deg_slow = pm_min[1]
  let ugb_min_v_slow = ugb_min_cm[1]
  let pm_min_v_slow = pm_min_cm[1]
  echo "offset_span_mv_slow = $&offset_span_mv_slow"
  echo "ugb_min_mhz_slow = $&ugb_min_mhz_slow"
  echo "ugb_min_cm_v_slow = $&ugb_min_v_slow"
  echo "pm_min_deg_slow = $&pm_min_deg_slow"
  echo "pm_min_cm_v_slow = $&pm_min_v_slow"
  echo "ugb_spread_pct_slow = $&ugb_spread_pct_slow"
  let gm_spread_pct_slow = gm_spread[1]
  let pole_spread_pct_slow = rest_spread[1]
  echo "ugb_spread_gm_pct_slow = $&gm_spread_pct_slow"
  echo "ugb_spread_pole_pct_slow = $&pole_spread_pct_slow"
else
  echo "error: only $&measured of $&needed measurements were made, the run is void"
  quit 1
end
.endc
.end
