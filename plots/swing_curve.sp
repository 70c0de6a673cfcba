hebrailamp follower error over the output range, 2 kOhm to mid-supply, fast mode then slow mode
.include ../ip/hebrailamp.sp

* MODE AND INPUT
Vfast fast_drive 0 {vdd}
vin in_drive 0 {vdd/2}
rsource in_drive inp 50

xdut vdd vss vddo vsso vdd_core inp out out fast enable trim4 trim3 trim2 trim1 trim0 cal integrate strobe bias_ok decision hebrailamp
.include ../benches/fixture.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(inp) v(out)
set curplot = const
let top = 0
op
let top = v(vdd) - 0.05
dc vin 0.05 $&top 0.01
let error_mv = (v(out) - v(inp)) * 1000
wrdata swing_fast.txt v(inp) error_mv
alter vfast dc = 0
dc vin 0.05 $&top 0.01
let error_mv = (v(out) - v(inp)) * 1000
wrdata swing_slow.txt v(inp) error_mv
let points = length(v(inp))
echo "points = $&points"
quit 0
.endc
.end
