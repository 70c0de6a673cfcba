* MODE AND INPUT
Vfast fast_drive 0 {fast_level}
vcm cm 0 {vdd/2}
rsource cm inp 50

* LOOP BREAK
* Voltage injection in series, at inn's gate, whose impedance is far above that of out. Don't break
* the loop with an inductor: ngspice's transient operating point sees it open and settles with out
* at the rail.
vinject inn out dc 0 ac 1

xdut vdd vss vddo vsso vdd_core inp inn out fast enable trim4 trim3 trim2 trim1 trim0 cal integrate strobe bias_ok decision hebrailamp
.include fixture.inc

.control
set ipmos = @n.xdut.xin.xmtail.nsg13_hv_pmos[ids]
set iswitch = @n.xdut.xin.xmsw.nsg13_hv_pmos[ids]
save v(vdd) v(inp) v(out) v(inn) $ipmos $iswitch

* RESULTS
* Results live in the constant plot, because each analysis makes a new current plot.
set curplot = const
let measured = 0
let supply = 0
let handover = 0
let cm_values = vector(4)
let ugb_worst = 1e30
let pm_worst = 1e30
let point = 0
let cm_value = 0
let cm_error = 0
let follower_error = 1
let pair_current = 0
let op_error = 1

op
let supply = v(vdd)

* HANDOVER
let cm_top = supply - 0.2
dc vcm 0.2 $&cm_top 0.01
let share = abs($iswitch) / abs($ipmos)
let handover_found = -1
meas dc handover_found when share=0.5
if handover_found > 0
  let handover = handover_found
  let measured = measured + 1
else
  echo "error: the current switch never carries half the tail current"
end

* LOOP GAIN AT EACH COMMON MODE
let cm_values[0] = 0.3
let cm_values[1] = handover
let cm_values[2] = supply / 2
let cm_values[3] = supply - 0.3
foreach label low handover mid high
  let cm_value = cm_values[point]
  set cm_string = "$&cm_value"
  alter vcm dc = $cm_string
  op
  let cm_error = abs(v(inp) - cm_value)
  let follower_error = abs(v(out) - v(inp))
  let pair_current = abs(@n.xdut.xin.xmp1.nsg13_hv_pmos[ids]) + abs(@n.xdut.xin.xmn1.nsg13_hv_nmos[ids])
  ac dec 20 10 1g
* The AC analysis solves its own operating point, which must be the one checked above. The left
* half of the input stage carries half the tail only while the loop is closed.
  let op_error = abs((abs(@n.xdut.xin.xmp1.nsg13_hv_pmos[ids]) + abs(@n.xdut.xin.xmn1.nsg13_hv_nmos[ids])) / pair_current - 1)
  let loop_gain = -v(out) / v(inn)
  let loop_db = db(loop_gain)
  let loop_phase = 180 * cph(loop_gain) / pi
  let unity_hz = -1
  let unity_phase = -1e6
  meas ac unity_hz when loop_db=0 fall=last
  meas ac unity_phase find loop_phase at=unity_hz
  if cm_error > 1e-4
    echo "error: the input did not reach common mode $cm_string V"
  else
    if follower_error > 0.1
      echo "error: the output does not follow the input at common mode $cm_string V"
    else
      if op_error > 1e-3
        echo "error: the AC analysis found another operating point at common mode $cm_string V"
      else
        if unity_hz > 0 & unity_phase > -1e5
          let ugb_point = unity_hz / 1e6
          let pm_point = 180 + unity_phase
          echo "cm_v_$label = $cm_string"
          echo "ugb_mhz_$label = $&ugb_point"
          echo "pm_deg_$label = $&pm_point"
          if ugb_point < ugb_worst
            let ugb_worst = ugb_point
          end
          if pm_point < pm_worst
            let pm_worst = pm_point
          end
          let measured = measured + 1
        else
          echo "error: no unity-gain crossing at common mode $cm_string V"
        end
      end
    end
  end
  let point = point + 1
end

* FIGURES
if measured = 5
  set complete
end
if $?complete
  echo "handover_v = $&handover"
  echo "ugb_mhz = $&ugb_worst"
  echo "pm_deg = $&pm_worst"
else
  echo "error: only $&measured of 5 measurements were made, the run is void"
  quit 1
end
.endc
