# The search ran inside the input handover at the supply threshold

With vdd_core up first and VDD on a slow ramp, the logic starts its search as soon as bias_ok
rises, and bias_ok rises at 2.04 V to 2.49 V over the corners (note bias_ok_supply). The whole
search then runs at the supply where bias_ok rose. The reference was mid-supply, and at those
supplies mid-supply lies inside the input handover, so the code nulled an offset that the NMOS pair
shared. Back at 2.7 V the NMOS pair is off and the code misses. The design review (Review of the
specification as built, finding S1) gives slow_cold at code 16 in fast mode moving from -1.311 mV
at 2.7 V to +0.063 mV at 2.2 V, and the whole-circuit bench below shows the miss on the
calibration itself.

## Cause

The current switch sits a fixed drop below VDD, so the handover falls with VDD, and below about
2.3 V it falls faster than VDD / 2 as the replica and the tail lose headroom. The common mode at
which the NMOS pair takes 1% of the pair current, without mismatch, in fast mode at code 16:

| VDD | slow_cold | fast_wcs_cold |
|---|---|---|
| 1.9 V | not run | 0.567 V |
| 2.0 V | 0.550 V | 0.797 V |
| 2.1 V | 0.572 V | 0.904 V |
| 2.2 V | 0.642 V | not run |
| 2.3 V | 0.951 V | 1.102 V |
| 2.7 V | 1.360 V | not run |

At 2.3 V and slow_cold the NMOS pair carries 30% of the pair current at mid-supply. These figures
come from a scratch deck of the whole amplifier in unity gain with a DC sweep of the input, run
through a scratch configuration (`signoff sim build/scratch/handover.toml handover --corner C
--at vdd=...`), not from a bench of the project.

## Choice of fix

- A supply threshold above the handover. Mid-supply leaves the handover only near 2.7 V (at 2.7 V
  and slow_cold the NMOS pair still carries 0.75% at mid-supply), while the detector spreads over
  0.45 V between corners and 40 mV sigma with mismatch. Its lowest corner would have to sit near
  2.7 V, which puts the highest corners far above the lowest supply of the specification.
- A search held until VDD is final. The logic cannot tell a settled supply from one that stays at
  the threshold, and a supply that rests at 2.3 V still calibrates inside the handover.
- A reference below the handover. We took this one. The divider in hebrailamp_calswitch now
  gives a quarter of VDD (60 kOhm over 20 kOhm, the same 80 kOhm and 41 uA at 3.3 V as before).

A third of VDD was also looked at and dropped. The NMOS pair's share of the pair current at the
two ratios, from the same scratch deck:

| Corner, VDD | At VDD / 4 | At VDD / 3 |
|---|---|---|
| slow_cold, 2.0 V | 0.09% | 82% |
| slow_cold, 2.1 V | 0.14% | 57% |
| slow_cold, 2.2 V | 0.06% | 7.4% |
| slow_cold, 2.3 V | 0.00% | 0.00% |
| fast_wcs_cold, 1.9 V | 0.05% | 4.9% |
| fast_wcs_cold, 2.0 V | 0.00% | 0.01% |

Without mismatch bias_ok falls again at 2.17 V at slow_cold and at 1.94 V at fast_wcs_cold. With
mismatch its hysteresis could hold it high down to about 1.82 V at fast_wcs_cold, where a quarter
of VDD lies inside the handover (design review, Review of the repairs, finding S8). The hysteresis
is therefore open while cal is high, so a search runs only above the rising threshold (note
calibration_supply_sag).

At a quarter of VDD (0.48 V to 0.9 V) an NMOS-input comparator has no headroom in the cold, so
hebrailamp_comparator became a StrongARM latch with PMOS inputs. It resets to vss while strobe is
low, and a NAND set-reset latch behind equal inverters holds the decision. Its bench without
mismatch (`signoff sim signoff/hebrailamp.toml comparator --corner C`) gives:

| Corner | VDD | Reference | Offset | Hysteresis | Delay | Idle current |
|---|---|---|---|---|---|---|
| typ | 3.3 V | 0.823 V | 4.21 mV | 0.58 mV | 2.73 ns | 1.8 nA |
| slow_cold | 2.7 V | 0.673 V | 2.32 mV | 0.21 mV | 3.51 ns | 1.5 nA |
| slow_cold | 2.1 V | 0.523 V | 1.55 mV | 0.05 mV | 5.01 ns | 1.5 nA |
| fast_wcs_cold | 3.6 V | 0.899 V | 3.99 mV | 0.86 mV | 1.86 ns | 1.4 nA |
| fast_wcs_cold | 1.9 V | 0.474 V | 1.57 mV | 0.11 mV | 3.94 ns | 1.4 nA |

The rows at 2.1 V and 1.9 V add `--at vdd=2.1` and `--at vdd=1.9`, below where bias_ok falls at
each corner. These runs have no mismatch, so the offset is the comparator's systematic part. It
reaches the amplifier's input divided by the integration gain of about 750. The spread over
mismatch was not run for the PMOS inputs.

## Calibration common mode against mid-supply

The code is now chosen at a quarter of VDD and used at the pins' common mode. Without mismatch at
code 16, the offset at mid-supply less the offset at a quarter of VDD is -0.061 mV at slow_cold
and 2.7 V, and -0.049 mV at fast_wcs_cold and 2.3 V (scratch deck above). The offset_cm row
bounds the offset's span over the input range and the trim rows the offset at mid-supply, so this
difference is part of what they hold.

## Whole-circuit bench

The cal bench gained a second case, first printed as offset_low_mv and now the bench cal_low
(the same script with `--power-up low`, row calibration_low at slow_cold and fast_wcs_cold). The logic supply is up, reset is
released and cal_start given while VDD is at 0 V. VDD rose to 1.85 V in 5 us, then climbed at
25 mV/us until bias_ok rose, and held there for the whole search. After cal_done it rises to
2.7 V in 2 us, and the offset is read over 1 us, 3 us later, at mid-supply. The bench failed the
run unless cal rose on the held supply and VDD moved by less than 2 mV during the search. The
tables below come from that held case. The bench now lets VDD sag after bias_ok rises until bias_ok
falls, and holds the search that restarts there 5 mV above that supply (note
calibration_supply_sag). The switch that this needed in hebrailamp_bias changes the mismatch
draws, so later runs give other codes for the same sample numbers.

On the design before this fix the case fails (`signoff sim signoff/hebrailamp.toml cal --corner
slow_cold --samples 4 -j 1`, on a copy of the tree with the previous calibration blocks and a
variant of this bench whose clock was a square wave without breakpoints, which gave the same
offsets as the final bench wherever both were run):

| slow_cold sample | 1 | 2 | 3 | 4 |
|---|---|---|---|---|
| Supply of the search | 2.283 V | 2.243 V | 2.184 V | 2.146 V |
| Code, offset at full supply | 16, +0.301 mV | 16, +0.173 mV | 16, +0.183 mV | 16, -0.136 mV |
| Code, offset_low | 16, +0.301 mV | 14, -1.083 mV | 15, -0.367 mV | 15, -0.717 mV |

With the fix (`signoff sim signoff/hebrailamp.toml cal --corner C --samples 4 -j 1 --out
build/run_cal_sc` and `build/run_cal_fwc`):

| slow_cold sample | 1 | 2 | 3 | 4 |
|---|---|---|---|---|
| Supply of the search | 2.283 V | 2.243 V | 2.184 V | 2.146 V |
| Code, offset at full supply | 15, -0.344 mV | 16, +0.173 mV | 16, +0.183 mV | 16, -0.136 mV |
| Code, offset_low | 15, -0.344 mV | 16, +0.173 mV | 16, +0.183 mV | 16, -0.136 mV |

| fast_wcs_cold sample | 1 | 2 | 3 | 4 |
|---|---|---|---|---|
| Supply of the search | 2.057 V | 2.016 V | 1.956 V | 1.917 V |
| Code, offset at full supply | 15, -0.248 mV | 16, +0.063 mV | 16, +0.157 mV | 16, -0.124 mV |
| Code, offset_low | 15, -0.278 mV | 16, +0.114 mV | 16, +0.209 mV | 16, -0.156 mV |

At slow_cold the full-supply case reads at 2.7 V as well, so both cases give the same figures when
they keep the same code. At fast_wcs_cold the full-supply case reads at 3.6 V, and the two reads
differ by 0.03 mV to 0.05 mV. Sample 4 at fast_wcs_cold held bias_ok at 1.917 V, below the lowest
of the ten samples in note bias_ok_supply. At typ (the run in note cal_bench_capital_path) the
searches ran at 2.230 V, 2.193 V, 2.134 V and 2.100 V, and offset_low_mv was 0.363 mV, 0.130 mV,
0.212 mV and 0.089 mV.

On the tree of commit d0697bf, whose input stage held the class-AB branch (attempt 4 of note
classab_branch_common_mode, since taken out), the bench cal_low gave 0.090 mV to 0.364 mV at slow_cold and
0.136 mV to 0.284 mV at fast_wcs_cold on four samples (`signoff sim signoff/hebrailamp.toml cal_low
--corner C --samples 4 -j 2`, run folders build/v/cal_low_sc and build/v/cal_low_fwc).

The calswitch bench with the new divider (`signoff sim signoff/hebrailamp.toml calswitch --corner
C`) gives ref_ratio 0.2495 and 41.0 uA at typ, 0.2494 and 30.8 uA at slow_cold, and 0.2498 and
41.1 uA at fast_wcs_cold. The switches did not change (inn at most 62.8 Ohm and inp at most
153.9 Ohm at slow_cold).

## Open: the comparator's offset spread

On four mismatch samples at typ (`signoff sim signoff/hebrailamp.toml comparator --corner typ
--samples 4 -j 1 --out build/run_comp_mc`) the PMOS-input comparator gave +7.91 mV, -7.50 mV,
+0.58 mV and +2.31 mV, a sigma of 6.4 mV against 3.6 mV for the NMOS inputs of the same size on
16 samples (note comparator_kickback). The mean plus three sigma is about 20 mV, at the edge of
the comparator's 20 mV budget at 3 sigma, and four samples do not settle it. A larger input pair
(8 um by 2 um would give about 4.5 mV sigma) with a 16-sample run is the next step. Its kick into
the reference grows with the gate area, so the systematic offset has to be run again as well.
At the amplifier's input 20 mV is still 27 uV after the integration gain, so the calibration runs
above are not at risk from it.

Eight samples at typ on the final tree (`signoff sim signoff/hebrailamp.toml comparator --corner
typ --samples 8 -j 2 --out build/v/comp_mc`) give -7.50 mV to +11.17 mV, a sigma of 6.6 mV, so
three sigma is 19.9 mV, just inside the budget. A trial with the input pair at 8 um by 2 um and the
latch's NMOS pair at 4 um by 1 um gave -6.9 mV to +8.3 mV on seven samples, hardly narrower, and
the eighth lost its falling-delay measurement, so it was not kept. The spread therefore comes
mostly from other devices of the latch, which have not been sorted out yet.
