# The logic testbench flagged every output as unknown

The first run of the calibration logic testbench in Icarus Verilog 13.0 counted 83,680 failed
checks, every one "an output is unknown", although the outputs printed as 0 and 1 at the same
instants.

Cause: the check was written as `$isunknown({code, cal, integrate, strobe, cal_done})`. Icarus
returns 1 for `$isunknown` of a concatenation even when every bit is known, while the same call on
a declared vector is right. A three-line test in Icarus showed it.

Fix: the testbench tests for unknowns with a reduction XOR (`(^value) !== 1'bx`), which
is x for any x or z bit. The bench then gave 0 failures. Eleven altered copies of the RTL each gave
between 1 and 9,234 failures: the decision sense swapped, the decision read one clock after the
strobe falls, a 1 us reset phase, no wait for bias_ok, code_in loaded as cal falls, cal_start ignored
during a search, no abort on a loss of bias_ok, cal_done not cleared at cal_start, the search
started from the old code, load taken as a level, and the next bit never set. Two more copies gave
0 because they behave alike at the ports: a one-stage decision synchroniser, and a restart that
passes through the wait for bias_ok with cal low for one clock.
