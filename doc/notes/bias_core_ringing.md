# The beta-multiplier rang after a step

At ff, -40 C, 3.6 V with wcs passives, a crossing outside the locked corners, the falling step of
the settle bench never stayed within its 1 mV band (1988 ns), while the rising step settled in
75.1 ns. A sustained 35 MHz oscillation started at the first step: 3.4 mV peak to peak on the bias
core, 2.6 mV to 2.9 mV on bn and bp, and 1.0 mV at the output at 0.9 V. The row settle_fast took
the rising step only, so it passed.

Cause: the beta-multiplier's positive-feedback loop has no dominant pole, and on the fast process
when cold, with the high wcs resistor, its gain at 35 MHz was enough to sustain a limit cycle once
a step disturbed the lines. With the bcs passives of the locked fast corner it stays quiet.

Fix: a 1 pF cap_cmim from pcore to vdd (XCB). 10 pF on every other bias node left the ringing
in place, and a capacitor on ncore made it worse. The settle bench now reports the worse edge as
t_ns, and the crossing is a corner of the sign-off configuration (fast_wcs_cold). Figures and
commands are in the crossings note.
