# The class-AB control at the high rail and the output pole

The class-AB core steers a sixth of its NMOS stack current by the output level, runs Iq a quarter higher and draws MOP at the kit's shortest length. With the class-AB branch held at every common mode (attempt 2 of note classab_branch_common_mode), MOP had turned off too far at VDD - 0.3 V while sinking 3 mA in slow mode, the loop's phase margin at the handover sat under 55 degrees at the fast corner, and Iq still moved with the output level by up to 34% in slow mode. All three come from the output pair, and mostly from MON's drain-induced barrier lowering.

## The design

The core now holds three changes against main at 39b4395:

- An n-stack correction steered by the output level. XMCN (gate on out) takes 1.7 uA from dn2 once out is above about 0.7 V, and XMCP (gate on out) adds 1.7 uA to dn2 once out is below about VDD - 0.8 V. Both run from the mode-switched bias lines (XMCNS on bn, XMCPS on bp), so the correction is a sixth of the 10 uA stack current in both modes. At mid-supply both are on and cancel.
- Iq raised by a quarter for the output pole. The loops set Iq at 50 times the stack current instead of 40, with MOP and MON widened so that their density, and so their V_DSsat, stays as before.
- MOP at the kit's shortest length. MOP is 400u/0.4u in 50 fingers with XMDP1 at 8u/0.4u, so its gate carries 160 um2 of gate area instead of 200 um2 while it conducts a quarter more. MON is 190u/0.5u with XMDN1 unchanged.

| Device | Before | Now | Why |
|---|---|---|---|
| XMOP | 400u/0.5u, 40 fingers | 400u/0.4u, 50 fingers | Iq times 1.25 at the old density, less gate capacitance |
| XMON | 150u/0.5u, 15 fingers | 190u/0.5u, 19 fingers | Iq times 1.25 at the old density |
| XMDP1 | 10u/0.5u | 8u/0.4u | replica of MOP, MOP / 50 |
| XMDN1 | 3.75u/0.5u | 3.75u/0.5u | MON / 51 |
| XMCN, XMCNS | none | 3u/1u, 3.4u/4u | takes 1.7 uA from dn2 with out high |
| XMCP, XMCPS | none | 3u/1u, 3.4u/4u | adds 1.7 uA to dn2 with out low |

The Miller zero resistors and capacitors of hebrailamp_summing are unchanged. The four new devices sit in the two middle rows of the layout. Their gates join the output on a Metal4 line that reaches the nearer Metal5 strip of the output.

## Why MOP turned off at the high rail

Both loops share the branch current through MABP and MABN. At VDD - 0.3 V, MON has 3.0 V to 3.3 V across it, and its drain-induced barrier lowering makes it conduct more at the gate voltage that the NMOS loop sets. The NMOS loop then takes more of the branch through MABN, and Iq rises. When 3 mA is sunk, MABP takes the whole branch, so the share that MABP carried at rest sets how far MOP turns down. In the base at the fast corner, slow mode, Iq at VDD - 0.3 V was 214 uA against 161 uA at mid-supply (+33%), while MOP's current with 3 mA sunk fell only from 64 uA to 56 uA. The ratio fell from 0.39 to 0.26 mostly because Iq rose.

A single hv device at the quiescent current (typ, W/L of MON, gate voltage held) shows the effect. Its current at 0.3 V and at 3.0 V over the current at 1.65 V is 0.64 and 1.47 at 140 uA with L = 0.5u, 0.75 and 1.27 with L = 0.7u, and 0.83 and 1.16 with L = 1u. A PMOS of MOP's size at 0.5u gives 1.07 and 0.92 (a stand-alone ngspice deck of one device, not a project bench). MON sets the spread, and the correction above counters it in the loop that compares MON with XMDN1.

## Attempts

Every run is `signoff sim signoff/hebrailamp.toml BENCH --corner CORNER --out /work/runs/classab/FOLDER`, from a copy of the tree with the sizes of that attempt and the class-AB core extracted from its own layout. The figures of the cm bench are the least phase margin over its levels, fast mode and slow mode.

Base, main at 39b4395:

| Figure | fast | fast_wcs_cold | typ | skew_hot |
|---|---|---|---|---|
| ratio_high_slow / ratio_high_fast | 0.262 / 0.347 | 0.249 / 0.336 | | |
| ratio_slow / ratio_fast | 0.395 / 0.446 | 0.386 / 0.439 | | |
| pm_cm, fast / slow mode (deg) | 53.5 / 61.0 | | | 54.8 / 56.4 |
| Iq spread fast / slow mode, supply spread (%) | | 17.8 / 34.2 / 23.1 | 12.7 / 23.5 / 19.9 | |
| largest fast-mode supply current (mA) | | | 1.056 | |

Runs force_base_fast, force_base_fast_wcs_cold, idle_base_typ, base_idle_fast_wcs_cold, and the cm runs of the base in /work/runs/loop (cm_a2_fast, cm_b_skew_hot).

1. The Miller zero resistor alone (XRZ1 and XRZ2 at 1.6, 3.0 and 3.8 kOhm, base core). The fast-mode margin at the fast corner fell from 53.5 to 50.5, 48.7 and 35.2 degrees, while the slow-mode margin rose with the resistor (56.9, 65.6 and 69.6). The 2.2 kOhm of the base is the best for fast mode (runs rz_v3_cm_fast, rz_v1_cm_fast, rz_v2_cm_fast). Not kept.
2. Iq times 1.26 at 0.5u (MOP 500u, MON 190u). 55.9 / 62.4 degrees at fast and 58.1 / 58.1 at skew_hot, but the largest supply current at typ became 1.189 mA, because Iq still rose at VDD - 0.3 V (runs e_v1_cm_fast, e_v1_cm_skew_hot, e_v1_idle_typ). Not kept.
3. MON at a longer length for less barrier lowering. At 1u (300u, XMDN1 7.5u/1u) the spreads at typ were 5.7% and 7.4% for Iq and 14.6% for the supply, but the fast-mode margin at the fast corner fell to 43.2 degrees, because MON's gate capacitance rose fourfold. A zero resistor of 1.1 kOhm or 0.65 kOhm on the gn side made it worse (42.2 and 39.9). At 0.7u (210u) it was 49.9 degrees, with spreads of 8.6%, 12.0% and 16.5% (runs e_v2_idle_typ, e_v2_cm_fast, e_v2a_cm_fast, e_v2b_cm_fast, e_v4_idle_typ, e_v4_cm_fast). Not kept.
4. A narrower XMDP2 and a wider XMDN2 (10u and 4.4u, from 12u and 4u), so that MABP carries more of the branch at rest. ratio_high_slow rose to 0.313 at fast and 0.298 at fast_wcs_cold, but the slow-mode Iq spread at typ stayed at 20.7% (runs e_v5_force_fast, e_v5_force_fast_wcs_cold, e_v5_idle_typ). Not kept, since the correction below mends both.
5. The n-stack correction at an eighth of the stack current (1.3 uA each way). At typ the spreads fell to 3.8%, 10.0% and 12.4%, and ratio_high_slow rose to 0.298 at fast and 0.284 at fast_wcs_cold. At fast_wcs_cold the slow-mode Iq spread was still 18.3% and the supply spread 16.2% (runs c1_idle_typ, c1_force_fast_wcs_cold, c1b_force_fast, c1b_idle_fast_wcs_cold, c1b_cm_fast). The margin at the fast corner stayed at 53.4 degrees.
6. The correction at 2.4 uA taken and 1.8 uA added. The spreads were 5.8%, 1.1% and 10.7% at typ and 0.8%, 10.6% and 13.5% at fast_wcs_cold, ratio_high_slow 0.339 at fast and 0.325 at fast_wcs_cold (runs c2_idle_typ, c2_idle_fast_wcs_cold, c2_force_fast, c2_force_fast_wcs_cold). With Iq raised on top of it, the margin at the fast corner was 54.2 degrees at Iq times 1.2 and 55.2 at Iq times 1.33 (57.2 at skew_hot), and a zero resistor split 1.8 / 2.6 kOhm either way gave 53.9 and 53.5 (runs w2_cm_fast, w6_cm_fast, w6_cm_skew_hot, w4_cm_fast, w5_cm_fast).
7. MOP at 0.4u and MON at 0.45u, Iq times 1.33. The margin rose to 59.6 / 64.4 degrees at fast and 60.3 / 59.3 at skew_hot (runs w7_cm_fast, w7_cm_skew_hot), because the output devices' gates carry less capacitance for their gm. MON at 0.45u has more barrier lowering, so the slow-mode Iq spread at fast_wcs_cold was 14.8%. A correction of 2.4 uA each way (runs f1_*) brought it to 9.7% but over-corrected in fast mode at 2.7 V and 125 C (14.5% at skew_hot, 14.3% at slow), and 2.1 uA each way (runs g1_idle_*) left 13.4% at fast_wcs_cold and 12.2% at skew_hot.
8. MON back at 0.5u with the correction at a sixth (runs g2_*, g3_*, h_*) and Iq times 1.33 (commit b5423d9). Every row held at every corner run, but the largest fast-mode supply current at typ was 1.120 mA (run h_idle_typ), above the 1.1 mA that this change may spend. Iq times 1.25 is kept.

The spread that the correction counters depends on temperature and mode. It is largest in slow mode at the cold corners (34.2% at fast_wcs_cold for the base, run base_idle_fast_wcs_cold) and smallest in fast mode at 2.7 V and 125 C, where 2.4 uA each way already took Iq 14.5% below its mid-supply value at VDD - 0.3 V (run f1_idle_skew_hot). A fixed share of the stack current holds both within about 11% at a sixth. A larger share over-corrects the hot corners in fast mode, and a smaller one leaves the cold corners in slow mode.

## Figures as kept

Commit e3fa30d, runs i_BENCH_CORNER in /work/runs/classab, class-AB core extracted. The input stage is that of the base.

| Corner | ratio_high_slow / ratio_high_fast | ratio_slow / ratio_fast | Iq fast mode at 0.3 V, mid-supply, VDD - 0.3 V (uA) | Iq slow mode (uA) | iq_cm_fast / iq_cm_slow / idd_cm_fast (%) | idd_fast / largest (mA) |
|---|---|---|---|---|---|---|
| typ | 0.358 / 0.419 | 0.431 / 0.449 | 580.8, 574.4, 542.6 | 171.9, 177.6, 180.4 | 5.5 / 3.2 / 8.4 | 1.005 / 1.090 |
| slow | 0.439 / 0.417 | 0.458 / 0.448 | 591.8, 559.1, 504.5 | 167.4, 160.8, 150.6 | 9.8 / 6.3 / 5.4 | 1.012 / 1.067 |
| slow_cold | 0.417 / 0.322 | 0.363 / 0.315 | 336.1, 329.0, 310.4 | 94.3, 95.4, 95.3 | 5.6 / 1.1 / 10.0 | 0.644 / 0.708 |
| fast | 0.308 / 0.401 | 0.418 / 0.452 | 606.0, 618.4, 604.7 | 188.6, 206.1, 224.0 | 2.2 / 8.7 / 10.7 | 1.072 / 1.187 |
| skew_hot | 0.444 / 0.405 | 0.457 / 0.446 | 790.6, 743.0, 666.2 | 222.6, 213.0, 197.9 | 10.3 / 7.1 / 3.9 | 1.376 / 1.429 |
| fast_wcs_cold | 0.294 / 0.388 | 0.410 / 0.454 | 512.6, 527.4, 522.1 | 161.0, 177.8, 196.8 | 2.8 / 10.7 / 11.3 | 0.906 / 1.008 |

| Corner | pm_cm fast / slow mode (deg) | ugb_cm fast / slow mode (MHz) | pm_fast / ugb_fast | pm_slow / ugb_slow |
|---|---|---|---|---|
| fast | 58.9 / 64.3 | 40.1 / 13.1 | 59.4 / 44.1 | 64.3 / 14.0 |
| skew_hot | 59.3 / 59.5 | 28.0 / 10.2 | 60.4 / 32.8 | 60.9 / 10.6 |

Settling at slow_cold is 84.2 ns (settle_fast), the model's settling error at skew_hot 1.00% (model_settling), and the swing errors 0.33 mV and 0.59 mV at typ and 0.22 mV and 0.50 mV at slow_cold (swing_high, swing_low). The fast-mode supply current at typ is at most 1.090 mA over the three levels, and idd_fast at skew_hot is 1.376 mA against 1.223 mA for the base (run base_idle_skew_hot). The largest supply current at skew_hot, 1.429 mA (1.391 mA for the base), is printed by the idle bench at every corner, but the row idd_cm_max_fast holds it at typ only.

With the same bench moved to a common mode of 0.3 V (a copy of the force deck with the second level at 0.3 V, not a project bench), MON with 3 mA sourced keeps 0.392 of Iq in fast mode and 0.416 in slow mode at the fast corner, and 0.394 and 0.419 at fast_wcs_cold. The base gave 0.312, 0.354, 0.316 and 0.360 there (runs lowrail_final_force_* and lowrail_base_force_*).

The planted fault miller_half still fails pm_fast, at 38.7 degrees at fast and 43.3 at skew_hot (runs fault_miller_ac_fast_fast and fault_miller_ac_fast_skew_hot, on a copy of the tree with the patch applied).

The cm bench at the other corners gives 66.8 / 67.8 degrees at typ, 71.6 / 68.9 at slow, 68.6 / 68.9 at slow_cold and 70.8 / 73.8 at fast_wcs_cold, and the least fast-mode UGB at the slow corner is 20.5 MHz, against 19.99 MHz for the base (runs x_cm_CORNER). Start-up takes 0.65 us at typ and 0.77 us at slow_cold, and the function error at typ is 0.58 mV (runs x_startup_typ, x_startup_slow_cold, x_func_typ).

The other corners of the locked loop rows (runs y_BENCH_CORNER):

| Corner | pm_fast / ugb_fast (deg, MHz) | pm_slow / ugb_slow (deg, MHz) | settle_fast (ns) | model_settling (%) |
|---|---|---|---|---|
| typ | 67.8 / 32.4 | 68.7 / 9.88 | 63.8 | 4.17 |
| slow | 73.0 / 23.6 | 70.6 / 6.78 | 71.0 | 4.28 |
| slow_cold | 69.2 / 27.5 | 68.9 / 8.14 | 84.2 | 4.03 |
| fast | 59.4 / 44.1 | 64.3 / 14.0 | 50.4 | 3.69 |
| skew_hot | 60.4 / 32.8 | 60.9 / 10.6 | 45.4 | 1.00 |
| fast_wcs_cold | 70.8 / 35.1 | 73.8 / 10.4 | 76.4 | 5.99 |

The fast and skew_hot rows and settle at slow_cold repeat the runs i_BENCH_CORNER above. The swing errors at fast and skew_hot are 0.27 / 0.37 mV and 0.46 / 0.86 mV. The input noise at 100 kHz is 27.21 nV/rtHz at typ and 36.60 at slow, as for the base (runs y_noise_typ, y_noise_slow, base_noise_typ, base_noise_slow).

On 8 mismatch samples at typ (runs mc_idle_typ and mc_force_typ), the Iq spreads stay within 4.7% to 5.6% in fast mode and 2.2% to 5.4% in slow mode, and the supply spread within 7.8% to 9.1%. Iq itself moves with a sigma of 37 uA, so the largest fast-mode supply current spans 0.99 mA to 1.15 mA. ratio_high_slow spans 0.299 to 0.396 against 0.358 without mismatch.

The margins at the handover were read on the base input stage. A flatter input gm through the handover lowers the crossover there and adds margin.
