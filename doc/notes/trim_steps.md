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

Outside the rows' corners. The trim rows hold the typical process only, as the specification
states. Run once on the other processes with `signoff sim signoff/hebrailamp.toml trim --corner C`
(16 samples each, the bench sets its own supplies and temperatures), the worst offset at 27 C is
1.01 mV on ss with wcs passives, 1.13 mV on ss with bcs passives and 0.95 mV on ff, and the worst
over temperature is 3.50 mV on ff. No row judges these, and nothing has been changed for them yet.
