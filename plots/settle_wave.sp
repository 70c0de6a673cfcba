hebrailamp settling waveform of the 1 V step, fast mode
.include ../ip/hebrailamp.sp

* MODE
Vfast fast_drive 0 {vdd}

* INPUT STEP
Vin in_drive 0 PWL(0 0.9 0.5u 0.9 0.501u 1.9 2.5u 1.9 2.501u 0.9)
Rin in_drive inp 50

* AMPLIFIER
xdut vdd vss vddo vsso vdd_core inp out out fast enable trim4 trim3 trim2 trim1 trim0 cal integrate strobe bias_ok decision hebrailamp
.include ../benches/fixture.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save in_drive out
tran 0.1n 4.5u
wrdata settle_wave.txt v(in_drive) v(out)
let points = length(time)
echo "points = $&points"
quit 0
.endc
.end
