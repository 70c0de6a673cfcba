# The class-AB branch current follows the input pair

The branch is now held. The NMOS tail is returned to the folding nodes by a PMOS mirror (attempt 2 below, with its devices at L = 0.5u as in note input_gm_handover), and the class-AB core was changed to keep the margin that the held branch cost and to hold Iq against MON's drain-induced barrier lowering (note classab_high_rail). The rows iq_cm_fast, iq_cm_slow and idd_cm_fast, which stood pending after the four attempts below, are met at every corner with that design, whose attempts are recorded in note classab_high_rail. The sections below describe the circuit before that change.

The NMOS pair draws its tail from the top folding nodes nfold_l and nfold_r, so each summing branch carries the top source's current less half the NMOS tail. In fast mode at typ that is 100 uA with the PMOS pair alone and 55 uA with the NMOS pair alone. The class-AB pair sits in the right branch, and with less branch current both translinear loops raise Iq. The idle bench now reads Iq (the mean of the MOP and MON currents) and the fast-mode supply current at a common mode of 0.3 V, mid-supply and VDD - 0.3 V, with the load returned to the input level so that the output pair carries no load current. The spread is the largest deviation from the mid-supply value.

## Figures as built

`signoff sim signoff/hebrailamp.toml idle --corner typ`, circuit of commit dcaf0a5 with the new idle bench:

| Mode | Iq at 0.3 V (uA) | Iq at mid-supply (uA) | Iq at VDD - 0.3 V (uA) | Spread |
|---|---|---|---|---|
| fast | 394.8 | 452.4 | 757.9 | 67.5% |
| slow | 115.2 | 140.5 | 263.5 | 87.5% |

The fast-mode supply current is 0.824 mA, 0.881 mA and 1.189 mA at the three levels (spread 34.9%).

## Attempts to hold the branch current

Each attempt was run on the schematic with the extracted core (`signoff sim signoff/hebrailamp.toml BENCH --corner CORNER`). Attempts 1 to 3 miss the phase margin row at the handover, and attempt 4 the settling model, so none is kept.

1. The top sources carry an extra half NMOS tail. A 0.95u/2u output of the handover mirror sinks from the top sources' diode line bpt (a new port of hebrailamp_input and hebrailamp_summing), so each top source rises from 100 uA to 150 uA while the NMOS pair works. At typ the branch stays within 2% and Iq at 3.0 V falls from 758 uA to 507 uA (fast mode). The other rows suffered. pm_fast is 54.97 degrees at the fast corner (handover, 53.6 MHz), the settling time at the slow corner grows from 83 ns to 149.6 ns, and startup at typ stops with a too small time step in the 1 ms ramp. The top sources' large gates on a 10 uA diode make a slow line, so the extra current arrives long after the NMOS tail has moved. At the fast process, 125 C and 2.7 V the top source at 202 uA kept 0.38 V against a V_DSsat of 0.32 V.
2. A PMOS mirror inside hebrailamp_input returns the NMOS tail to the folding nodes. A 5u/2u output of the handover mirror feeds a diode (30u/1u), and two 60u/1u outputs each source half the NMOS tail into nfold_l and nfold_r. The branch then stays within 1% at every common mode at typ, and settling is back to 70.0 ns at slow and 82.5 ns at slow_cold. pm_fast at the fast corner is 54.15 degrees at the handover (54.2 MHz), and 55.8 degrees at skew_hot.
3. The return current at a third of the NMOS tail (outputs of 20u/1u). pm_fast at the handover is 63.6 degrees at the fast corner but 56.9 degrees at skew_hot, against 62.3 degrees or more before. The branch falls to about 70 uA with the NMOS pair alone, and Iq at 3.0 V is 656 uA at typ in fast mode (spread 45%, 60% in slow mode).
4. A second current switch squares the NMOS tail. It holds the phase margin but slows the step that crosses the handover, and was taken out (below). Attempt 2 is the base, so the branch stays held. The margin is won back at the input stage, as described below, but the force row at VDD - 0.3 V is missed in slow mode.

## Why the margin falls

Attempt 2 was repeated with the return devices' gates held at their DC level through 1 GOhm and 1 uF, so that they carry their current but no signal. The handover still gives 53.5 MHz and 55.0 degrees at the fast corner, so the operating point sets the loss, not the return path. With the return devices at zero, a third, two thirds and all of the NMOS tail, the handover gives 69.6, 59.4, 55.1 and 55.0 degrees (41.4, 45.7, 52.7 and 53.5 MHz).

The loop gain at the handover is 34.8 dB at 1 MHz in both cases, against 32.2 dB at mid-supply. The two pairs together give about 35% more gm at the handover than one pair does. As built, the gain at 10 MHz is 13.2 dB and the phase -103.6 degrees, against 14.8 dB and -95.8 degrees with the branch held. The collapsed branch puts a doublet below 10 MHz that brings the crossover back to 41 MHz, and so it hides the gm peak at the handover. The branch can only be held once the input stage keeps its gm flat through the handover. That is the same peak that the stretch row ugb_cm_flat records.

## Flat gm through the handover (attempt 4)

With the branch held, the handover has to give about the gm of one pair. We saved the gm of XMP1 and XMN1 over a DC sweep of the common mode, added to the ac_fast and ac_slow decks of each corner (build/a4/try.py, run folders build/a4/v_F4_*). In attempt 2 at the fast corner the sum is 785 uS with the PMOS pair alone, 857 uS with the NMOS pair alone and 1040 uS at its peak. Both pairs run in moderate inversion, where gm grows more slowly than the current, so two pairs at half the tail each give more gm than one pair at the whole tail.

In attempt 4 the NMOS tail follows the square of the switched share instead of the share itself, because that keeps gm_p + gm_n close to one pair's gm for the inversion level of these pairs. A quarter of the switched tail (XMNC) is mirrored up (XMPT0, XMPT1) into a second current switch. There a replica of the input pair at a quarter of its width (XMR1, XMR2, gates on inp and inn) competes with XMSW2, whose gate is on vsw as well. The share that XMSW2 takes is about the share that XMSW takes, so the current into the diode XMNM5 is the switched tail times that share again. XMNM2 mirrors it into the NMOS tail. XMSW2 (8u) is a little narrower than a quarter of XMSW, so it takes over slightly later and the NMOS pair does not start too early. XMNM2 is sized so that the NMOS pair alone comes close to the PMOS pair alone in fast mode (92 uA of tail against the PMOS pair's 100 uA at the fast corner). The return mirror of attempt 2 now copies the NMOS tail from nmir2 (XMNM3), so the branch is still held.

The sum of the pairs' gm, from the same sweeps with attempt 4:

| Corner | Mode | PMOS pair alone (uS) | NMOS pair alone (uS) | Largest (uS) | Smallest (uS) |
|---|---|---|---|---|---|
| typ | fast | 631 | 678 | 679 | 597 |
| slow | fast | 510 | 556 | 556 | 478 |
| fast | fast | 785 | 811 | 835 | 749 |
| skew_hot | fast | 628 | 679 | 679 | 594 |
| typ | slow | 237 | 285 | 285 | 212 |
| fast | slow | 309 | 362 | 362 | 284 |

The peak of 33% over the PMOS pair at the fast corner falls to 6% (3% over the NMOS pair). In slow mode the NMOS pair alone gives 17% to 20% more gm than the PMOS pair, because the quartered currents put the two pairs at other inversion levels, and the handover dips 8% to 11% below the PMOS pair.

Figures of `signoff sim signoff/hebrailamp.toml BENCH --corner CORNER --out build/a4/f4_BENCH_CORNER`, schematic with the extracted core, circuit of build/attempt_4.patch:

| Corner | pm_fast (deg) | ugb_fast (MHz) | pm_slow (deg) | ugb_slow (MHz) | settle (ns) | ratio_high_fast | ratio_high_slow | ratio_fast | ratio_slow | offset_span (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| typ | 69.5 | 30.1 | 71.2 | 9.43 | 61.1 | 0.354 | 0.292 | 0.443 | 0.413 | 0.122 |
| slow | 72.7 | 20.8 | 71.6 | 6.42 | 98.6 | 0.394 | 0.365 | 0.446 | 0.448 | 0.167 |
| slow_cold | 70.5 | 24.4 | 71.3 | 7.71 | 110.8 | 0.395 | 0.352 | 0.311 | 0.365 | 0.105 |
| fast | 62.2 | 41.2 | 66.7 | 13.8 | 49.1 | 0.331 | 0.246 | 0.446 | 0.395 | 0.090 |
| skew_hot | 61.4 | 29.0 | 62.6 | 9.83 | 75.9 | 0.400 | 0.373 | 0.438 | 0.450 | 0.139 |
| fast_wcs_cold | 75.1 | 33.9 | 75.0 | 10.2 | 74.9 | 0.319 | 0.234 | 0.439 | 0.386 | 0.097 |

| Corner | Iq at 0.3 V, mid-supply, VDD - 0.3 V, fast mode (uA) | iq_spread_fast_pct | iq_spread_slow_pct | idd_spread_pct |
|---|---|---|---|---|
| typ | 394.8, 452.4, 495.5 | 12.7 | 18.8 | 23.5 |
| slow | 404.7, 445.4, 470.1 | 9.2 | 11.9 | 20.4 |
| slow_cold | 231.0, 259.5, 276.2 | 11.0 | 15.1 | 23.3 |
| fast | 410.9, 482.8, 537.3 | 14.9 | 24.2 | 25.4 |
| skew_hot | 541.7, 592.4, 619.8 | 8.6 | 11.2 | 18.8 |
| fast_wcs_cold | 346.8, 411.7, 463.8 | 15.8 | 26.7 | 26.3 |

At typ the function error is 0.61 mV, the swing errors are 0.31 mV (high) and 0.63 mV (low), and start-up takes 0.64 us (0.77 us at slow_cold). The swing_high row reads "not measured" at typ, because the checker takes 0.31 mV against a 10 mV limit for a figure in the wrong unit. The ugb_cm_flat stretch row stays missed at every corner (25% to 58%). Near the low rail the loop is faster with the same input gm (56.7 MHz at 0.3 V against 41.2 MHz at mid-supply at the fast corner, both with the PMOS pair alone), so that spread comes from the stages after the input pairs.

Every phase margin is now above 61 degrees at the four common modes of the bench. The lowest ugb_fast is 20.8 MHz at the slow corner, at mid-supply, where the PMOS pair alone sets it. Attempt 2 read 23.4 MHz there only because the NMOS pair already added about 13% of gm at 1.35 V. The rising step of the settling bench crosses the handover at the slow corners, and there the squared NMOS tail makes the total tail smaller for a while, so settling grows from 70.0 ns to 98.6 ns at slow and from 82.5 ns to 110.8 ns at slow_cold.

Attempt 4 went into the circuit at commit 732ca7c and was taken out again after the whole sign-off run of commit 16b4006 (`.ci/run` on a clean clone). Its rising step, which crosses the handover at the 2.7 V corners, settles far slower than the falling one: 75.9 ns against 40.9 ns at skew_hot, 98.6 ns at slow and 110.8 ns at slow_cold, against 42 ns to 83 ns before. The squared share makes the total tail dip by up to a quarter in the middle of the handover, and the small currents of the second switch's chain follow the common mode slowly. The error model has neither, so the locked row model_settling failed at three corners (28.4% at slow, 29.1% at slow_cold and 48.9% at skew_hot, limit 15%). Slowing the amplifier's large-signal response to hold its quiescent current is the wrong trade, so the branch still collapses above the handover. The same run also missed the project's force row at VDD - 0.3 V in slow mode with attempt 4 (0.246 at fast, 0.234 at fast_wcs_cold), because MOP with 0.3 V across it turns off too far while sinking 3 mA once the branch is held. Returning less of the NMOS tail only traded it against the Iq spread (0.244 and 0.247 at fast_wcs_cold with XMNM3 at 85% and 80% of its size). A held branch therefore needs, besides a flat gm, a handover whose tail does not dip and a class-AB control that keeps MOP on at the high rail, which belongs to the drawn core's next redraw.

Two steps on the way did worse. A current sink on nmir (30 uA, a dead zone of a third of the tail) lowered the peak to 12% but left a 21% dip before the NMOS pair starts, and settling at slow grew to 87.2 ns (build/a4/b30_settle_slow). The first form of the second switch took an eighth of the switched tail and ran its mirrors at L=2u. Its small currents charged them so slowly that settling took 131.2 ns at slow and 138.8 ns at slow_cold (build/a4/v1k_settle_slow, build/a4/v1k_settle_slow_cold). With a quarter of the tail and L=1u it takes 98.6 ns.

## The output pair alone

With the branch held (attempt 2, typ), Iq still moves with the output level. The low side takes no part in the handover, and there Iq is 12.7% below mid-supply in fast mode and 18% below in slow mode. At VDD - 0.3 V it is 12.6% and 23% above. MON has 0.3 V across it at the low level, and 3.0 V at the high one, and its channel-length modulation and DIBL move its current at the gate voltage that the loop sets. The effect is larger in slow mode, where the output devices run nearer weak inversion. With the branch held, the fast-mode supply current also rises by the NMOS tail (90 uA) at VDD - 0.3 V, because that current is no longer taken out of the branches. A 15% bound on these spreads cannot hold in slow mode, nor for the supply current, from the summing stage alone.

## Force at VDD - 0.3 V

The force bench also runs at VDD - 0.3 V, in slow mode and then in fast mode, with the load returned to the input level. The off-device ratio there is printed as ratio_high_fast and ratio_high_slow. As built it is 0.49 to 0.58 in fast mode and 0.36 to 0.52 in slow mode over the six corners of the CI run, because the raised Iq keeps the off device well on. With the branch held (attempt 1) it fell to 0.333 and 0.247 at the fast corner and 0.321 and 0.235 at fast_wcs_cold. Sinking 3 mA turns MOP down, and with only 0.3 V across it MOP is pushed further off than at mid-supply. Holding the branch will therefore need the force row at VDD - 0.3 V checked again.

## Return from slow mode

The idle bench runs fast mode, then slow mode, then fast mode again at mid-supply, and prints the fast-mode supply current after the return over the first one (return_idd_ratio). It is 1.0000 at every corner of the CI run, and the offset after the return (offset_return_mv) matches the first one to within 1 uV.
