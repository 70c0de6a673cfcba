# The held start-up state fell back to a transient operating point

A first start-up deck (typ, input at 0.5 V, full VDD, `.ic` holding bp, pcore at VDD and bn, ncore
at 0 V, no `uic`) reported an output already at 0.5 V at t = 0. The log showed that gmin and source
stepping had failed and that ngspice had used its transient operating point, which ignores the
`.ic` holds. The deck had therefore started from a running amplifier and would have passed with
the start-up branch cut.

Cause: with every bias line at its rail, all current sources of the amplifier are off and most
internal nets float, so the held operating point has no unique solution.

Fix: the held case of the start-up bench sets `rshunt = 1e12` (a 1 TOhm conductance from every
net to ground, far below the weak pull-up of the start-up detector), and the bench fails when the
four held lines are not at their rails at t = 0, which is what the fallback would show. With it
the held state converges (the output starts at 3.29 V with the core at zero current) and the
amplifier recovers in 0.26 us in fast mode and 1.22 us in slow mode at typ. With the start-up
injector disconnected the output stays outside its band for the whole run.
