# The logic ran ahead of a rejected time step

The cal bench at slow_cold, mismatch sample 2, failed with "Error: time reversal
(2.4751999e-05->2.475160109e-05) in Icarus Shim VPI!" in the middle of the search, once the input
stage held the class-AB branch (`signoff sim signoff/hebrailamp.toml cal --corner slow_cold
--samples 4 -j 2`, run folder build/v/cal_sc). The other three samples passed, and the failing run
had finished with every read in place.

## Cause

d_cosim hands Icarus every analog time point as it is tried. When ngspice rejects the step and
tries a shorter one, the logic has already run to the rejected time and cannot go back, so the
shim prints the message and carries on with the logic 0.4 ns ahead. Any change of the circuit moves
the time steps, so the message comes and goes with unrelated edits. It was never seen in the CI
runs before, and a square-wave clock from a B source made it appear on two of four samples
(note cal_bench_time).

## Fix

The cal bench now counts these messages, prints the count as a note, and fails the run when
hebrailamp_calibration ran 1 ns or more ahead of the analog time. hebrailamp_calibration samples
bias_ok and decision through its two-stage synchronisers on the 10 MHz clock, so an advance under
1 ns moves the edge at which it sees an input by less than 1% of a clock period. A step rejected across
a clock edge could still show it an extra clock edge; that case was not looked for in the logs.
The calibration rows judge the offset of every run, and the bench checks that every code bit
settles at a logic level, so a search that this way ended more than 1 mV off would fail them.
Every other ngspice error still fails the run.
