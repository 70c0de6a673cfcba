* MODE AND INPUT
Vfast fast_drive 0 {fast_level}
vcm cm 0 {vdd/2}
rsource cm inp 50

* LOOP BREAK
* Double injection (double_injection.inc). Near the crossing the impedance into inn, both pairs'
* gates and the calibration switch, is not far above that at out, so a series voltage alone reads
* the phase margin a few degrees high in the handover. Don't break the loop with an
* inductor: ngspice's transient operating point sees it open and settles with out at the rail.
vinject break out dc 0 ac 1
iinject 0 break dc 0 ac 0
vprobe break inn dc 0

xdut vdd vss vddo vsso vdd_core inp inn out fast enable trim4 trim3 trim2 trim1 trim0 cal integrate strobe bias_ok decision hebrailamp
.include fixture.inc

.control
set ipmos = @n.xdut.xin.xmtail.nsg13_hv_pmos[ids]
set iswitch = @n.xdut.xin.xmsw.nsg13_hv_pmos[ids]
save v(vdd) v(inp) v(out) v(inn) vinject#branch vprobe#branch $ipmos $iswitch

* RESULTS
* Results live in the constant plot, because each analysis makes a new current plot.
set curplot = const
let measured = 0
let supply = 0
let handover = 0
let cm_values = vector(8)
let ugb_worst = 1e30
let pm_worst = 1e30
let point = 0
let cm_value = 0
let cm_error = 0
let follower_error = 1
let pair_current = 0
let op_error = 1

* TRANSIENT OP
* At some crossings of supply and temperature the default transient op (100 ns steps over 10 us)
* stops on a too small step, as in the cm bench; steps of 10 ns over 50 us finish. The checks below
* still test every state that the op reaches.
optran 1 1 1 10n 50u 0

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
* The pairs' gm peaks inside the handover, often 50 mV above the level where the switch takes half
* the tail, so five levels 50 mV apart cover it.
let cm_values[0] = 0.3
let cm_values[1] = handover - 0.1
let cm_values[2] = handover - 0.05
let cm_values[3] = handover
let cm_values[4] = handover + 0.05
let cm_values[5] = handover + 0.1
let cm_values[6] = supply / 2
let cm_values[7] = supply - 0.3
foreach label low handover_m100 handover_m50 handover handover_p50 handover_p100 mid high
  let cm_value = cm_values[point]
  set cm_string = "$&cm_value"
  alter vcm dc = $cm_string
  op
  let cm_error = abs(v(inp) - cm_value)
  let follower_error = abs(v(out) - v(inp))
  let pair_current = abs(@n.xdut.xin.xmp1.nsg13_hv_pmos[ids]) + abs(@n.xdut.xin.xmn1.nsg13_hv_nmos[ids])
  set loop_sweep = "dec 20 10k 1g"
  set op_probe = "abs(@n.xdut.xin.xmp1.nsg13_hv_pmos[ids]) + abs(@n.xdut.xin.xmn1.nsg13_hv_nmos[ids])"
  .include double_injection.inc
* Both AC analyses must have solved the operating point checked above. The left half of the input
* stage carries half the tail only while the loop is closed.
  let op_error = abs(probe_voltage_run / pair_current - 1) + abs(probe_current_run / pair_current - 1)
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
if measured = 9
  set complete
end
if $?complete
  echo "handover_v = $&handover"
  echo "ugb_mhz = $&ugb_worst"
  echo "pm_deg = $&pm_worst"
else
  echo "error: only $&measured of 9 measurements were made, the run is void"
  quit 1
end
.endc
