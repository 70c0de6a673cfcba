# A supply that sagged during the search kept bias_ok high

The logic starts its search once bias_ok rises, and starts it again from the top whenever bias_ok
falls while cal is high. bias_ok comes from the supply detector in hebrailamp_bias (note
bias_ok_supply), whose hysteresis branch (XMV5 through the switch XMV6) lowers the falling threshold
by 0.10 V to 0.16 V once supply_good is high, so that a slow power-up ramp gives one clean edge. The
search compares out with a quarter of VDD, which keeps the PMOS pair alone down to about 1.9 V at
fast_wcs_cold (note calibration_low_supply).

## Cause

The hysteresis also held while the search ran. A supply that sagged after bias_ok rose therefore
kept bias_ok high down to the falling threshold, and the search went on at that supply. The design
review (Review of the repairs, finding S8) gives at fast_wcs_cold, fast mode, a falling threshold of
1.942 V without mismatch and a spread of 41 mV, against 17% of the PMOS tail on the NMOS pair at
1.85 V and 52% at 1.80 V. A search down there nulls a mix of the two pairs and misses at 2.7 V. The
bench cal_low held VDD where bias_ok rose, so it could not see this.

The sagging bench below shows the fault on the previous bias block. At fast_wcs_cold without
mismatch the search started at 2.047 V and ran on while VDD fell at 5 mV/us. bias_ok fell only about
22 us after it rose, near 1.94 V. With VDD stepped 5 mV above that point bias_ok never rose again,
so cal_done never rose and the run failed at the end of its budget (`signoff sim
signoff/hebrailamp.toml cal_low --corner fast_wcs_cold --samples 0 --out
/work/runs/cal/oldbias_low_fwc`, on a copy of the tree of commit 9389002 with the bias block of
commit 6e67793).

## Fix

- The hysteresis branch gets a series switch, XMV11, driven by cal_b from a minimum inverter on cal
  (XMV12, XMV13).
- While cal is low, at power-up and in normal operation, the hysteresis is as before.
- While cal is high the branch is open and bias_ok falls where it rose. A sag then stops the search,
  and the logic restarts it once bias_ok is back.

The search that ends in cal_done therefore runs at about the rising threshold or above it on every
sample, and never down at the falling threshold of the power-up.

On the way up XMV6 starts to conduct before supply_good has finished rising, so the branch pulls the
rising threshold a few mV below the trip point of the open branch. With cal high bias_ok therefore
falls 2 mV to 4 mV above the supply where it rose. A supply that rests inside that window should
make the logic restart again and again without cal_done, which locks in no code. That case was not
simulated. The window lies at the rising threshold, 2.04 V to 2.49 V over the
corners, below the 2.7 V at which the amplifier's rows begin, so a supply that rests there is
outside the operating range and the search completes once VDD moves on.

## Thresholds

The supply_good bench now makes two passes. Each rises over 1 ms, holds and falls over 1 ms, and cal
rises during the second hold and follows VDD down. Each threshold is interpolated between time
points (`signoff sim signoff/hebrailamp.toml supply_good --corner C --out
/work/runs/cal/supply_good_C`, commit 53c8c54):

| Corner | Rises at | Falls at, cal low | Hysteresis | Rises again | Falls at, cal high | Rise less fall, cal high |
|---|---|---|---|---|---|---|
| typ | 2.2195 V | 2.0970 V | 122.5 mV | 2.2190 V | 2.2214 V | -2.4 mV |
| fast_wcs_cold | 2.0423 V | 1.9390 V | 103.3 mV | 2.0397 V | 2.0435 V | -3.8 mV |

The previous block on the same bench gives a hysteresis of 124.5 mV and 100.2 mV, and with cal high
it falls at 2.097 V and 1.942 V, so cal did not act on it (copies of the tree, run folders
/work/runs/cal/sg_oldbias_typ and sg_oldbias_fwc). A scratch copy of the fast_wcs_cold deck with cal
high on both passes rose at 2.0445 V and fell at 2.0435 V, which places the trip point of the open
branch 2 mV above the rise with cal low. At fast_wcs_cold the second pass rises 2.6 mV below the
first. That was not analysed further.

## Bench cal_low

VDD rises to 1.85 V in 5 us and climbs at 50 mV/us until bias_ok rises. It then sags at 5 mV/us
until bias_ok falls, steps back up by 5 mV in 0.1 us and holds there until cal_done. Two latches in
the deck end the climb and the sag, so the bench needs no prior knowledge of the threshold. After
cal_done VDD rises to 2.7 V in 2 us and the offset is read 3 us later over 1 us, at mid-supply, as
before. The climb was 25 mV/us. It is now faster because the sag takes back what VDD overshoots
while bias_ok rises.

| Figure | Meaning |
|---|---|
| vdd_threshold_v | VDD where bias_ok fell on the sag |
| vdd_search_v | VDD at the start of the search that ended in cal_done |
| vdd_hold_margin_mv | lowest VDD of that search above vdd_threshold_v |
| restarts | searches started after the 5 us ramp, less one |
| searches_on_ramp | searches started during the 5 us ramp (see below) |

The bench exits with an "error:" line when a reading is missing, when bias_ok never fell or fell at
the sag's floor of 1.85 V, when cal was low as bias_ok fell, when no search started after the fall,
or when the last search ran outside 5 mV plus or minus 1 mV above the threshold or saw VDD move by
2 mV or more.

## Results

`signoff sim signoff/hebrailamp.toml cal_low --corner C --samples 4 -j 2 --out
/work/runs/cal/low_fwc` and `/work/runs/cal/low_sc`, commit c53829f. The held case is the bench of
commit 6e67793 on the new bias block (copy of the tree, run folders /work/runs/cal/held_low_fwc and
held_low_sc), so both use the same mismatch draws.

| fast_wcs_cold sample | 1 | 2 | 3 | 4 |
|---|---|---|---|---|
| Threshold seen | 2.0485 V | 2.0105 V | 1.9456 V | 1.9155 V |
| Supply of the search | 2.0535 V | 2.0155 V | 1.9506 V | 1.9205 V |
| Restarts | 1 | 1 | 1 | 1 |
| Code, offset | 15, +0.050 mV | 13, +0.054 mV | 14, -0.089 mV | 20, -0.125 mV |
| Held case: supply, code, offset | 2.0537 V, 15, +0.050 mV | 2.0163 V, 13, +0.054 mV | 1.9521 V, 14, -0.089 mV | 1.9218 V, 20, -0.125 mV |

| slow_cold sample | 1 | 2 | 3 | 4 |
|---|---|---|---|---|
| Threshold seen | 2.2737 V | 2.2373 V | 2.1742 V | 2.1439 V |
| Supply of the search | 2.2787 V | 2.2423 V | 2.1793 V | 2.1489 V |
| Restarts | 1 | 1 | 1 | 1 |
| Code, offset | 15, +0.007 mV | 13, -0.013 mV | 14, -0.226 mV | 20, +0.010 mV |
| Held case: supply, code, offset | 2.2795 V, 15, +0.007 mV | 2.2437 V, 13, -0.013 mV | 2.1811 V, 14, -0.226 mV | 2.1506 V, 20, +0.010 mV |

Every sample restarted once, at 5.00 mV above the threshold that it met, and ended on the code and
offset of the held case (worst 0.226 mV against the row's 1 mV). The searches ran 0.2 mV to 1.8 mV
below those of the held case, whose climb overshoots the rising threshold. The three new devices
change the mismatch draws of every later device, so these sample numbers are not the draws of
earlier runs. Their codes spread from 13 to 20, against 15 and 16 before.

The CI run of commit c53697a, where the input stage and the class-AB core of the loop over the
input range change the draws again, met the same thresholds on every sample. Every sample
restarted once and searched 5 mV above its threshold. The codes were 14, 13, 14 and 11 at
fast_wcs_cold and 14, 13, 14 and 12 at slow_cold, and the offsets at 2.7 V -0.183, -0.139, -0.207,
-0.183, -0.243, -0.168, -0.274 and +0.360 mV (row calibration_low, worst 0.360 mV). The bench took
18.9 CPU-minutes there, against 18.1 for the held case in the CI run of commit 61d7432.

On sample 1 at fast_wcs_cold bias_ok was high for 0.3 us on the 5 us ramp, with VDD near 0.8 V, and
the logic started a search there and dropped it. No other sample of the eight did so. The bias block
alone on that ramp (scratch deck, fast_wcs_cold without mismatch) takes its own bias_ok up to 0.81 V
before the core starts, and the previous block does the same. Whether the shifter down to vdd_core
passes it depends on the draw. The 1 ms ramp of note bias_ok_supply does not show it. It is harmless
here because the search restarts once bias_ok falls, and it is left to the bias block's next change.

## Run time

CPU time of each `signoff sim` run above, from /usr/bin/time, on a machine that other jobs shared.
The sagging bench with the climb at 25 mV/us gave 564 s and 513 s on two runs at fast_wcs_cold, so
these times move by about 10% between repeats. The simulated time adds up the transients of the
four samples.

| Corner | Held case | Sagging case |
|---|---|---|
| fast_wcs_cold | 477 s, 230.8 us simulated | 503 s, 229.8 us simulated |
| slow_cold | 541 s, 267.1 us simulated | 570 s, 248.3 us simulated |

The time points do not depend on the machine's load. Sample 1 at slow_cold, whose threshold is
highest, took 26228 points in the held case, 27528 with the sag and a climb of 25 mV/us, and 25231
with 50 mV/us. Sample 4 at fast_wcs_cold, the lowest, took 21847, 23160 and 23005 (scratch copies of
those samples' decks with the count printed). The sagging case thus costs about what the held case
did, from 4% less to 5% more by sample.
