# The operating point converges poorly at low supply and -40 C

At slow_cold, and at 2.7 V and -40 C in slow mode on the typical process, plain Newton fails on
most common-mode points of the ac and cm benches, and ngspice then uses its transient op. After
the cascode-bias change (cascode_headroom_hot) one typical mismatch sample of the trim bench
(seed 4, fast mode, 3.6 V, -40 C, code 16) failed every DC method and then the transient op as
well, with "singular matrix: check node xdut.xsum.zn" on every Newton pass.

Cause, in part: the Miller-zero nodes zp and zn reach DC only through the rppd resistors XRZ1 and
XRZ2. The kit models rppd with r3_cmc, whose conductance depends on the voltage to its body
terminal, and the wild node voltages of the first Newton steps drive it to almost nothing, so the
matrix becomes singular at those nodes. The rest of the slow-mode cold failures have another
cause, still not found.

Attempts, each on the same two cases: the failing trim step above, and ac_slow at slow_cold
(`signoff sim signoff/hebrailamp.toml ac_slow --corner slow_cold`), whose run used the transient
op at 5 of its 9 operating points.
1. XRZ1 and XRZ2 replaced by ideal 2.2 kOhm resistors in a copy of the run's netlist. The trim
   step converged (-0.317 mV). ac_slow fell back at 7 points, so the resistors are not the only
   cause.
2. `.option rshunt=1e12` (1 TOhm from every node to ground) with the rppd resistors in place. The
   trim step converged (-0.320 mV), and ac_slow fell back at 4 points with the same figures
   (7.707 MHz and 64.91 degrees against 7.708 MHz and 64.91 degrees).
3. itl1=1000 gave the same 5 fallbacks, and adding gminsteps=50 and srcsteps=50 made all 9 ops
   fail, the transient op included.
Earlier attempts (before the cascode-bias change) with a larger gmin, without the start-up
injector, and with ideal Miller-zero resistors gave no repeatable gain either.

What the project does: the shunt of attempt 2 is in the [spice] options of the sign-off
configuration, because it removes the hard failure and moves no figure. The benches keep their
bias-core guess and check the state they measure (input level, output near the input, bias line
up, the input stage's current before and after an AC analysis), so an op from the transient
fallback is used only when it is the running amplifier. The remaining cause stays open.

## With the PMOS-input comparator

The whole run of commit 2e54fbe (`.ci/run` on a clean clone) failed twice on this. The trim
search lost typical sample 7 at 3.3 V, -40 C and code 16 in fast mode, where every DC method and
the transient op failed. The startup bench at the fast corner stopped its 10 us ramp at 6.1 us
with a step of 1e-20 s ("trouble with node inp"). Neither had failed before the comparator got
PMOS inputs.

- The trim step converged from a guess for the comparator's tail, which floats between the off
  tail switch and the input pair, and also from a guess for the hold latch. The same guesses made
  other cold steps fail (sample 1, slow mode, 3.6 V, -40 C, and sample 7 at the same point), and
  those steps converged with no extra guess or with both. Which start works changes from step to
  step, so the bench now tries up to three starting points (none, the tail, the tail and the
  latch) and holds each result to the same state check, with a note in the log.
- The startup bench runs its 10 us ramp and its held case with a largest step of 2 ns, which took
  the fast corner through (0.517 us, `signoff sim signoff/hebrailamp.toml startup --corner fast`).
  The 1 ms ramp keeps its 100 ns.
