# Planted fault miller_half

The patch tests/faults/miller_half.patch draws the Miller capacitor XCM1 at half the area of XCM2
(w = l = 22.9 um, about 0.79 pF against 1.57 pF). It is a deliberate test bug, entered as a
[[fault]] that the row pm_fast must catch. The ac_fast bench takes about half a minute a corner, so the
fault's rerun at every corner stays cheap.

## The row that catches it

pm_fast from `signoff sim signoff/hebrailamp.toml ac_fast --corner typ,fast,skew_hot` on a copy of
the tree of commit 2c9607c with the patch applied, against the clean figures of that commit's CI
run (both by double injection):

| Corner | Phase margin, clean (deg) | With the fault (deg) | UGB, clean (MHz) | With the fault (MHz) |
|---|---|---|---|---|
| typ | 67.8 | 47.7 | 34.1 | 41.4 |
| fast | 56.7 | 36.1 | 48.7 | 56.5 |
| skew_hot | 61.3 | 43.6 | 33.6 | 39.5 |

The other three corners were not run with the fault by hand; CI runs the fault at all six.

## The model figures that move

`signoff sim signoff/hebrailamp.toml model --corner skew_hot`, clean and with the fault, on the
circuit before the Miller capacitors grew to 1.57 pF (1.5 pF then):

| Figure | Clean | With the fault |
|---|---|---|
| model.rise_cm1_pf | 1.354 | 0.675 (-50%) |
| model.rise_cm2_pf | 1.354 | 1.354 |
| model.rise_slew_rate_v_us | 44.7 | 57.9 (+29%) |
| model.mid_ugb_mhz | 35.9 | 41.8 (+16%) |
| model.mid_pm_deg | 73.1 | 61.8 |
| model.t_model_ns | 41.9 | 34.1 |
| model.t_transistor_ns | 42.1 | 50.5 |
| model.settle_error_pct | 0.4 | 32.4 |

The model sees the halved capacitor directly in its summing-block parameter cm1, and it predicts
a faster step from the higher slew rate and crossover. The transistors instead settle more slowly,
because the lower phase margin makes the step ring. With the fault the row model_settling misses
too (32.4% against 15%), since the model treats gp and gn as one node and cannot follow two
unlike Miller branches.
