* PINS
* The deck drives fast_drive. The code is 16, half a step from zero. enable rests at VDD, through
* a source of its own that a deck may alter. The pin resistors stand for the chip's static drivers
* and make no noise.
Rfast fast_drive fast 1k noisy=0
Venable enable_drive vdd 0
Renable enable_drive enable 1k noisy=0
Rtrim4 high_drive trim4 1k noisy=0
Rtrim3 low_drive trim3 1k noisy=0
Rtrim2 low_drive trim2 1k noisy=0
Rtrim1 low_drive trim1 1k noisy=0
Rtrim0 low_drive trim0 1k noisy=0

* LOAD
* Vload senses the load current.
Vload out load 0
Rload load mid 2k
Cload load 0 20p

* CALIBRATION PINS
* The logic supply sits at its corner value. cal, integrate and strobe rest low, from sources of
* their own that a deck may alter, and each output drives about one standard-cell input.
Vcore vdd_core 0 {vdd_core}
Vcal cal_drive 0 0
Vintegrate integrate_drive 0 0
Vstrobe strobe_drive 0 0
Rcal cal_drive cal 1k noisy=0
Rintegrate integrate_drive integrate 1k noisy=0
Rstrobe strobe_drive strobe 1k noisy=0
Cbias_ok bias_ok 0 5f
Cdecision decision 0 5f
