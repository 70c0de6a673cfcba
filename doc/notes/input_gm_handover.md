# Input gm through the handover

With the class-AB branch held (attempt 2 of the note "The class-AB branch current follows the input pair"), the loop's least phase margin over the common mode fell below 55 degrees at the fast and skew_hot corners, and the least fast-mode UGB at the slow corner fell to 19.99 MHz at VDD - 0.2 V. Four features of the input stage set these figures:

- In the handover both pairs run at part of the tail in moderate inversion (gm/Id 14 to 16), so the sum of their gm peaks 27% to 33% above the PMOS pair alone.
- The NMOS pair's path had a pole of its own. Above the handover the PMOS pair's tail leaves the bottom mirror, whose current falls from 145 uA to 100 uA at typ. fln falls with it, XMFN of the floating source then takes nearly all of the left branch, and XMFP starves (16 uA against 76 uA with the PMOS pair alone, at skew_hot). flp becomes a node of about 5 kOhm, and the NMOS pair's half-signal on the left passes through it.
- The NMOS pair alone gave 9% (fast) to 15% (slow, skew_hot) more gm than the PMOS pair alone. Its source sits about 1 V above its bulk, which lowers its slope factor.
- The tail return mirror (XMPR, XMPR1, XMPR2) turned on 10 ns to 15 ns after the NMOS tail in the rising step of the settling bench, which crosses the handover at the 2.7 V corners.

The circuit keeps only the fast return mirror (attempt 2 below). The bottom hold and the NMOS tail at 0.97 (attempt 7) were worked out on the base class-AB core and were not kept once the class-AB change of note classab_high_rail came in, because that change alone brings the margins within the rows and the bottom hold breaks the supply spread row.

## Kept at integration

Both forms were run on the class-AB core of note classab_high_rail (main at dbc436b with the input stage of each form, runs v1_BENCH_CORNER and v2_BENCH_CORNER under /work/runs/loop/):

| Figure | Short return mirror only (kept) | With the bottom hold and the NMOS tail at 0.97 |
|---|---|---|
| pm_min_deg / pm_min_deg_slow at fast | 59.58 / 64.94 | 60.06 / 66.91 |
| pm_min_deg / pm_min_deg_slow at skew_hot | 60.11 / 59.87 | 61.41 / 63.16 |
| ugb_min_mhz at slow | 20.50 | not run |
| idd_spread_pct at fast_wcs_cold | 11.71 | 17.77 (row idd_cm_fast, at most 15) |
| t_rise_ns at skew_hot | 40.15 | not run |

The rest of this note gives the work on the base class-AB core (main at 39b4395). Both pairs, the PMOS tail and the trim cells are unchanged. Every figure below is from `signoff sim signoff/hebrailamp.toml BENCH --corner CORNER --out DIR` on the schematic with the extracted core. Run folders are under /work/runs/input/, and those of the base circuit named "before" are base_BENCH_CORNER there, except the cm runs, which are cm_a2_fast, cm_b_skew_hot and cm_b_slow under /work/runs/loop/.

## Design on the base core

| Device | Before | Proposed | Reason |
|---|---|---|---|
| XMPR | 30u/1u | 20u/0.5u | return diode, a quarter of the gate area for the same W/L |
| XMPR1, XMPR2 | 60u/1u | 40u/0.5u | half the NMOS tail each into nfold_l and nfold_r |
| XMPR3, XMPR4 | none | 25u/0.5u | 0.6 of the PMOS pair's half tail each into pfold_l and pfold_r |
| XMNM2 | 20u/2u | 19.4u/2u | NMOS tail at 0.97 of the switched tail |
| XMNR | 5u/2u | 4.85u/2u | a quarter of the NMOS tail, so the branch stays held |

The bottom hold costs supply current above the handover only. At typ in fast mode the supply is 0.881 mA at mid-supply, as before, and 1.118 mA at VDD - 0.3 V against 1.056 mA before (final2_idle_typ). At skew_hot the phase margin at 2.04 V and 2.27 V, where the NMOS pair works alone, rose from 57.8 and 58.4 degrees to 62.6 and 63.5 degrees, and with the NMOS tail at 0.9 the UGB there rose by 5% for the same gm (runs C_cm_skew_hot and P23_cm_skew_hot).

The NMOS tail is a compromise. The larger it is, the higher the UGB at VDD - 0.2 V at the slow corner and the higher the gm peak in the handover at the fast corner:

| NMOS tail / switched tail | ugb_min_mhz at slow | pm_min_deg at fast | pm_min_deg at skew_hot | Runs |
|---|---|---|---|---|
| 0.9 | 19.12 | 56.15 | 57.59 | Q9_cm_CORNER |
| 0.97 | 20.16 | 55.19 | 56.78 | final2_cm_CORNER |
| 1.0 | 20.29 | 54.77 | 56.45 | Q10_cm_CORNER |

The sum gm(XMP1) + gm(XMN1) from the cm bench in fast mode (uS), the NMOS pair alone read at 3.08 V (fast) and 2.27 V:

| Corner | PMOS pair alone | NMOS pair alone, before / now | Peak, before / now |
|---|---|---|---|
| fast | 785 | 858 / 842 | 1040 / 1029 |
| skew_hot | 627 | 716 / 702 | 833 / 823 |
| slow | 510 | 587 / 575 | 670 / 661 |

## Figures

cm bench, least over the bench's levels in fast mode and slow mode:

| Corner | Figure | Before | Now |
|---|---|---|---|
| fast | pm_min_deg (at V) | 53.54 (2.63) | 55.19 (2.58) |
| fast | pm_min_deg_slow | 61.01 | 63.36 |
| fast | ugb_min_mhz | 37.47 | 40.35 |
| skew_hot | pm_min_deg (at V) | 54.77 (1.73) | 56.78 (1.63) |
| skew_hot | pm_min_deg_slow | 56.35 | 59.61 |
| skew_hot | ugb_min_mhz | 26.79 | 26.95 |
| slow | ugb_min_mhz (at V) | 19.99 (2.5) | 20.16 (2.5) |
| slow | ugb_min_mhz_slow | 6.16 | 6.44 |
| slow | pm_min_deg | 66.98 | 69.38 |

At the other three corners (before: cm_a2_typ, cm_b_slow_cold and cm_b_fast_wcs_cold under /work/runs/loop/, now: final2_cm_CORNER):

| Corner | pm_min_deg, before / now | pm_min_deg_slow, before / now | ugb_min_mhz, before / now | ugb_min_mhz_slow, before / now |
|---|---|---|---|---|
| typ | 61.63 / 63.86 | 65.14 / 68.65 | 27.81 / 29.18 | 8.67 / 9.45 |
| slow_cold | 63.79 / 65.69 | 66.48 / 67.83 | 25.47 / 25.46 | 7.71 / 7.71 |
| fast_wcs_cold | 65.29 / 66.44 | 71.31 / 74.39 | 30.20 / 33.86 | 9.34 / 10.24 |

model_settling at the other corners is 4.13% (typ), 0.49% (slow), 5.72% (fast) and 6.03% (fast_wcs_cold), runs final2_model_CORNER.

ac_fast and ac_slow, worst of their four levels:

| Corner | ugb_fast (MHz) | pm_fast (deg) | ugb_slow (MHz) | pm_slow (deg) |
|---|---|---|---|---|
| fast, before | 41.30 | 54.14 | 13.61 | 61.01 |
| fast, now | 41.31 | 55.19 | 13.80 | 63.36 |
| skew_hot, before | 31.72 | 55.79 | 9.98 | 57.40 |
| skew_hot, now | 31.72 | 57.06 | 9.98 | 59.61 |
| slow, before | 23.42 | 68.03 | 6.44 | 68.17 |
| slow, now | 23.43 | 69.59 | 6.44 | 70.36 |

Settling and the error model:

| Corner | t_rise_ns, before / now | t_fall_ns, before / now | settle_error_pct, before / now |
|---|---|---|---|
| skew_hot | 56.12 / 43.63 | 39.29 / 40.25 | 30.96 / 11.18 |
| slow | 69.77 / 68.04 | 69.96 / 70.93 | not run |
| slow_cold | 82.26 / 83.38 | 81.59 / 82.61 | 4.99 / 6.27 |

The force bench at fast_wcs_cold gives 0.439 and 0.386 at mid-supply, as before, and 0.340 and 0.252 at VDD - 0.3 V against 0.336 and 0.249 before, fast and slow mode, so offdevice_high_slow is now met there by a small margin (final2_force_fast_wcs_cold, base_force_fast_wcs_cold). The noise bench at typ gives 18.85 nV/rtHz in fast mode and 27.21 nV/rtHz in slow mode at 100 kHz, as before (final2_noise_typ, base_noise_typ), because mid-supply lies below the handover and nothing added there carries current.

The trim cells were left as they were, because the PMOS pair and its tail, which set the step at mid-supply, are unchanged. The trim bench at typ on 16 samples (final2_trim_typ) gives offset_trimmed 0.668 mV, offset_trimmed_temp 1.422 mV and offset_untrimmed 3.073 mV. The null codes lie between 11.5 and 18.4, and codes 0 and 31 leave -14.4 mV to -8.5 mV and 10.2 mV to 15.6 mV, so the range still covers the untrimmed offset. The mismatch draws follow the device list, so these 16 samples are not those of the base circuit, on whose own draws the bench gives 0.782 mV, 1.289 mV and 2.746 mV (base_trim_typ). The step, the offset from code 0 to code 31 over 31 and averaged over the samples, is 0.809 mV in fast mode and 0.810 mV in slow mode in both runs. The calibration bench at typ on its 4 samples gives 0.204 mV (final2_cal_typ).

Other locked rows on this circuit: start-up 0.65 us at typ and 0.76 us at slow_cold, function 0.61 mV at typ, swing 0.37 mV (high) and 1.01 mV (low) at slow, and settling at the fast corner 49.19 ns rising and 45.99 ns falling (final2_startup_typ, final2_startup_slow_cold, final2_func_typ, final2_swing_slow, final2_settle_fast).

## What is still missed

The rows pm_cm_fast, pm_cm_slow and ugb_cm_fast are met at the corners that were run, but the phase margin at the fast corner is short of 57 degrees, at skew_hot of 60, and the UGB at the slow corner of 21 MHz. Input gm cannot buy both. skew_hot and slow share process and temperature, and at the even levels of the cm bench the base circuit's UGB at skew_hot is 1.34 to 1.44 times that at slow, through the Miller capacitors, the zero resistors and the bias resistor at their bcs and wcs ends. The least UGB at slow lies at 0.2 V and VDD - 0.2 V, where the UGB for the same gm is 16% to 20% below that of the next level in (24.08 MHz at 0.43 V against 20.29 MHz at 0.2 V with the same 510 uS). The least phase margin at the fast corner and at skew_hot lies in the handover. A tail 11% larger (XMTAIL 200u, runs C10_cm_CORNER on attempt 4's circuit) gave 1.1 MHz more at slow but 1.9 degrees less at skew_hot and 2.4 degrees less at the fast corner. The UGB near the rails belongs to the output stage.

The supply spread above the handover grows with the bottom hold, on rows that were already missed. At typ idd_spread_pct is 26.9% against 19.9% before, iq_spread_fast_pct 13.5% against 12.7% and iq_spread_slow_pct 25.0% against 23.5% (final2_idle_typ, base_idle_typ). At fast_wcs_cold they are 30.4% against 23.1%, 19.0% against 17.8% and 36.0% against 34.2% (final2_idle_fast_wcs_cold, base_idle_fast_wcs_cold), and idd_fast_max_ma is 1.028 mA against 0.971 mA.

## Attempts

1. Pairs nearer weak inversion (attempt W, runs W_cm_fast and W_settle_slow_cold). The PMOS pair at 480u/0.5u and the NMOS pair at 240u/0.6u keep about the gate area of the pairs. At the same current the PMOS pair's gm/Id at the fast corner rises from 15.7 to 23.3 (a single device at 50 uA, ff, -40 C), so the UGB would rise by half and the phase margin fall far below the rows. The tail was therefore cut to 0.61 of its value (XMTAIL 110u) to hold the PMOS pair's gm. The handover peak then went away (795 uS with the PMOS pair alone, rising to the NMOS pair's 1024 uS to 1044 uS without an overshoot), but settling at slow_cold grew from 82.3 ns to 118.5 ns. The slew current is the tail, so at a given UGB the slew rate goes as the pairs' Id/gm, and a flatter handover costs slew in proportion. Pairs nearer weak inversion also make gm follow the tail current, which goes as 1/R squared, instead of 1/R, so the skew_hot to slow spread widens by the bias resistor's ratio (tail 133 uA at skew_hot against 98 uA at slow). The same holds for a wider NMOS pair on less tail. In single-device runs at 0.8 of the tail, a 200u/1.3u pair gives the slow corner's gm, but at the fast corner it gives 4% more gm alone and slightly more at half current, because the cold corner sits nearer weak inversion. Not kept.
2. Return mirror at L=0.5u (attempt A, runs A_settle_skew_hot, A_model_skew_hot, A_cm_CORNER). The return now lags the NMOS tail by 2 ns to 5 ns. t_rise at skew_hot fell from 56.1 ns to 47.4 ns and settle_error_pct from 31.0% to 18.3%. The least phase margin rose by 0.7 degrees at the fast corner and at skew_hot, while the UGB in the NMOS range fell by up to 6%. Kept.
3. Return mirror at half the switched tail (XMNR 10u, outputs 20u/0.5u, runs A2_settle_skew_hot and A2_model_skew_hot). 47.6 ns and 18.6%, no gain for 22 uA more at typ. Not kept.
4. NMOS tail at 0.9 of the switched tail (runs C_cm_CORNER, C_settle_CORNER, and final_BENCH_CORNER for the whole set on this circuit). 56.73 degrees at skew_hot and 55.77 at the fast corner, but 18.37 MHz at slow, and model_settling at skew_hot 17.3%. The NMOS range still lost phase to flp. Replaced by attempt 7.
5. NMOS pair at L=1.6u on the full tail (runs B_cm_CORNER, B_settle_skew_hot). 56.20 degrees at skew_hot and 55.48 at the fast corner, less than attempt 4 for less NMOS gm. Not kept.
6. NMOS tail at 0.8 with the pair at 160u/1.3u (runs E_cm_CORNER, E_settle_slow_cold). The wider pair took back more gm than intended, 56.12 degrees at skew_hot and 54.67 at the fast corner, and settling at slow_cold 84.8 ns. Not kept.
7. Bottom hold from the return mirror (runs P_cm_skew_hot, P23_cm_CORNER, Q9_cm_CORNER, Q10_cm_CORNER, Q97_cm_CORNER and the final2 runs). A diagnostic run first moved the handover down to 1.93 V at the fast corner (XRSW4 at 360 um, run D_lowhand_cm_fast). There the NMOS pair alone at 2.44 V gave 855 uS, 41.6 MHz and 58.1 degrees, while the PMOS pair alone at 2.12 V gives 783 uS, 41.2 MHz and 68.5 degrees. An AC current into each folding node at 2.04 V at skew_hot showed the left half of the NMOS pair's signal 8 to 11 degrees behind that of the PMOS pair at 30 MHz to 40 MHz, and flp at 5 kOhm. Outputs returning 1.0, 0.68 and 0.56 of the PMOS pair's half tail to pfold_l and pfold_r gave 57.88, 57.68 and 57.59 degrees at skew_hot, all with the NMOS tail at 0.9. The smallest keeps the extra supply near 60 uA at typ, and with the NMOS tail at 0.97 it returns 0.61. Kept, with the NMOS tail set again as in the table above.

The PMOS tail's own switch could carry the bottom hold without extra supply, by sending most of the switched tail to pfold_l and pfold_r through two more switch devices and only a part to nmir. The cm bench finds the handover from the current of XMSW alone, so that form was not run.
