hebrailamp loop gain of the unity-gain loop at mid-supply, fast mode then slow mode
.include ../ip/hebrailamp.sp

* MODE AND INPUT
Vfast fast_drive 0 {vdd}
vcm cm 0 {vdd/2}
rsource cm inp 50

* LOOP BREAK
vinject inn out dc 0 ac 1

xdut vdd vss vddo vsso vdd_core inp inn out fast enable trim4 trim3 trim2 trim1 trim0 cal integrate strobe bias_ok decision hebrailamp
.include ../benches/fixture.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(inn)
ac dec 40 1k 1g
let loop_db = db(-v(out) / v(inn))
let loop_phase = 180 * cph(-v(out) / v(inn)) / pi
wrdata loop_fast.txt loop_db loop_phase
alter vfast dc = 0
ac dec 40 1k 1g
let loop_db = db(-v(out) / v(inn))
let loop_phase = 180 * cph(-v(out) / v(inn)) / pi
wrdata loop_slow.txt loop_db loop_phase
let points = length(frequency)
echo "points = $&points"
quit 0
.endc
.end
