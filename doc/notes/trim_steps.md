# Uneven trim steps and the one code for both modes

The first trim bench at typ on 16 mismatch samples missed the specification's 1 mV after trim on
5 of 16 samples (worst 1.385 mV). A sweep of all 32 codes without mismatch showed a fast-mode step
of 0.80 mV at the LSB but 1.04, 1.23 and 1.47 mV at the carries of bits 2, 3 and 4. The largest
jump, from code 15 to 16, lies where most samples land.

Attempt 1. Cause: each cell was one device of 1 um to 16 um width at L = 8 um, and the narrow
cells fall short of their share. Fix: every cell is made of 1 um fingers. The steps became a
flat 0.80 mV in fast mode and 0.62 mV in slow mode, and the misses fell to 2 of 16 (worst
1.047 mV).

Attempt 2. Cause: the trim current followed the mode by four, while gm1 of the input pairs
follows it by about three (0.80 mV against 0.62 mV a step), so the best codes of the two modes
lay 0.8 to 1.8 codes apart and the midway code left more than 1 mV in one of them. Fix: the
trim cells mirror their own line, which the fast pin scales by three. The trim bench at typ on
16 samples then gave 0.96 mV worst at 27 C and 2.30 mV worst over temperature (0.91 mV and
2.29 mV after the cells were regrouped in the file, which changes the order of the mismatch draws), so both rows are
met with little margin.

The op at 2.7 V, -40 C and slow mode fails every DC method on one or two of the 16 samples, and
ngspice falls back to its transient op. Steps run one after another in one ngspice session by
alter or by alterparam and reset failed in the same way, as did a shunt of 1 TOhm on every net.
The trim bench now runs every step as a fresh ngspice run with a guess for the bias core and
lines, checks each run's mismatch draw against an anchor point (code 0, fast mode, 27 C), and
uses a fallback op only when that op shows the bias line up and the output within 30 mV of the
input. In the last run at typ on 16 samples, sample 12 used such an op at that one point.

## The trim on four processes

The trim rows now hold at typ, slow, fast and skew_hot. On the first landing's circuit the fast
corner gave 3.50 mV over temperature (fast mode at 125 C) and 0.95 mV at 27 C, and the systematic
offset at ff, 125 C, 3.6 V in fast mode was -1.44 mV against -0.22 mV at tt.

- Cause 1: the folded cascode left saturation when hot (cascode_headroom_hot). The cascodes in
  triode at ff and 125 C unbalanced the two branches. After that fix the fast corner gave
  0.69 mV at 27 C and 1.76 mV over temperature (schematic, commit 741a865).
- Cause 2: at 2.7 V mid-supply lay inside the current-switch handover in fast mode, so the offset
  there was a mix of both pairs' offsets, while at 3.3 V and 3.6 V the PMOS pair worked alone.
  At skew_hot, where the code is chosen at 2.7 V, one of 16 samples missed with 1.305 mV at
  3.6 V (extracted core, commit 51ebbe0). The replica drop was lowered so that mid-supply at
  2.7 V stays below the handover (slow_mode_tail_saturation).

With both fixes, on the extracted core, 16 samples each (`signoff sim signoff/hebrailamp.toml
trim --corner C --samples 16`, commit 4ece0bc):

| Corner | At 27 C (mV) | Over temperature (mV) | Before trim (mV) | Step, fast / slow (mV) |
|---|---|---|---|---|
| typ | 0.846 | 1.473 | 3.025 | 0.809 / 0.811 |
| slow | 0.772 | 1.363 | 2.919 | 0.772 / 0.826 |
| fast | 0.719 | 1.521 | 3.066 | 0.829 / 0.809 |
| skew_hot | 0.824 | 1.330 | 2.777 | 0.770 / 0.851 |

The step is the mean over the samples of the offset difference between codes 31 and 0 over 31, at
27 C. It stays within 5% of 0.8 mV over the four processes, because the trim line and the input
pairs both follow the beta-multiplier's 1/R. The step was not changed for temperature; the drift
with one code stays within 1.53 mV, against the limit of 2.5 mV. The worst sample at 27 C is
sample 10 at three corners, in slow mode: its null codes are 16.03 in fast mode and 15.05 in
slow mode, and the code midway between them leaves 0.85 mV in slow mode.

## One session for each temperature

The trim bench took 48 of the CI run's CPU-minutes. Each sample ran 22 fresh ngspice sessions of
one op each, at about 0.6 s of set-up and 1.4 s or more for the op. A sample now runs four
sessions: the search, with one op for each code and mode, and the check at each temperature, with
a dc sweep over the supply for each mode. The sweeps run from 3.6 V down to 2.7 V in 0.3 V steps,
so 3.0 V is solved on the way and not judged. Every supply-dependent source follows the swept
source through an E source, so each point of a sweep starts from the solution of the one before.

- The fast and trim pins drive logic, and a dc point across their threshold costs more Newton
  iterations than a fresh op. A sweep from code 0 to code 31 took 3976 iterations against 2430
  for two ops (typ sample 1, fast mode, 27 C), so codes and modes are not swept. Each is an op of
  its own or the first point of a sweep.
- A B source that multiplied the supply by a mode level, v(mode) * v(supply), tripled the
  iterations of a fresh op (4461 against 1490). The fast pin is an E source from the supply whose
  gain is set to 0 or 1 by alter.

Every point is held to the state check of the single step (bias line above 0.5 V, output within
30 mV of the input), and every session prints the mismatch listing, which must match the
sample's first. A point that a session did not print or whose state fails, and every point of a
session in which ngspice reported any failure, runs as the single step with its further starting
points, and the bench prints a note. An analysis that made no plot of its own would leave the
previous plot's points in its place, so a plot that comes back after another one, or that prints
one supply twice, fails the bench.

The runs below compare commit bc0f466 (single steps) with commit 41701e9 (sessions), from
`signoff sim signoff/hebrailamp.toml trim --corner C --samples N -j 2`. CPU time is the user
time from /usr/bin/time over the samples, on a machine that other jobs shared.

| Corner | Samples | CPU per sample, bc0f466 | CPU per sample, 41701e9 | Largest difference of an offset |
|---|---|---|---|---|
| typ | 16 | 54.8 s | 26.6 s | 0.69 uV |
| typ | 4 | 48.2 s | 19.2 s | 0.02 uV |
| slow | 4 | 50.2 s | 20.4 s | 0.82 uV |
| fast | 2 | 49.4 s | 21.7 s | 0.49 uV |
| skew_hot | 2 | 50.6 s | 20.1 s | 0.66 uV |

Every sample chose the same code, and no printed figure moved by more than 0.0007 mV. Cold starts at
-40 C failed at bc0f466 in typ samples 7 (fast mode, 3.3 V) and 15 (slow mode, 3.6 V), each
converging from the second starting point. In the sessions, sample 7 reached its point by the
sweep without a failure. The slow-mode sweep of sample 15 failed at its first point, so the six
points at -40 C ran as single steps, and the sample took 121 s against 102 s at bc0f466. Slow
sample 4 took its op at fast mode, 3.3 V and -40 C from the transient fallback at bc0f466, and its
sweep reached the same point without a failure, 0.26 uV away. The other two ways of falling back
were forced once on typ sample 1 by a copy of the bench outside the project, with a bias limit of
0.75 V (every slow-mode point) and with a 0.45 V supply step (every 3.3 V point), and gave the
same figures.
