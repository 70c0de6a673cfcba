hebrailamp quiescent current and supply current over input common mode, both modes
.include ../ip/hebrailamp.sp

* MODE AND INPUT
Vfast fast_drive 0 {vdd}
vcm cm 0 {vdd/2}
rsource cm inp 50

xdut vdd vss vddo vsso vdd_core inp out out fast enable trim4 trim3 trim2 trim1 trim0 cal integrate strobe bias_ok decision hebrailamp
.include ../benches/fixture.inc

* LOAD RETURN
* As in the idle bench: the load current at the input level is injected back, so the output pair
* carries only its quiescent current.
Greturn mid load cm mid 0.5m

.control
set num_threads=1
save vdd cm out vdd#branch vddo#branch vsso#branch vload#branch

set curplot = const
let supply = 0
let top = 0
let mode = 0
let count = 0
op
let supply = v(vdd)
let top = supply - 0.2
let mode = 0
while mode < 2
  if mode = 0
    set mode_name = fast
  else
    set mode_name = slow
    alter vfast dc = 0
  end
  dc vcm 0.2 $&top 0.05
* The output must follow the input, or the current is not the idle one.
  let follower_mv = vecmax(abs(v(out) - v(cm))) * 1e3
  if follower_mv > 50
    echo "error: out is up to $&follower_mv mV from the input in $mode_name mode"
    quit 1
  end
  let iq_ua = (-i(vddo) + i(vsso)) / 2 * 1e6
  let sourced = i(vload) * (i(vload) gt 0)
  let idd_ma = (-i(vdd) - i(vddo) - sourced) * 1e3
  let index = 0
  while index < length(iq_ua)
    let cm_point = v(cm)[index]
    let iq_point = iq_ua[index]
    let idd_point = idd_ma[index]
    echo "curve iq $mode_name $&cm_point $&iq_point"
    echo "curve idd $mode_name $&cm_point $&idd_point"
    let index = index + 1
  end
  let count = count + length(iq_ua)
  let mode = mode + 1
end
echo "points = $&count"
quit 0
.endc
.end
