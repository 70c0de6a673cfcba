# The operating point converges poorly at low supply and -40 C

At slow_cold, and at 2.7 V and -40 C in slow mode on the typical process, plain Newton fails on
most common-mode points of the ac and cm benches, and on one or two of 16 trim samples gmin and
source stepping fail as well. ngspice then uses its transient op. The log also shows r3_cmc
warnings on the rppd Miller-zero resistors during the failed Newton steps.

Cause: not found yet. The beta-multiplier's zero-current state is one suspect, because a guess
for the bias core and lines (`.nodeset`) makes most of these points converge. Replacing the rppd
Miller-zero resistors by ideal ones, removing the start-up injector, a 1 TOhm shunt on every net
and a larger gmin did not help in a repeatable way.

What the benches do: every plain deck but startup sets the guess for ncore and pcore, and every
deck checks the state it measured (input level, output near the input, bias line up, or the
MOP current before and after the analysis), so an op from the fallback is used only when it is
the running amplifier. The cause stays open.
