hebrailamp offset, bandwidth and tail over input common mode, fast mode
.include ../ip/hebrailamp.sp

* SUPPLIES
vsupply vdd 0 {vdd}
vsupplyout vddo 0 {vdd}
vground vss 0 0
vgroundout vsso 0 0
vmid mid 0 {vdd/2}

* INPUT AND PINS
vcm cm 0 {vdd/2}
rsource cm inp 50
vhigh high 0 {vdd}
rfast high fast 1k
rtrim4 high trim4 1k
rtrim3 trim3 0 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k

* LOOP BREAK
* Voltage injection in series, at inn's gate, whose impedance is far above that of out. Don't break
* the loop with an inductor: ngspice's transient operating point sees it open and settles with out
* at the rail.
vinject inn out dc 0 ac 1

xdut vdd vss vddo vsso inp inn out fast trim4 trim3 trim2 trim1 trim0 hebrailamp

* BIAS CORE GUESS
* The beta-multiplier's zero-current state stalls Newton at some corners, so the op starts from
* a guess near the running core. The start-up branch still decides the state.
.nodeset v(xdut.xbias.ncore)=0.9 v(xdut.xbias.pcore)={vdd-1.1}

* LOAD
rload out mid 2k
cload out 0 20p

.control
set itail = @n.xdut.xin.xmtail.nsg13_hv_pmos[ids]
save v(vdd) v(inp) v(out) v(inn) v(xdut.xin.ptail) $itail

* RESULTS
* Results live in the constant plot, because each analysis makes a new current plot.
set curplot = const
let measured = 0
let supply = 0
let offset_span = 0
let sweep_vsd_min = 0
let sweep_current_min = 0
let points = 11
let ugb_values = vector(points)
let vsd_values = vector(points)
let current_values = vector(points)
let point = 0
let cm_value = 0
let cm_error = 0
let follower_error = 1
let output_current = 0
let op_error = 1
let needed = points + 1

op
let supply = v(vdd)

* OFFSET SWEEP
let cm_top = supply - 0.2
dc vcm 0.2 $&cm_top 0.01
let offset = v(out) - v(inp)
let tail_vsd = v(vdd) - v(xdut.xin.ptail)
let tail_current = abs($itail)
if length(offset) > 100
  let offset_span = vecmax(offset) - vecmin(offset)
  let sweep_vsd_min = vecmin(tail_vsd)
  let sweep_current_min = vecmin(tail_current)
  let measured = measured + 1
else
  echo "error: the common-mode sweep stopped short"
end

* LOOP GAIN AND TAIL AT EACH COMMON MODE
while point < points
  let cm_value = 0.2 + point * (supply - 0.4) / (points - 1)
  set cm_string = "$&cm_value"
  alter vcm dc = $cm_string
  op
  let cm_error = abs(v(inp) - cm_value)
  let follower_error = abs(v(out) - v(inp))
  let output_current = abs(@n.xdut.xab.xmop.nsg13_hv_pmos[ids])
  let vsd_values[point] = v(vdd) - v(xdut.xin.ptail)
  let current_values[point] = abs($itail)
  ac dec 20 10 1g
* The AC analysis solves its own operating point, which must be the one checked above.
  let op_error = abs(abs(@n.xdut.xab.xmop.nsg13_hv_pmos[ids]) / output_current - 1)
  let loop_gain = -v(out) / v(inn)
  let loop_db = db(loop_gain)
  let unity_hz = -1
  meas ac unity_hz when loop_db=0 fall=last
  if cm_error > 1e-4
    echo "error: the input did not reach common mode $cm_string V"
  else
    if follower_error > 0.1
      echo "error: the output does not follow the input at common mode $cm_string V"
    else
      if op_error > 1e-3
        echo "error: the AC analysis found another operating point at common mode $cm_string V"
      else
        if unity_hz > 0
          let ugb_values[point] = unity_hz / 1e6
          let ugb_point = ugb_values[point]
          let vsd_point = vsd_values[point]
          let current_point = current_values[point] * 1e6
          echo "cm_v_$&point = $cm_string"
          echo "ugb_mhz_$&point = $&ugb_point"
          echo "tail_vsd_v_$&point = $&vsd_point"
          echo "tail_current_ua_$&point = $&current_point"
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
if measured = needed
  set complete
end
if $?complete
  let offset_span_mv = offset_span * 1000
  let ugb_spread_pct = (vecmax(ugb_values) - vecmin(ugb_values)) / vecmin(ugb_values) * 100
  let ugb_min_mhz = vecmin(ugb_values)
  let ugb_max_mhz = vecmax(ugb_values)
  let tail_current_min_ua = sweep_current_min * 1e6
  echo "offset_span_mv = $&offset_span_mv"
  echo "ugb_min_mhz = $&ugb_min_mhz"
  echo "ugb_max_mhz = $&ugb_max_mhz"
  echo "ugb_spread_pct = $&ugb_spread_pct"
  echo "tail_vsd_min_v = $&sweep_vsd_min"
  echo "tail_current_min_ua = $&tail_current_min_ua"
else
  echo "error: only $&measured of $&needed measurements were made, the run is void"
  quit 1
end
.endc
.end
