hebrailamp input noise density, fast mode, unity gain at mid-supply
.include ../ip/hebrailamp.sp
.option sparse

* MODE AND INPUT
Vfast fast_drive 0 {vdd}
vcm cm 0 dc {vdd/2} ac 1
rsource cm inp 50 noisy=0

xdut vdd vss vddo vsso vdd_core inp out out fast enable trim4 trim3 trim2 trim1 trim0 cal integrate strobe bias_ok decision hebrailamp
.include ../benches/fixture.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(out) vcm dec 20 100 100meg
setplot noise1
let density_nv = inoise_spectrum * 1e9
wrdata noise_fast.txt density_nv
let points = length(frequency)
echo "points = $&points"
quit 0
.endc
.end
