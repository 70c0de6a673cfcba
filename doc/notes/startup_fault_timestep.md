# The planted start-up fault crashed the 1 ms ramp at the fast corner

The first fault run (startup_cut, the start-up injector on a dangling net) failed the startup row
at four corners, but at the fast corner the 1 ms ramp stopped with "timestep too small" at
0.967 ms (VDD near 3.48 V), so the row had no value there and the fault did not count as caught.

Cause: with the core dead, leakage starts it late in the ramp, and ngspice's step control lost
the regenerative edge. Lower reltol, trapezoidal integration, pin capacitors and maxord = 2 did
not help. A tighter truncation-error factor (trtol = 1) and a 10 ns step both got through.

Fix: the startup bench sets trtol = 1. The patched circuit then gives 40 us (the output never
reaches its band) at all five corners, and the unpatched one 0.61 us to 1.42 us.
