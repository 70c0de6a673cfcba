hebrailamp loop gain of the unity-gain loop at mid-supply, fast mode then slow mode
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
set wr_singlescale
set wr_vecnames
save v(out) v(inn) vinject#branch vprobe#branch
* Loop variables live in the constant plot, because each analysis makes a new current plot.
set curplot = const
let mode = 0
while mode < 2
  if mode = 0
    set mode_name = fast
  else
    set mode_name = slow
    alter vfast dc = 0
  end
  set loop_sweep = "dec 40 1k 1g"
  set op_probe = "v(out)"
  .include ../benches/double_injection.inc
  let loop_db = db(loop_gain)
  let loop_phase = 180 * cph(loop_gain) / pi
  wrdata loop_{$mode_name}.txt loop_db loop_phase
  let mode = mode + 1
end
let points = length(frequency)
echo "points = $&points"
quit 0
.endc
.end
