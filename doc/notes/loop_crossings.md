# The loop at crossings of supply and temperature

The locked corners tie fast transistors at -40 C to 3.6 V and slow transistors at 125 C to 2.7 V.
At the crossings that they leave out, the fast-mode loop missed the specification's 55 degrees in
the input handover at -40 C and 2.7 V, and its 20 MHz near VDD - 0.3 V at 125 C and 3.6 V. Our
loop benches had not shown either, because they ran only at the locked corners and read the loop
gain by series voltage injection alone.

## Measurement

ac_fast, ac_slow and cm now read the loop gain by Middlebrook's double injection at the break
between out and inn (benches/double_injection.inc, with a test on a loop with a known answer in
tests/test_double_injection.py). Near the crossing the impedance into inn, both pairs' gates and
the calibration switch, is not far above that at out, and the series voltage alone read the phase
margin some 3 degrees high in the handover. ac_fast and ac_slow also read five levels across the
handover, 50 mV apart, instead of the one where the switch takes half the tail, because the
margin is least about 50 mV above that level.

Four project rows hold ac_fast at the crossings in CI: pm_fast_cold_low and ugb_fast_cold_low at
2.7 V and -40 C with bcs passives (fast and slow transistors, the corners fast and skew_hot moved
there by `at`), and ugb_fast_hot_high and pm_fast_hot_high at 3.6 V and 125 C with wcs passives
(the corners slow and fast_wcs_cold moved there).

## Before

ac_fast with double injection on the circuit of commit d398cca, at every crossing of 2.7 V and
3.6 V with -40 C and 125 C for five sets of process and passives (`signoff sim
signoff/hebrailamp.toml ac_fast --corner typ,fast,slow,skew_hot,fast_wcs_cold --at vdd=2.7,3.6
--at temp=-40,125`). Every other crossing met both limits.

| Crossing | Least phase margin (deg), at | Least UGB (MHz), at |
|---|---|---|
| ss, bcs, 2.7 V, -40 C | 52.65, handover + 50 mV | 39.45, VDD - 0.3 V |
| ff, bcs, 2.7 V, -40 C | 53.29, handover + 50 mV (1.75 V) | 41.05, mid-supply |
| ss, bcs, 3.6 V, -40 C | 54.92, handover + 50 mV | 42.97, VDD - 0.3 V |
| ff, bcs, 3.6 V, -40 C (fast) | 55.15, handover | 40.32, VDD - 0.3 V |
| ss, wcs, 3.6 V, 125 C | 71.03 | 19.38, VDD - 0.3 V |
| ff, wcs, 3.6 V, 125 C | 72.04 | 20.29, VDD - 0.3 V |

## Causes

**UGB near the top of the input range.** An operating point at ss, wcs, 3.6 V, 125 C with the
input at 3.3 V showed MFP of the floating source at 5 nA and MFN carrying the whole left branch
(108 uA). Above the handover the NMOS pair's left half-signal enters nfold_l and reaches the mirror
through XMC1, flp and MFP. With MFP off, flp is a high-impedance node, so that half of the signal
is lost near the crossing and the UGB falls by a quarter. MFN's gate stack (XMDN1F) replicates the
bottom mirror's density, so dn2f follows fln at mid-supply, but above the handover the mirror's
current falls and fln falls with it, which turns MFN further on. The output stage is not the cause
here: MOP sources 1.19 mA there with MON at 0.43 mA, and MON's gm is still 4.3 mS.

**Phase margin in the handover.** The input gm peaks where both pairs conduct, which lifts the
crossing to 47 MHz to 60 MHz at -40 C with bcs passives. 100 fF added to one node at a time at ss,
bcs, 2.7 V, -40 C, 1.63 V (one ngspice run each, on a copy of the ac_fast deck) cost 0.94 degrees at
flp, 0.90 at pfold_r, 0.87 at gp, 0.35 at fln and 0.32 or less at the other nodes of the
summing and input blocks (the run for gn failed). The left branch through
flp and the mirror gate fln, and the right folding node, set the margin beside the output pole.

## Attempts

1. Zero resistors XRZ1 and XRZ2 at 1.3 and 0.8 times (screened at the six worst crossing levels).
   At 1.3 times the UGB rose 4% to 10%, but the margin fell by up to 7.5 degrees at the fast corner.
   At 0.8 times both fell. Not kept alone.
2. The bottom mirror at L = 1 um (50u/1u, the same density). The margin rose by 4.8 to 6.5 degrees
   at the screened crossings, and the UGB near the top rose to 29 MHz, because MFP kept current. The slow-mode
   noise at 100 kHz rose from 36.6 to 46.8 nV/rtHz at the slow corner (60u/1.2u: 43.0), from the
   mirror's flicker noise. The noise row is a listed miss, and a change that worsens it by more
   than a tenth is left out, so this was not kept.
3. The bottom mirror narrower at L = 2 um, 70u/2u, with XNCA at 1.5u so that the mirror keeps its
   V_DS margin. The mirror then runs at 1.4 times the density of MFN's stack, fln sits higher
   against dn2f, and MFP keeps 39 uA at the top of the range at 125 C and 3.6 V, with MFN at
   12 uA or more at the bottom at -40 C. The noise at the slow corner stayed at 36.3 to 36.5 nV/rtHz. The
   margin rose by 1.4 to 1.9 degrees. With the Miller capacitors 10% larger as well, the least
   margin at the screened levels rose to 59.3 degrees, but the cm bench's UGB at 0.2 V at the slow corner fell to
   19.34 MHz, against 20 for the row ugb_cm_fast, which no change of ours lifts much: there MON is
   in triode, sinking 0.93 mA. The capacitors went to 1.05 times and the zero resistors to 1.1
   times, which keeps that UGB at 20.8 MHz and gives a least margin of 56.7 degrees at the fast
   corner.
4. That circuit missed offset_trimmed at skew_hot sample 9 (1.077 mV at code 17). Its two null
   codes average 16.50, so the code rounds up, and in fast mode its offset at 2.7 V lies 0.7 mV
   below that at 3.0 V to 3.6 V, because mid-supply at 2.7 V is only 0.23 V below the handover there
   (probably the NMOS pair already carries a little of the tail, which was not measured). With code 16 it gives 0.49 mV. The
   change had moved the average from 16.45 to 16.50. XNCA at 1.6u, which leaves the mirror a
   margin of 52 mV at ss, bcs, 2.7 V, -40 C with the input at 0.3 V (the least of the points read), brings the average to 16.495 and the code to 16
   (0.495 mV). Kept. The sample still sits at the rounding point. The same sample gave
   0.478 mV on the circuit before this change, with an average of 16.45.

## Kept

XNB1 and XNB2 at 70u/2u, XNCA at 1.6u/2u, XCM1 and XCM2 at 1.57 pF (32.38 um square), XRZ1 and
XRZ2 at 2.4 kOhm (l = 18.7 um). The core, which holds MFN's stack, is not changed, so it was not
redrawn. The planted fault miller_half was regenerated for the new capacitor size.

ac_fast at the same 20 crossings on the kept circuit (the same command on the netlists of commit
2c9607c):

| Crossing | Least phase margin (deg), at | Least UGB (MHz), at |
|---|---|---|
| ss, bcs, 2.7 V, -40 C | 57.12, handover + 50 mV | 41.23, VDD - 0.3 V |
| ff, bcs, 2.7 V, -40 C | 57.33, handover + 50 mV | 42.37, mid-supply |
| ss, bcs, 3.6 V, -40 C | 58.14, handover | 45.13, mid-supply |
| ff, bcs, 3.6 V, -40 C (fast) | 56.72, handover | 48.70, mid-supply |
| ss, wcs, 3.6 V, 125 C | 76.58 | 26.01, mid-supply |
| ff, wcs, 3.6 V, 125 C | 76.38 | 27.30, mid-supply |
| ss, wcs, 2.7 V, 125 C (slow) | 74.68 | 24.32, 0.3 V |

Every one of the 20 crossings has at least 56.72 degrees and 24.32 MHz. At the fast corner with the
input at 2.579 V (the handover) the loop gain of the kept circuit, read at 40 points a decade from
10 kHz in one ngspice run, falls through 0 dB once, near 67 MHz, and its phase reaches -180 degrees
at 133 MHz with 7.2 dB of gain margin. The series voltage alone reads the magnitude within
0.15 dB up to 50 MHz, but it stops falling near -22 dB above 300 MHz (-23.7 dB at 1 GHz, against
-47.2 dB by double injection), and its phase departs from about 100 MHz. The trim, cal, cal_low and
cal_enable benches on the kept circuit met their rows (worst offset_trimmed 0.755 mV at skew_hot
sample 15, calibration 0.637 mV at skew_hot sample 2).

## Source impedance

The loop rows drive inp through 50 Ohm. In the handover the pairs' gate capacitance and the
source's resistance add a pole near the crossing. ac_fast with 1 kOhm in place of the 50 Ohm, on
the netlists of commit 2c9607c, gave 50.4 degrees at the fast corner (at the handover, 2.58 V)
and 62.5 degrees at typ, against 56.7 and 63.7 degrees from 50 Ohm. The datasheet therefore asks
for a source of 50 Ohm or less.

## Operating points

In the CI run of commit 319e64d the operating point fell back to ngspice's transient op at slow_cold
in ac_fast (at the level 50 mV above the handover, for the level's own op and for one of its AC
analyses), ac_slow and cm, and at ff, bcs, 2.7 V, -40 C in ac_fast. Every level still passed the
benches' checks: the input within 0.1 mV of its level, out within 0.1 V of the input, and the pair
current of the AC analyses' operating points within 0.1% of the checked op. That last check first
covered only the current run's AC analysis; it now covers both, and double_injection.inc stops
the run when either AC analysis leaves no sweep of its own.
