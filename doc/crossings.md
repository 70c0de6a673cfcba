# Crossings of the specification's ranges

The locked corners tie the slow process to the low supply and the fast process to the high supply,
and they take the passives to the same side as the transistors. The specification holds every row
over any mix of process, -40 C to 125 C, 2.7 V to 3.6 V and the passives' own spread, so we run each
block's shortest bench once at the crossings that the locked corners leave out. They look for
headroom and bias faults that no locked corner shows, such as the summing stage's cascodes at fast
transistors, 125 C and 2.7 V. The runs are made outside CI and are not part of it.

| Case | Process | Temperature | Supply | Passives (res, cap, hbt) | How it is run |
|---|---|---|---|---|---|
| 1 | ff | 125 C | 2.7 V | bcs | `--corner fast --at vdd=2.7 --at temp=125` |
| 2 | ff | -40 C | 3.6 V | wcs | `--corner fast_wcs_cold` |
| 3 | ss | -40 C | 3.6 V | wcs | `--corner slow_cold --at vdd=3.6` |
| 4 | fs | -40 C and 125 C | 2.7 V | typical | `--corner fs_cold`, `--corner fs_hot` |
| 5 | sf | -40 C and 125 C | 2.7 V | typical | `--corner sf_cold`, `--corner sf_hot` |

## Configuration

The corners of cases 2, 4 and 5 are in crossings/hebrailamp_crossings.toml, which is kept out of
signoff/ so that CI does not run it. It includes the locked limits, so every row and locked corner
comes along, and it repeats the library, the drawn core's layout key, the simulator options and the
benches of signoff/hebrailamp.toml. Its planted fault is left out. A new corner's vdd_core is 1.08 V
at 2.7 V and 1.32 V at 3.6 V. With `--at`, cases 1 and 3 keep the vdd_core of their locked corner
(1.32 V and 1.08 V), which no bench reads yet.

The core is simulated from its extraction (build/layout/hebrailamp_classab.gds from `make layout`)
and the undrawn blocks from their schematics, so signoff reports every row "on the schematic". Each
bench ran once, without mismatch. The trim bench sets its own supplies and temperatures, so it ran
once for each new process with `--samples 0`. Its rows name other corners and samples, so signoff
printed no verdict for them and the figures were compared with the locked limits from the logs. The
circuit and bench files were those of commit 4ece0bc.

The configuration also holds core_split (benches/core_split.sp), the core's block bench with device
probes on the four class-AB devices. It prints their currents where the output carries no current.
Device probes resolve only on the schematic, so it runs with `--schematic`.

## Results

A row is met where its figure is within the locked limit at that crossing. Fast and slow refer to
the amplifier's mode. Off-device currents in swing are those of the device that should turn down, at
the high rail (MON) and at the low rail (MOP).

| Case | Bench | Figures | Locked rows | Command |
|---|---|---|---|---|
| 1: ff, 125 C, 2.7 V, bcs | func | error 0.776 mV (fast 0.617, slow 0.776) | function met | `signoff sim crossings/hebrailamp_crossings.toml func --corner fast --at vdd=2.7 --at temp=125 --out /tmp/cross_p3_ff125_func` |
| 1: ff, 125 C, 2.7 V, bcs | cm | tail V_SD min 0.31 V fast, 0.31 V slow; tail current min 127 uA fast, 33.2 uA slow; offset span 0.21 mV; UGB spread 50.8 % | offset_cm met (stretch); ugb_cm_flat missed (stretch, listed) | `signoff sim crossings/hebrailamp_crossings.toml cm --corner fast --at vdd=2.7 --at temp=125 --out /tmp/cross_p3_ff125_cm` |
| 1: ff, 125 C, 2.7 V, bcs | ac_fast | UGB 33.2 MHz, PM 63.9 deg | ugb_fast and pm_fast met | `signoff sim crossings/hebrailamp_crossings.toml ac_fast --corner fast --at vdd=2.7 --at temp=125 --out /tmp/cross_p3_ff125_ac_fast` |
| 1: ff, 125 C, 2.7 V, bcs | ac_slow | UGB 10.4 MHz, PM 61.2 deg | ugb_slow and pm_slow met | `signoff sim crossings/hebrailamp_crossings.toml ac_slow --corner fast --at vdd=2.7 --at temp=125 --out /tmp/cross_p3_ff125_ac_slow` |
| 1: ff, 125 C, 2.7 V, bcs | settle | rise 48.5 ns (fall 37.1 ns) | settle_fast met | `signoff sim crossings/hebrailamp_crossings.toml settle --corner fast --at vdd=2.7 --at temp=125 --out /tmp/cross_p3_ff125_settle` |
| 1: ff, 125 C, 2.7 V, bcs | swing | high 0.58 mV, low 0.80 mV; off device high 716/229 uA, low 327/85 uA (fast/slow) | swing_high and swing_low met | `signoff sim crossings/hebrailamp_crossings.toml swing --corner fast --at vdd=2.7 --at temp=125 --out /tmp/cross_p3_ff125_swing` |
| 1: ff, 125 C, 2.7 V, bcs | force | ratio 0.45 fast, 0.44 slow | offdevice_fast and offdevice_slow met | `signoff sim crossings/hebrailamp_crossings.toml force --corner fast --at vdd=2.7 --at temp=125 --out /tmp/cross_p2_ff125_force` |
| 1: ff, 125 C, 2.7 V, bcs | startup | 0.376 us | startup met | `signoff sim crossings/hebrailamp_crossings.toml startup --corner fast --at vdd=2.7 --at temp=125 --out /tmp/cross_p2_ff125_startup` |
| 2: ff, -40 C, 3.6 V, wcs | func | error 0.384 mV (fast 0.361, slow 0.384) | function met | `signoff sim crossings/hebrailamp_crossings.toml func --corner fast_wcs_cold --out /tmp/cross_p2_ffwcs_func` |
| 2: ff, -40 C, 3.6 V, wcs | cm | tail V_SD min 0.23 V fast, 0.24 V slow; tail current min 81.7 uA fast, 21.7 uA slow; offset span 0.16 mV; UGB spread 61.2 % | offset_cm met (stretch); ugb_cm_flat missed (stretch, listed) | `signoff sim crossings/hebrailamp_crossings.toml cm --corner fast_wcs_cold --out /tmp/cross_p2_ffwcs_cm` |
| 2: ff, -40 C, 3.6 V, wcs | ac_fast | UGB 34.1 MHz, PM 76.0 deg | ugb_fast and pm_fast met | `signoff sim crossings/hebrailamp_crossings.toml ac_fast --corner fast_wcs_cold --out /tmp/cross_p2_ffwcs_ac_fast` |
| 2: ff, -40 C, 3.6 V, wcs | ac_slow | UGB 10.4 MHz, PM 74.5 deg | ugb_slow and pm_slow met | `signoff sim crossings/hebrailamp_crossings.toml ac_slow --corner fast_wcs_cold --out /tmp/cross_p2_ffwcs_ac_slow` |
| 2: ff, -40 C, 3.6 V, wcs | settle | rise 75.1 ns; fall 1988 ns, the output does not stay within 1 mV (see below) | settle_fast met (it judges the rising step only) | `signoff sim crossings/hebrailamp_crossings.toml settle --corner fast_wcs_cold --out /tmp/cross_p2_ffwcs_settle` |
| 2: ff, -40 C, 3.6 V, wcs | swing | high 0.36 mV, low 0.39 mV; off device high 563/246 uA, low 202/61.4 uA (fast/slow) | swing_high and swing_low met | `signoff sim crossings/hebrailamp_crossings.toml swing --corner fast_wcs_cold --out /tmp/cross_p2_ffwcs_swing` |
| 2: ff, -40 C, 3.6 V, wcs | force | ratio 0.44 fast, 0.39 slow | offdevice_fast and offdevice_slow met | `signoff sim crossings/hebrailamp_crossings.toml force --corner fast_wcs_cold --out /tmp/cross_p2_ffwcs_force` |
| 2: ff, -40 C, 3.6 V, wcs | startup | 0.990 us | startup met | `signoff sim crossings/hebrailamp_crossings.toml startup --corner fast_wcs_cold --out /tmp/cross_p2_ffwcs_startup` |
| 2: ff, wcs (all supplies and temperatures) | trim | after trim 0.35 mV at 27 C, 0.52 mV over temperature; before 0.066 mV | offset_trimmed and offset_trimmed_temp met, read from the log (no row printed) | `signoff sim crossings/hebrailamp_crossings.toml trim --corner fast_wcs_cold --samples 0 --out /tmp/cross_p2_ffwcs_trim` |
| 3: ss, -40 C, 3.6 V, wcs | func | error 0.531 mV (fast 0.36, slow 0.531) | function met | `signoff sim crossings/hebrailamp_crossings.toml func --corner slow_cold --at vdd=3.6 --out /tmp/cross_p2_ss36_func` |
| 3: ss, -40 C, 3.6 V, wcs | cm | tail V_SD min 0.21 V fast, 0.22 V slow; tail current min 74.2 uA fast, 19.6 uA slow; offset span 0.16 mV; UGB spread 52.6 % | offset_cm met (stretch); ugb_cm_flat missed (stretch, listed) | `signoff sim crossings/hebrailamp_crossings.toml cm --corner slow_cold --at vdd=3.6 --out /tmp/cross_p2_ss36_cm` |
| 3: ss, -40 C, 3.6 V, wcs | ac_fast | UGB 28.2 MHz, PM 76.5 deg | ugb_fast and pm_fast met | `signoff sim crossings/hebrailamp_crossings.toml ac_fast --corner slow_cold --at vdd=3.6 --out /tmp/cross_p2_ss36_ac_fast` |
| 3: ss, -40 C, 3.6 V, wcs | ac_slow | UGB 8.94 MHz, PM 74.0 deg | ugb_slow and pm_slow met | `signoff sim crossings/hebrailamp_crossings.toml ac_slow --corner slow_cold --at vdd=3.6 --out /tmp/cross_p2_ss36_ac_slow` |
| 3: ss, -40 C, 3.6 V, wcs | settle | rise 81.1 ns (fall 78.6 ns) | settle_fast met | `signoff sim crossings/hebrailamp_crossings.toml settle --corner slow_cold --at vdd=3.6 --out /tmp/cross_p2_ss36_settle` |
| 3: ss, -40 C, 3.6 V, wcs | swing | high 0.36 mV, low 0.55 mV; off device high 456/194 uA, low 175/52.6 uA (fast/slow) | swing_high and swing_low met | `signoff sim crossings/hebrailamp_crossings.toml swing --corner slow_cold --at vdd=3.6 --out /tmp/cross_p2_ss36_swing` |
| 3: ss, -40 C, 3.6 V, wcs | force | ratio 0.42 fast, 0.40 slow | offdevice_fast and offdevice_slow met | `signoff sim crossings/hebrailamp_crossings.toml force --corner slow_cold --at vdd=3.6 --out /tmp/cross_p2_ss36_force` |
| 3: ss, -40 C, 3.6 V, wcs | startup | 1.20 us | startup met | `signoff sim crossings/hebrailamp_crossings.toml startup --corner slow_cold --at vdd=3.6 --out /tmp/cross_p2_ss36_startup` |
| 4: fs, -40 C, 2.7 V | func | error 0.417 mV (fast 0.327, slow 0.417) | function met | `signoff sim crossings/hebrailamp_crossings.toml func --corner fs_cold --out /tmp/cross_p2_fscold_func` |
| 4: fs, -40 C, 2.7 V | cm | tail V_SD min 0.20 V fast, 0.20 V slow; tail current min 76.9 uA fast, 20.1 uA slow; offset span 0.12 mV; UGB spread 30.1 % | offset_cm met (stretch); ugb_cm_flat missed (stretch, listed) | `signoff sim crossings/hebrailamp_crossings.toml cm --corner fs_cold --out /tmp/cross_p2_fscold_cm` |
| 4: fs, -40 C, 2.7 V | ac_fast | UGB 30.9 MHz, PM 62.1 deg | ugb_fast and pm_fast met | `signoff sim crossings/hebrailamp_crossings.toml ac_fast --corner fs_cold --out /tmp/cross_p2_fscold_ac_fast` |
| 4: fs, -40 C, 2.7 V | ac_slow | UGB 9.56 MHz, PM 66.8 deg | ugb_slow and pm_slow met | `signoff sim crossings/hebrailamp_crossings.toml ac_slow --corner fs_cold --out /tmp/cross_p2_fscold_ac_slow` |
| 4: fs, -40 C, 2.7 V | settle | rise 66.0 ns (fall 65.7 ns) | settle_fast met | `signoff sim crossings/hebrailamp_crossings.toml settle --corner fs_cold --out /tmp/cross_p2_fscold_settle` |
| 4: fs, -40 C, 2.7 V | swing | high 0.32 mV, low 0.43 mV; off device high 352/124 uA, low 167/47.7 uA (fast/slow) | swing_high and swing_low met | `signoff sim crossings/hebrailamp_crossings.toml swing --corner fs_cold --out /tmp/cross_p2_fscold_swing` |
| 4: fs, -40 C, 2.7 V | force | ratio 0.34 fast, 0.40 slow | offdevice_fast and offdevice_slow met | `signoff sim crossings/hebrailamp_crossings.toml force --corner fs_cold --out /tmp/cross_p2_fscold_force` |
| 4: fs, -40 C, 2.7 V | startup | 0.841 us | startup met | `signoff sim crossings/hebrailamp_crossings.toml startup --corner fs_cold --out /tmp/cross_p2_fscold_startup` |
| 4: fs, 125 C, 2.7 V | func | error 0.834 mV (fast 0.602, slow 0.834) | function met | `signoff sim crossings/hebrailamp_crossings.toml func --corner fs_hot --out /tmp/cross_p2_fshot_func` |
| 4: fs, 125 C, 2.7 V | cm | tail V_SD min 0.30 V fast, 0.29 V slow; tail current min 109 uA fast, 28.3 uA slow; offset span 0.19 mV; UGB spread 47.7 % | offset_cm met (stretch); ugb_cm_flat missed (stretch, listed) | `signoff sim crossings/hebrailamp_crossings.toml cm --corner fs_hot --out /tmp/cross_p2_fshot_cm` |
| 4: fs, 125 C, 2.7 V | ac_fast | UGB 27.5 MHz, PM 69.6 deg | ugb_fast and pm_fast met | `signoff sim crossings/hebrailamp_crossings.toml ac_fast --corner fs_hot --out /tmp/cross_p2_fshot_ac_fast` |
| 4: fs, 125 C, 2.7 V | ac_slow | UGB 8.05 MHz, PM 64.9 deg | ugb_slow and pm_slow met | `signoff sim crossings/hebrailamp_crossings.toml ac_slow --corner fs_hot --out /tmp/cross_p2_fshot_ac_slow` |
| 4: fs, 125 C, 2.7 V | settle | rise 57.4 ns (fall 50.6 ns) | settle_fast met | `signoff sim crossings/hebrailamp_crossings.toml settle --corner fs_hot --out /tmp/cross_p2_fshot_settle` |
| 4: fs, 125 C, 2.7 V | swing | high 0.55 mV, low 0.86 mV; off device high 599/193 uA, low 265/71 uA (fast/slow) | swing_high and swing_low met | `signoff sim crossings/hebrailamp_crossings.toml swing --corner fs_hot --out /tmp/cross_p2_fshot_swing` |
| 4: fs, 125 C, 2.7 V | force | ratio 0.45 fast, 0.44 slow | offdevice_fast and offdevice_slow met | `signoff sim crossings/hebrailamp_crossings.toml force --corner fs_hot --out /tmp/cross_p2_fshot_force` |
| 4: fs, 125 C, 2.7 V | startup | 0.435 us | startup met | `signoff sim crossings/hebrailamp_crossings.toml startup --corner fs_hot --out /tmp/cross_p2_fshot_startup` |
| 4: fs (all supplies and temperatures) | trim | after trim 0.36 mV at 27 C, 0.54 mV over temperature; before 0.12 mV | offset_trimmed and offset_trimmed_temp met, read from the log (no row printed) | `signoff sim crossings/hebrailamp_crossings.toml trim --corner fs_hot --samples 0 --out /tmp/cross_p2_fshot_trim` |
| 5: sf, -40 C, 2.7 V | func | error 0.452 mV (fast 0.335, slow 0.452) | function met | `signoff sim crossings/hebrailamp_crossings.toml func --corner sf_cold --out /tmp/cross_p2_sfcold_func` |
| 5: sf, -40 C, 2.7 V | cm | tail V_SD min 0.21 V fast, 0.21 V slow; tail current min 78.8 uA fast, 20.6 uA slow; offset span 0.13 mV; UGB spread 31.8 % | offset_cm met (stretch); ugb_cm_flat missed (stretch, listed) | `signoff sim crossings/hebrailamp_crossings.toml cm --corner sf_cold --out /tmp/cross_p2_sfcold_cm` |
| 5: sf, -40 C, 2.7 V | ac_fast | UGB 31.7 MHz, PM 60.9 deg | ugb_fast and pm_fast met | `signoff sim crossings/hebrailamp_crossings.toml ac_fast --corner sf_cold --out /tmp/cross_p2_sfcold_ac_fast` |
| 5: sf, -40 C, 2.7 V | ac_slow | UGB 9.77 MHz, PM 66.5 deg | ugb_slow and pm_slow met | `signoff sim crossings/hebrailamp_crossings.toml ac_slow --corner sf_cold --out /tmp/cross_p2_sfcold_ac_slow` |
| 5: sf, -40 C, 2.7 V | settle | rise 67.7 ns (fall 64.4 ns) | settle_fast met | `signoff sim crossings/hebrailamp_crossings.toml settle --corner sf_cold --out /tmp/cross_p2_sfcold_settle` |
| 5: sf, -40 C, 2.7 V | swing | high 0.33 mV, low 0.46 mV; off device high 347/120 uA, low 174/50 uA (fast/slow) | swing_high and swing_low met | `signoff sim crossings/hebrailamp_crossings.toml swing --corner sf_cold --out /tmp/cross_p2_sfcold_swing` |
| 5: sf, -40 C, 2.7 V | force | ratio 0.32 fast, 0.38 slow | offdevice_fast and offdevice_slow met | `signoff sim crossings/hebrailamp_crossings.toml force --corner sf_cold --out /tmp/cross_p2_sfcold_force` |
| 5: sf, -40 C, 2.7 V | startup | 0.851 us | startup met | `signoff sim crossings/hebrailamp_crossings.toml startup --corner sf_cold --out /tmp/cross_p2_sfcold_startup` |
| 5: sf, 125 C, 2.7 V | func | error 0.874 mV (fast 0.617, slow 0.874) | function met | `signoff sim crossings/hebrailamp_crossings.toml func --corner sf_hot --out /tmp/cross_p2_sfhot_func` |
| 5: sf, 125 C, 2.7 V | cm | tail V_SD min 0.30 V fast, 0.30 V slow; tail current min 111 uA fast, 29 uA slow; offset span 0.20 mV; UGB spread 47.9 % | offset_cm met (stretch); ugb_cm_flat missed (stretch, listed) | `signoff sim crossings/hebrailamp_crossings.toml cm --corner sf_hot --out /tmp/cross_p2_sfhot_cm` |
| 5: sf, 125 C, 2.7 V | ac_fast | UGB 28.2 MHz, PM 70.0 deg | ugb_fast and pm_fast met | `signoff sim crossings/hebrailamp_crossings.toml ac_fast --corner sf_hot --out /tmp/cross_p2_sfhot_ac_fast` |
| 5: sf, 125 C, 2.7 V | ac_slow | UGB 8.26 MHz, PM 65.9 deg | ugb_slow and pm_slow met | `signoff sim crossings/hebrailamp_crossings.toml ac_slow --corner sf_hot --out /tmp/cross_p2_sfhot_ac_slow` |
| 5: sf, 125 C, 2.7 V | settle | rise 59.1 ns (fall 50.7 ns) | settle_fast met | `signoff sim crossings/hebrailamp_crossings.toml settle --corner sf_hot --out /tmp/cross_p2_sfhot_settle` |
| 5: sf, 125 C, 2.7 V | swing | high 0.56 mV, low 0.91 mV; off device high 600/190 uA, low 273/73.6 uA (fast/slow) | swing_high and swing_low met | `signoff sim crossings/hebrailamp_crossings.toml swing --corner sf_hot --out /tmp/cross_p2_sfhot_swing` |
| 5: sf, 125 C, 2.7 V | force | ratio 0.46 fast, 0.45 slow | offdevice_fast and offdevice_slow met | `signoff sim crossings/hebrailamp_crossings.toml force --corner sf_hot --out /tmp/cross_p2_sfhot_force` |
| 5: sf, 125 C, 2.7 V | startup | 0.430 us | startup met | `signoff sim crossings/hebrailamp_crossings.toml startup --corner sf_hot --out /tmp/cross_p2_sfhot_startup` |
| 5: sf (all supplies and temperatures) | trim | after trim 0.37 mV at 27 C, 0.55 mV over temperature; before 0.088 mV | offset_trimmed and offset_trimmed_temp met, read from the log (no row printed) | `signoff sim crossings/hebrailamp_crossings.toml trim --corner sf_hot --samples 0 --out /tmp/cross_p2_sfhot_trim` |
| typ (locked) | core_split | MABP 54.5 uA, MABN 48.0 uA, MFP 54.8 uA, MFN 47.8 uA; Iq 430 uA; ratio 0.42 | none in this configuration (schematic) | `signoff sim crossings/hebrailamp_crossings.toml core_split --corner typ --schematic --out /tmp/cross_p2_split_typ_core_split` |
| slow (locked) | core_split | MABP 54.5 uA, MABN 48.1 uA, MFP 58.7 uA, MFN 43.8 uA; Iq 399 uA; ratio 0.42 | none in this configuration (schematic) | `signoff sim crossings/hebrailamp_crossings.toml core_split --corner slow --schematic --out /tmp/cross_p2_split_slow_core_split` |
| slow_cold (locked) | core_split | MABP 63.9 uA, MABN 38.9 uA, MFP 70.1 uA, MFN 32.8 uA; Iq 323 uA; ratio 0.27 | none in this configuration (schematic) | `signoff sim crossings/hebrailamp_crossings.toml core_split --corner slow_cold --schematic --out /tmp/cross_p2_split_slow_cold_core_split` |
| fast (locked) | core_split | MABP 55.7 uA, MABN 46.8 uA, MFP 52.1 uA, MFN 50.5 uA; Iq 450 uA; ratio 0.41 | none in this configuration (schematic) | `signoff sim crossings/hebrailamp_crossings.toml core_split --corner fast --schematic --out /tmp/cross_p2_split_fast_core_split` |

## The fast-mode loop at every crossing of supply and temperature

ac_fast reads the loop gain by double injection over five levels across the handover, 0.3 V,
mid-supply and VDD - 0.3 V. We ran it at every crossing of 2.7 V and 3.6 V with -40 C and 125 C for
tt, ss and ff with their passives (`signoff sim signoff/hebrailamp.toml ac_fast --corner
typ,fast,slow,skew_hot,fast_wcs_cold --at vdd=2.7,3.6 --at temp=-40,125`, on the netlists of commit
2c9607c). The worst of the four crossings for each set of process and passives:

| Process, passives | Least phase margin (deg), at | Least UGB (MHz), at |
|---|---|---|
| tt, typical | 64.07, 3.6 V, -40 C | 29.04, 2.7 V, 125 C |
| ff, bcs | 56.72, 3.6 V, -40 C | 34.84, 2.7 V, 125 C |
| ss, wcs | 70.08, 2.7 V, -40 C | 24.32, 2.7 V, 125 C |
| ss, bcs | 57.12, 2.7 V, -40 C | 33.60, 2.7 V, 125 C |
| ff, wcs | 62.40, 3.6 V, -40 C | 25.08, 2.7 V, 125 C |

Each phase margin above lies in the handover. The circuit before that commit missed 55 degrees at
2.7 V and -40 C with bcs passives (52.65 for ss, 53.29 for ff) and 20 MHz at 3.6 V and 125 C with
wcs passives (19.38 for ss), and CI now holds these four crossings by the project's rows
pm_fast_cold_low, ugb_fast_cold_low, ugb_fast_hot_high and pm_fast_hot_high (note
loop_crossings). The loop figures in the table of results above were read by series voltage
injection, on an earlier circuit.

## Findings

Every locked row that these benches carry is met at every crossing. The idle and noise benches
were not run there. The fast transistors at 125 C and 2.7 V no longer cost swing: swing gives 0.58 mV and 0.80 mV
and func 0.78 mV there, against 7.14 mV and 2.91 mV before the cascode bias was reworked (note "The
folded cascode left saturation when hot"). The least margins over the crossings are 60.9 degrees of
phase margin in fast mode (sf, -40 C), 61.2 degrees in slow mode (ff, 125 C, 2.7 V), 27.5 MHz of
fast-mode bandwidth (fs, 125 C), 81.1 ns of settling (ss, -40 C, 3.6 V) and an off-device ratio of
0.32 (sf, -40 C, fast mode).

The stretch row ugb_cm_flat misses at every crossing, by 30% to 61% against 20%, as it does at the
locked corners where it is already listed as open. In both modes the tail source keeps at least
0.20 V of V_SD over the common-mode sweep (fs and sf at -40 C).

**The bias lines oscillate at ff, -40 C, 3.6 V with wcs passives (case 2).** The falling step of
settle never stays within the 1 mV band (t_fall_ns = 1988 ns in the run above), while the rising
step settles in 75.1 ns. The settle_fast row judges only the rising step, so signoff reports it met.
The run's own deck was run again with ngspice, saving the bias and input-stage nodes. It shows a
steady oscillation with a period of 28.6 ns (35 MHz) that starts at the rising step and grows to a
constant amplitude within about 1.5 us. It is 3.4 mV peak to peak on the bias core node
(xdut.xbias.ncore), 2.9 mV on bp, 2.6 mV on bn and 5 mV to 8 mV on vsw and flp, and it reaches the
output as 0.16 mV peak to peak at 1.9 V and 1.02 mV at 0.9 V. Before the first step the nodes are
still. The same deck with half the time step gives the same amplitude. With the fast corner's bcs
passive libraries in its place, nothing oscillates and the steps settle in 49.4 ns and 46.0 ns.
These three runs were made with `ngspice -b` on a copy of the run folder
/tmp/cross_p2_ffwcs_settle/spec/settle/fast_wcs_cold, and are not signoff runs.

The loop that rang is the beta-multiplier's own. In copies of that deck, 10 pF on bn and bp, on
vsw, on the cascode gates or on the top-source and tail lines left it ringing, while 10 pF on the
core nodes ncore and pcore stopped it. 1 pF from pcore to vdd alone stops it, 0.2 pF leaves a
decaying trace of 0.2 uV, and a capacitor on ncore makes it worse. hebrailamp_bias now has a
1 pF cap_cmim (XCB) from pcore to vdd. With it, settle at this crossing gives 75.5 ns rising and
71.3 ns falling (`signoff sim signoff/hebrailamp.toml settle --corner fast_wcs_cold`, commit
2eebbbf), and startup stays at 0.53 us to 0.78 us at typ, fast and
slow_cold. The settle bench now reports the worse of both edges as t_ns, and case 2 is a
[[corner]] of signoff/hebrailamp.toml (fast_wcs_cold), so CI holds every row there. The other
figures of this note were made before XCB was added.

**The class-AB split is furthest from even at slow_cold.** At typ the floating source's devices
carry within 1% of the class-AB pair's currents (MFP 54.8 uA against MABP 54.5 uA, MFN 47.8 uA
against MABN 48.0 uA). At slow_cold MFP carries 70.1 uA against MABP 63.9 uA and MFN 32.8 uA against
MABN 38.9 uA, so MFN runs 16% below MABN. The off-device ratio of the core alone falls to 0.27
there, on the schematic, against the 0.25 that the core's own configuration holds.

Convergence: at sf, -40 C the operating point fell back to a transient three times in cm and once in
ac_slow, after gmin and source stepping failed. Both benches check the state they measure and
completed. In 19 of the 59 runs (16 of them at -40 C) the kit's rppd model warns that V(i2,c) of the
Miller-zero resistors (xdut.xsum.xrz1 and xrz2) exceeds its vmax. Whether the locked corners log the
same warning was not checked.
