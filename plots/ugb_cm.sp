hebrailamp unity-gain bandwidth and phase margin over input common mode, both modes
.include ../ip/hebrailamp.sp

* MODE AND INPUT
Vfast fast_drive 0 {vdd}
vcm cm 0 {vdd/2}
rsource cm inp 50

* LOOP BREAK
vinject break out dc 0 ac 1
iinject 0 break dc 0 ac 0
vprobe break inn dc 0

xdut vdd vss vddo vsso vdd_core inp inn out fast enable trim4 trim3 trim2 trim1 trim0 cal integrate strobe bias_ok decision hebrailamp
.include ../benches/fixture.inc

.control
set num_threads=1
save v(vdd) v(out) v(inn) vinject#branch vprobe#branch

* Loop variables live in the constant plot, because each analysis makes a new current plot.
set curplot = const
let supply = 0
let top = 0
let mode = 0
let cm_value = 0.2
let count = 0
let unity_hz = -1
let unity_phase = -1e6
let ugb_mhz = 0
let pm_deg = 0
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
  let cm_value = 0.2
  while cm_value < top + 1e-3
    set cm_string = "$&cm_value"
    alter vcm dc = $cm_string
    set loop_sweep = "dec 20 100k 1g"
    set op_probe = "v(out)"
    .include ../benches/double_injection.inc
    let loop_db = db(loop_gain)
    let loop_phase = 180 * cph(loop_gain) / pi
    let unity_hz = -1
    let unity_phase = -1e6
    meas ac unity_hz when loop_db=0 fall=last
    meas ac unity_phase find loop_phase at=unity_hz
    if unity_hz < 0 or unity_phase < -1e5
      echo "error: no unity-gain crossing at common mode $cm_string V in $mode_name mode"
      quit 1
    end
    let ugb_mhz = unity_hz / 1e6
    let pm_deg = 180 + unity_phase
    echo "curve ugb $mode_name $cm_string $&ugb_mhz"
    echo "curve pm $mode_name $cm_string $&pm_deg"
    let count = count + 1
    let cm_value = cm_value + 0.05
  end
  let mode = mode + 1
end
echo "points = $&count"
quit 0
.endc
.end
