# Model bench operating point at the fast corner

In the first whole CI run with the supply detector in hebrailamp_bias, the model bench failed at
the fast corner alone. Its operating point of the whole amplifier in fast mode with the input at
1.9 V, which gives the held voltages of the block decks, ran through dynamic gmin, true gmin and
source stepping, and the transient op then stopped on "timestep too small" at the bias core's
node ncore. The same deck had converged before the supply detector was added.

Cause: the detector's hysteresis switch (XMV6) closes a loop through the two inverters after
supply_low, so the detector is bistable near its threshold, and Newton stalled between its states
while the bias core was still at zero current.

Fix: that operating point starts from the running state, with a nodeset of sense and supply_low
at 0 V, supply_good at VDD and supply_bad at 0 V, besides the bias-core guess of the fixture. The
saved deck of the failed run then converged with no stepping at all. `.option itl1=500`, which the
trim bench uses, also converged it, but it leaves the cause in place, so it was not kept. The
other benches converged in the same CI run and were not changed.
