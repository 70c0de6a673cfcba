# The first flow run left the synchronisers unconstrained

The first run of the stock flow on the calibration logic routed cleanly, but the final timing
session's check_setup reported 4 unconstrained endpoints: the first stage of the synchronisers of
cal_start, load, bias_ok and decision. The flow script stops on such a warning, so the flow bench
gave no figures.

Cause: the asynchronous inputs were bounded with `set_max_delay -ignore_clock_latency` and no
input delay. OpenSTA counts a path from a port without an input delay as unconstrained at a
register that nothing else reaches.

Fix: every input except clk gets an input delay of 20 ns on clk, which bounds its wires the same
way, and `set_false_path -hold` from those inputs, since no hold check applies to an asynchronous
input.
