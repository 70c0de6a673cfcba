hebrailamp loop gain of the unity-gain loop, fast mode
.include ../ip/hebrailamp.sp

* MODE
.param fast_level={vdd}

.include loop_gain.inc
.end
