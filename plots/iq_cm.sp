hebrailamp quiescent current and supply current over input common mode, both modes
.include ../ip/hebrailamp.sp

* MODE AND INPUT
Vfast fast_drive 0 {vdd}
vcm cm 0 {vdd/2}
rsource cm inp 50

xdut vdd vss vddo vsso vdd_core inp out out fast trim4 trim3 trim2 trim1 trim0 cal integrate strobe bias_ok decision hebrailamp
.include ../benches/fixture.inc

* LOAD RETURN
* As in the idle bench: the load current at the input level is injected back, so the output pair
* carries only its quiescent current.
Greturn mid load cm mid 0.5m

.control
set num_threads=1
save vdd cm vdd#branch vddo#branch vsso#branch vload#branch

set curplot = const
let supply = 0
let top = 0
let mode = 0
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
  let mode = mode + 1
end
quit 0
.endc
.end
