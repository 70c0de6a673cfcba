# The bottom mirror's flicker set the input noise

The noise bench (`benches/noise.sp`) now runs fast mode and then slow mode at mid-supply in unity
gain, and prints en_100k_nv as the worse of the two, with en_fast_nv and en_slow_nv beside it. For
each mode it splits the input-referred density at 100 kHz into the bottom mirror (XNB1 and XNB2,
with its flicker part), the top sources (XMT1, XMT2), the PMOS pair, the NMOS pair and the rest,
each the power sum of its two devices. It also prints V_DS less V_DSsat of the right-hand stacks
(XNB2 and XNC2 under V_GS(MON), XMT2 and XMC2 under V_SG(MOP)) at the same operating point.

## Before

With the mirror at w=100u l=2u (WL 200 um2 a device) the bench gave, in nV/rtHz:

| corner | fast mode | slow mode | mirror, fast (flicker) | mirror, slow (flicker) |
|---|---|---|---|---|
| typ | 18.85 | 27.21 | 14.70 (11.58) | 19.96 (12.78) |
| slow | 22.50 | 36.59 | 17.31 (13.41) | 26.77 (16.47) |
| slow_cold | 16.31 | 24.23 | 12.42 (9.61) | 17.39 (10.85) |
| fast | 14.69 | 20.42 | 11.38 (9.05) | 14.89 (9.84) |
| skew_hot | 18.93 | 32.67 | 14.42 (11.52) | 24.20 (15.89) |
| fast_wcs_cold | 15.20 | 21.71 | 11.68 (9.10) | 15.72 (10.05) |

At slow in fast mode the top sources gave 10.4 and the PMOS pair 9.0. In slow mode the pair and
the fold run at a quarter of the current, so their thermal noise dominates: top sources 19.1 and
PMOS pair 15.1 at slow. Runs: `signoff sim signoff/hebrailamp.toml noise --corner C` on the
bench above with the mirror of commit dcaf0a5 (folder build/b0, since overwritten).

The phase margin rows at the start were 62.3 degrees (pm_fast, skew_hot), 64.0 (pm_fast, fast),
61.2 (pm_slow, skew_hot) and 65.1 (pm_slow, fast), from
`signoff sim signoff/hebrailamp.toml ac_fast ac_slow --corner skew_hot,fast` (folder build/ac0).

## Attempts

Each attempt was run with the noise bench at the six locked corners and with ac_fast and ac_slow
at skew_hot and fast, on the working tree with the change alone.

1. Mirror area four times larger at the same density (w=200u l=4u, XNCA at w=3.6u l=4u so that the
   triode drop still follows the mirror). Fast mode fell to 12.4 to 19.2 nV/rtHz (19.2 at slow)
   and slow mode to 18.4 to 33.6. The phase margin fell to 51.8 degrees (pm_fast, skew_hot) and
   49.1 (pm_slow, skew_hot), against 55. The mirror's gate capacitance grows with its area, and
   the pole-zero pair at fln moved from above 100 MHz to near the fast-mode UGB, and close to the
   slow-mode UGB, where the mirror's gm is a third. Rejected.
2. Source degeneration, 1 kOhm of rppd (w=4u l=15u) under XNB1 and XNB2, 0.146 V at 146 uA with
   gm R near 1.1, and a 14.5 times larger rppd under XNCA so that the cascode bias followed. Fast
   mode gave 11.1 to 17.5 nV/rtHz and the mirror fell from 14.7 to 6.1 at typ. Slow mode gave 18.0
   to 32.5, because without a mode signal in this block the resistor cannot be switched, and at a
   quarter of the current it drops only 37 mV. Three things failed. fln rose by the resistor's
   drop, so MFN in the class-AB block, whose gate stack is a replica of an undegenerated mirror,
   fell to 0.4 uA and MFP took the whole left branch (the fault described in the floating source
   note). XNC2 was left at -0.003 V of margin at skew_hot and 0.053 V at slow. The phase margin fell
   to 55.0 degrees (pm_fast, skew_hot) and 54.7 (pm_fast, fast). Rejected. A probe with the same
   resistor also under XMDN1F of the class-AB block (schematic, not kept) brought MFN back but
   gave 56.4 degrees at skew_hot, and the fast corner's transient op failed in ac_fast.
3. Mirror area 3.24 times larger (w=180u l=3.6u, XNCA at w=3.2u l=3.6u), with the Miller zero
   resistors XRZ1 and XRZ2 raised from about 2.2 kOhm (l=17u) to about 3.6 kOhm (l=28u). At
   l=25u the slow-mode margin at skew_hot was 54.5 degrees, and at l=32u the fast-mode margin at
   the fast corner with the input at 0.3 V fell to 56.5 degrees.

## Attempt 3 in figures

Attempt 3, the netlist of commit 95d9845, gives in nV/rtHz:

| corner | fast mode | slow mode | mirror, fast (flicker) | mirror, slow (flicker) |
|---|---|---|---|---|
| typ | 16.14 | 24.92 | 11.05 (6.48) | 16.75 (7.11) |
| slow | 19.48 | 33.84 | 13.18 (7.50) | 22.83 (9.15) |
| slow_cold | 14.15 | 22.34 | 9.45 (5.40) | 14.71 (6.05) |
| fast | 12.56 | 18.60 | 8.49 (5.08) | 12.32 (5.49) |
| skew_hot | 16.29 | 29.76 | 10.75 (6.44) | 20.13 (8.84) |
| fast_wcs_cold | 13.12 | 19.92 | 8.84 (5.10) | 13.19 (5.60) |

Runs: `signoff sim signoff/hebrailamp.toml noise --corner typ,slow,slow_cold,fast,skew_hot,fast_wcs_cold`
(folder build/a3). Fast mode is under 20 nV/rtHz at every corner, with the least margin at slow.
The 15 nV/rtHz goal is met only at slow_cold, fast and fast_wcs_cold.

The other rows at the same netlist:

| check | figure | run |
|---|---|---|
| pm_fast | 59.6 degrees at skew_hot, 63.1 at fast, 59.6 to 71.5 over the six corners | ac_fast, six corners, build/a3acall |
| pm_slow | 56.0 degrees at skew_hot (handover), 64.1 at fast, 56.0 to 73.4 | ac_slow, six corners, build/a3acall |
| ugb_fast, ugb_slow | at least 24.4 MHz and 6.3 MHz (slow) | as above |
| settle_fast | 75.8 ns at slow | settle --corner slow, build/a3settle |
| swing, func, startup | 0.43 and 0.61 mV, 0.59 mV, 0.72 us at typ | build/a3typ |
| swing at slow_cold | 0.32 and 0.50 mV | build/a3sw1 |
| swing at ff, 125 C, 2.7 V | 0.58 and 0.81 mV | `--corner fast --at vdd=2.7 --at temp=125`, build/a3sw2 |

The cascode margins at mid-supply stay where they were, because the mirror keeps its density:
XNB2 0.049 V and XNC2 0.455 V at slow_cold in fast mode (0.047 V and 0.460 V before), and at the
hot fast crossing XMT2 0.099 V and XMC2 0.080 V in fast mode (noise bench,
`--corner fast --at vdd=2.7 --at temp=125`, build/a3x). In slow mode XNB2 sits at its saturation
edge at every corner (-0.011 V at slow), as before (-0.014 V).

pm_slow at skew_hot keeps only 1 degree over its limit, with the summing block still a schematic
whose wire loads are estimates.

## Decision

Attempt 3 was not kept, and the mirror and zero of commit dcaf0a5 stand (reverted after commit
61117e4). It brings fast mode under 20 nV/rtHz, but the row is judged on the worse mode, and slow
mode stays out of reach with or without it (next section). In exchange it leaves pm_slow 1 degree
over its locked limit before the summing block is drawn, and it doubles the UGB spread over the
common mode (below), which the distortion at high frequency follows. A locked row's margin is
worth more here than a stretch figure that the row still misses. Degeneration (attempt 2) is the
stronger fix for fast mode, but it needs a mode signal in the summing block for slow mode and the
same resistor under MFN's replica stack in the drawn class-AB core, so it waits for the core's
next redraw. The stretch row stays in signoff/pending with the best figures above.

## Slow mode is out of reach

Slow mode stays over 20 nV/rtHz at typ (24.9), slow (33.8), slow_cold (22.3) and skew_hot
(29.8). Taking the mirror's power out of the slow-mode total still leaves 18.4 nV/rtHz at typ,
25.0 at slow and 21.9 at skew_hot from the top sources, the PMOS pair and the rest. Those devices
run at a quarter of the fast-mode current, their noise is mostly thermal, and the top sources
have no headroom for a lower gm/Id. No change to the mirror alone can bring slow mode under the
limit at slow or skew_hot. The fast-mode figures show what the same devices give at the full
current (19.5 at slow), so the limit in slow mode needs close to the fast-mode current in the
input pair and the fold.

The lower Miller zero widens the fast-mode UGB spread over the common mode (stretch row
ugb_cm_flat, at most 20%): 61.1% at typ and 50.3% at skew_hot, against 30.5% and 47.3% with the
mirror and zero of commit dcaf0a5 (`signoff sim signoff/hebrailamp.toml cm --corner typ,skew_hot`,
folders build/cm1 and build/cm0). With the input and output near 0.5 V, where MON sinks the load
current, the UGB rose from 36.7 MHz to 43.7 MHz at typ, while the mid-supply and top points rose
less.
