hebrailamp output current against a forced output voltage, input at either rail, fast mode then slow mode
.include ../ip/hebrailamp.sp

* MODE AND INPUT
Vfast fast_drive 0 {vdd}
vin in_drive 0 {vdd}
rsource in_drive inp 50

xdut vdd vss vddo vsso vdd_core inp out out fast enable trim4 trim3 trim2 trim1 trim0 cal integrate strobe bias_ok decision hebrailamp
.include ../benches/fixture.inc

* FORCED OUTPUT
* The current into vforce is what out delivers beyond the fixture's own load.
vforce out 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(out) i(vforce)
set curplot = const
let top = 0
op
let top = v(vdd)
foreach mode fast slow
  strcmp is_slow "$mode" "slow"
  if $is_slow = 0
    alter vfast dc = 0
  end
  alter vin dc = $&top
  dc vforce 0 $&top 0.05
  let source_ma = i(vforce)*1e3
  wrdata limit_source_{$mode}.txt v(out) source_ma
  alter vin dc = 0
  dc vforce 0 $&top 0.05
  let sink_ma = -i(vforce)*1e3
  wrdata limit_sink_{$mode}.txt v(out) sink_ma
end
let points = length(v(out))
echo "points = $&points"
quit 0
.endc
.end
