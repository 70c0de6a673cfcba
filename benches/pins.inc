* PINS
* The deck drives fast_drive. The code is 16, half a step from zero. The pin resistors stand for
* the chip's static drivers and make no noise.
Rfast fast_drive fast 1k noisy=0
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
