hebrailamp unity-gain bandwidth over input common mode, fast mode
.include ../ip/hebrailamp.sp

* MODE AND INPUT
Vfast fast_drive 0 {vdd}
vcm cm 0 {vdd/2}
rsource cm inp 50

* LOOP BREAK
vinject inn out dc 0 ac 1

xdut vdd vss vddo vsso vdd_core inp inn out fast trim4 trim3 trim2 trim1 trim0 cal integrate strobe bias_ok decision hebrailamp
.include ../benches/fixture.inc

.control
set num_threads=1
save v(vdd) v(out) v(inn)

* Loop variables live in the constant plot, because each analysis makes a new current plot.
set curplot = const
let supply = 0
let top = 0
let cm_value = 0.2
let count = 0
let unity_hz = -1
let ugb_mhz = 0
op
let supply = v(vdd)
let top = supply - 0.2
while cm_value < top + 1e-3
  set cm_string = "$&cm_value"
  alter vcm dc = $cm_string
  ac dec 20 100k 1g
  let loop_db = db(-v(out) / v(inn))
  let unity_hz = -1
  meas ac unity_hz when loop_db=0 fall=last
  let ugb_mhz = unity_hz / 1e6
  echo "curve $cm_string $&ugb_mhz"
  let count = count + 1
  let cm_value = cm_value + 0.1
end
echo "points = $&count"
quit 0
.endc
.end
