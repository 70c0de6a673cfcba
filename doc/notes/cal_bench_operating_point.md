# Calibration bench without an operating point

The first whole-circuit calibration bench started at full supplies, from an operating point of the
running amplifier with the bias-core guess of the other benches. At typ, sample 2 of the mismatch
run found no operating point: dynamic gmin, true gmin and source stepping failed, the transient
op stopped on "timestep too small", and the run was void. Sample 1 of the same run calibrated to
code 17 and -0.28 mV.

The cause was not analysed further. The logic's bridges and the comparator's latch add states that
the solver has to pick at t = 0, on top of the cold-corner weakness that the cold_op_convergence
note describes.

Fix: the bench raises vdd and vdd_core together from 0 V over 5 us, so its operating point is the
trivial one with every node at zero, and the start-up branch brings the bias up as on a chip. Reset
is released 0.5 us after the ramp and cal_start follows 0.5 us later. Both samples then ran
(`signoff sim signoff/hebrailamp.toml cal --corner typ --samples 2`): code 17 and -0.28 mV, and
0.02 mV. The transient's largest step was then raised from 2 ns to 10 ns, which gave the same codes
and offsets to four digits in 2.1 minutes instead of 3.7.
