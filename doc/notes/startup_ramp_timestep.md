# The 10 us ramp stalled where the supply detector flips

Once the comparator had PMOS inputs, the startup bench's 10 us ramp at the fast corner stopped with
"timestep too small" at 6.12 us (step 1.25e-20 s, trouble reported at inp). VDD is 2.20 V there,
and the supply detector of bias_ok flips: supply_low falls through the inverter's threshold, and
the hysteresis branch (XMV5 through its switch XMV6) then pulls it down regeneratively within a few
nanoseconds. With the default largest step of 10 ns ngspice reached that edge with a step too long
for Newton to follow, cut the step and never converged again. Raising itl4 to 50 or 100 and maxord
= 2 did not help.

The stall is a property of the step sequence, not of the circuit. On a deck of that case alone
(fast mode, fast corner), a largest step of 8, 5, 4, 3 or 2 ns ran the whole 50 us, and
chgtol = 1e-16, abstol = 1e-13, trtol = 7 or trapezoidal integration each took it past 6.4 us
(those runs stopped there). The fix of commit 403797a gave the 10 us ramp and the held start a 2 ns
largest step at every corner. That raised the startup bench from 9.9 to 28.3 CPU-minutes in CI,
and the planted fault startup_cut runs the same bench at six corners on two cores after the rows.

## Fix

- The 10 us ramp runs with a largest step of 5 ns, half of the step that stalled.
- The held start keeps the default 10 ns, which passed at every corner.
- The 1 ms ramp keeps 100 ns with trtol = 1 (note startup_fault_timestep).

With these steps, `signoff sim signoff/hebrailamp.toml startup -j 2` passed at all six corners of
the configuration (0.32 us to 0.77 us, worst at slow_cold as before), and the same run with the
startup_cut patch applied gave 40 us at every corner. On that loaded machine a corner took about
170 s of ngspice time, and about 155 s with the patch applied, against about 320 s at the fast
corner with the 2 ns steps.

The margin was checked on the 10 us ramp alone: with 8 ns it passed in both modes at all six
corners, on the clean circuit and with the startup_cut patch. A larger step on the 1 ms ramp is
not safe. With 500 ns in place of 100 ns that ramp stalled in the same way at 0.57 ms to 0.60 ms
(VDD near 2.1 V) at fast and fast_wcs_cold, so it keeps 100 ns.

Any change to the bias or the calibration blocks can move the step sequence again. A stall shows
as a failed run of the startup row with "timestep too small", never as a pass.
