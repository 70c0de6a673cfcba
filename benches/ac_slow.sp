hebrailamp loop gain of the unity-gain loop, slow mode
.include ../ip/hebrailamp.sp

* MODE
.param fast_level=0

.include loop_gain.inc
.end
