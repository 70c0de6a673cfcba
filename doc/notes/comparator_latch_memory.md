# The comparator kept its last decision

The first comparator read the StrongARM outputs low1 and low2 directly with a NAND set-reset
latch. Its bench (typ, no mismatch, a first strobe that sets the decision low and a bisection on
the second) put the trip point at +21.6 mV, while a probe of the same run at 0 V input showed out
7.4 mV above the reference during evaluation and the decision still low.

Cause: each NAND's inputs are stacked NMOS. The one whose lower device is on (the held state
turns it on) gives its upper gate the full channel capacitance, and the other side sees a device
with a floating source. After a low decision low1 carried more load than low2, so low2 won the
race unless the input was well above the reference. The latch remembered its state.

Fix: low1 and low2 drive equal inverters (set and clear), and a NOR set-reset latch holds the
decision. The load on both nodes is now the same whatever the decision is. The comparator bench
runs its bisection after a low and after a high decision and prints the difference as
hysteresis_mv: 0.57 mV at typ without mismatch, and 0.51 mV to 0.60 mV on 16 mismatch samples
(`signoff sim signoff/hebrailamp.toml comparator --corner typ --samples 16 -j 2`).
