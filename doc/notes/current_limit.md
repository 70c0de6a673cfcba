# Output current limit

## Design

Each output device has a sense copy of one narrow finger at its own length, with the same gate and source: XMSP (0.5u/0.4u, 1/800 of MOP) and XMSN (0.5u/0.5u, 1/380 of MON). Its current is compared with a copy of the blim reference, and only the excess over that copy reaches a clamp on the output gate. The clamps pull gp toward vdd and gn toward vss, so they act on the high-impedance gate nodes and need about 100 uA at most to overcome the summing stage. Past the sense copies the limit runs from vdd and vss, not from vddo and vsso (note classab_limit_wiring).

The reference is a pcore leg of its own in the bias block (XMLIM, 2.5 uA at typ), outside the mode switch, so the limit is the same in both modes. In the core it enters the diode XMRD, a 0.5u/0.5u unit finger. The sink side copies it with 22 sinks of the same finger. The source side needs a PMOS copy: the unit finger XMRF folds it into the PMOS diode XMRFD, and XMRP copies that with 22 PMOS unit fingers.

- Source side: the sense current of MOP ends in the NMOS diode XMSD at sp, and XMSM copies twice that current into cp, where it meets XMRP. The excess is drawn from the PMOS diode XMCPD, which drives the clamp XMCLP on gp (12 times the excess at cp, 24 times the sense excess).
- Sink side: the sense current of MON is folded up through the wide PMOS diode XMEN and copied 1:1 into cn, where it meets the sink XMRN. The excess enters XMCND, which drives the clamp XMCLN on gn (10 times the excess).

The sense copies sit in the output devices' arrays, so sp and sn run the length of the core. Each ends in a diode that always carries the sense current, so its wiring only adds a short time constant. The comparison nodes cp and cn must swing by about a V_GS before a clamp acts, so their wiring sets the overshoot. The layout must keep them short:

- cp: XMSM, XMRP, XMCPD and the gate of XMCLP are placed together, next to gp.
- cn: XMENM, XMRN, XMCND and the gate of XMCLN are placed together, next to gn.
- For matching, XMSD sits beside XMSM, XMEN beside XMENM, XMRFD beside XMRP and XMRF beside XMRD.
- sp and sn may be long. rf and blim are static.

The limit then sits near N times the reference plus N times the summing stage's drive over the clamp gain. The second part makes the fast-mode limit 5% to 22% higher than the slow-mode one.

In shutdown, pcore at vdd turns XMLIM off, and the sense devices have no gate drive with gp at vddo and gn at vsso. An op with those three nodes held by sources (scratch decks sd_typ and sd_skew_hot) gave currents below 0.1 nA in every device of the limit at typ and skew_hot. The clamps would pull the same way as the shutdown clamps in any case.

## Results

Run `short` at every corner, schematic of the core (runs lim2/bare_short_CORNER). The bench holds out at a rail through 1 Ohm and steps the input from that rail to the other. It then releases the short and, with out at mid-supply, steps the input by 1 V each way into 15 Ohm to mid-supply and the fixture's 20 pF.

| Corner | Sourced, fast / slow (mA) | Sunk, fast / slow (mA) | Ringing (%) | Recovery (us) | CPU (s) |
|---|---|---|---|---|---|
| typ | 28.21 / 24.85 | 26.90 / 22.72 | 1.41 | 0.70 | 58.6 |
| slow | 30.71 / 26.46 | 29.90 / 25.27 | 1.37 | 0.82 | 59.0 |
| slow_cold | 20.21 / 17.72 | 19.37 / 15.96 | 1.66 | 0.78 | 59.3 |
| fast | 30.20 / 26.63 | 27.85 / 22.99 | 1.77 | 0.62 | 61.9 |
| skew_hot | 38.85 / 37.12 | 41.16 / 35.27 | 0.99 | 0.70 | 57.9 |
| fast_wcs_cold | 25.32 / 22.40 | 22.74 / 18.65 | 1.67 | 0.83 | 62.0 |

With the core's schematic, the table above gives short_current_min 15.96 mA (slow_cold, sunk, slow mode) and short_current_max 41.16 mA (skew_hot, sunk, fast mode), against at least 15 mA and at most 45 mA. limit_ringing takes the worst of the shorted and the 15 Ohm cases, and the shorted cases lead at every corner. With the extracted core, in the CI run of commit 2c9607c that the README names, the same rows read 15.96 mA and 41.17 mA, and the short bench took 7.8 CPU-minutes over the six corners (5.8 in the run of commit 9def3a5, on a faster machine).

With 15 Ohm, out stays 0.3 V to 0.5 V from mid-supply, and the limit falls by 10% to 25% because the output device has less V_DS than its sense copy. At slow_cold in slow mode it is 13.9 mA sunk. No row holds this case.

The limit adds about 18 uA to the supply in fast mode, at typ and at skew_hot. The present source side (section "Wiring on the comparison nodes") draws 8.4 uA more than the first one at typ and 7.8 uA more at skew_hot (idd_fast 1.0141 to 1.0225 mA and 1.3865 to 1.3943 mA, runs lim2/orig_idle_CORNER and lim2/bare_idle_CORNER). XMSM copies twice the sense current at rest, and the fold draws the 2.5 uA copy of blim. The sense copies show up in the benches' vddo and vsso currents. The phase margin in fast mode is 68.17 degrees at typ and 61.51 degrees at skew_hot, 0.01 degrees below the first source side (runs lim2/orig_ac_fast_CORNER and lim2/bare_ac_fast_CORNER).

## The clamps at the locked loads

swing, force and settle were run at typ and fast_wcs_cold with the clamps in place (runs lim2/bare_BENCH_CORNER) and with the clamps' gates tied to their sources in a copy (runs lim2/tied_BENCH_CORNER). Every figure of the three benches agrees to 3 ppm (0.353282 mV against 0.353283 mV in the worst case, a swing error at typ in slow mode). The clamps do not act at these loads. The benches are deterministic: two clean-clone CI runs of commits c53697a and 1cbaf35 gave the same values.csv to the last digit, so the run-to-run spread of these figures is below their printed resolution, and 3 ppm lies well inside the solver's relative tolerance of 1e-4. The same check with the earlier source side (runs cmp_lim_BENCH_CORNER and cmp_tied_BENCH_CORNER, which also covered slow_cold) gave the same result.

## Attempts

1. Long reference mirrors (2u/1u diode, 48u/1u sink), a PMOS reference for the sink side made by an NMOS copy of blim into a PMOS diode, and a clamp gain of 20 each side (run short1_typ). The current was 24.5 mA sourced and 30.5 mA sunk in fast mode, and the ringing was 35.9%. Cause: the comparison node sp rests near 0 V while the sink is in triode and must climb to the excess diode's V_GS (about 0.8 V) before a clamp acts. Its 48u sink drain and triode channel made that take 8 ns to 10 ns, while gp slewed at 38 mV/ns (scratch transient q_typ).
2. Short unit fingers of 0.5u/0.5u for every reference copy (scratch variants at typ: 8.6% sourced). At that length the NMOS copy that fed the PMOS reference ran 42% above the diode's current, because its V_DS (VDD minus a PMOS V_SG) was far from the diode's, so the sink side was folded through a PMOS diode onto an NMOS copy of blim instead (run short3). The ringing fell to 8.6% at fast, but the sunk current rose to 50.7 mA at skew_hot. The fold diode (1u/0.5u) left XMSN 0.43 V of V_DS there, so the sense copy fell into triode and the limit lost its grip.
3. The fold diode widened to 8u, the clamp gain cut to 24 on the source side and 10 on the sink side (run short4). The ringing fell to 2.7% at most, because a lower gain lets the limit settle closer to the peak that the delay sets. The limit grew softer, and the reference fingers then centred the range: 13 for the source side, 22 for the sink side (run final_lim_short).

## Wiring on the comparison nodes

The first drawn core (commit 5730d17) put the sense copies in the output devices' arrays, far from their comparison devices. Its extraction put about 40 fF of wiring on each of sp and cn, the comparison nodes of that version, and the ringing of the drawn core rose above the 10% row at typ, fast, fast_wcs_cold and slow_cold. A comparison node rests at a rail while the sense current is below its reference, and it must climb by about a V_GS before its clamp acts. Its wiring slows that climb while gp or gn keeps slewing (about 37 mV/ns on gp and 47 mV/ns on gn at typ, scratch transients lim2/quick/base_typ_caps and lim2/quick/e3_typ_sp50_cn50_cp50_sn50).

We modelled the wiring on the schematic with capacitors to vss inside hebrailamp_classab, in scratch copies only. Two models were run:

- layout model: 50 fF on sp and sn, which may be long, and 10 fF on cp and cn, which must stay short (runs lim2/lay_short_CORNER),
- four-net model: 50 fF on each of sp, cn, cp and sn (runs lim2/lit_short_CORNER, and lim2/base_caps_CORNER for the earlier source side).

With the four-net model, the earlier design gave 15.72% at typ, 2.35% at slow, 13.06% at slow_cold, 17.58% at fast, 1.00% at skew_hot and 16.03% at fast_wcs_cold, led by the source side in fast mode.

### Attempts

Scratch transients of the fast-mode shorts at one corner (lim2/quick/NAME_CORNER_CAPS) compared the options.

1. Half the sense ratio on both sides, with twice the reference fingers and half the clamp gain (e2, four-net model): 11.6% sourced and 12.2% sunk at typ. The triode capacitance of the reference fingers grows with the current, so the comparison node gets no faster.
2. A PMOS cascode with its gate at vss between sp and a short comparison node, which costs no static current (e1). The source side read 6.5% at typ with no wiring on the new node, 18.0% with 50 fF on it, and 8.6% at fast with 10 fF on it and on cp. Two nodes still swing in series, and the sourced limit rose by 12%, half of it from the cascode's body effect (e1s, with the body on sp).
3. A small trickle into each comparison node from 0.5u/10u devices on bp and bn (e3t): no change, because the reference copy takes the trickle. Pre-bias can only hold a node downstream of the comparison.
4. A PMOS copy of the reference folded from blim, compared with a 1:1 copy of the sense current on cp, so that cp is also the clamp's gate (e3b). With 10 fF on cp and cn the ringing was 3.3% at typ and with 20 fF 5.8%. With the four-net model it was 12.3% at typ and 16.7% at slow_cold (runs lim2/e3b_lit_short_CORNER). The fold's NMOS copy sees about 2.4 V of V_DS against 0.7 V on XMRD, so the reference grows. With 11 PMOS fingers in place of 13, the sourced limit in fast mode came within -5% to +12% of the earlier one over the corners.
5. Twice the sense current into cp, with twice the PMOS reference fingers and half the clamp width (e4, kept): 2.6% at typ with the layout model, 7.9% with 50 fF on cp. Four times (e6) gave 10.0% with 50 fF, as the reference fingers' capacitance catches up.
6. Sink side with 50 fF on cn: twice the current (e5) gave 14.6% and half the current with twice the clamp gain (e7) 16.1%. Half the clamp gain (e8) gave 2.2%, but the sunk limit rose from 26.9 mA to 30.5 mA at typ. Scaled alike, skew_hot would reach about 47 mA, above the 45 mA row. The sink side was left as it was.

### Results

Worst ringing of the short bench with the final source side (runs lim2/lay_short_CORNER, lim2/lit_short_CORNER and lim2/bare_short_CORNER). The currents are the same in all three, as in the table of the Results section, and the recovery is 0.62 us to 0.83 us.

| Corner | No wiring (%) | Layout model (%) | Four-net model, sourced / sunk (%) |
|---|---|---|---|
| typ | 1.41 | 3.33 | 7.91 / 9.77 |
| slow | 1.37 | 1.37 | 2.04 / 1.37 |
| slow_cold | 1.66 | 3.08 | 9.63 / 10.08 |
| fast | 1.77 | 4.43 | 8.69 / 11.80 |
| skew_hot | 0.99 | 1.00 | 0.21 / 1.00 |
| fast_wcs_cold | 1.67 | 1.69 | 6.35 / 8.99 |

With the layout model every corner is below 4.5%. With 50 fF on cn the sink side still misses at fast and slow_cold, because its comparison node is the one that must stay short. The source side stays below 10% even with 50 fF on cp.

Six mismatch samples at typ (runs lim2/mc_bare_short_typ and lim2/mc_orig_short_typ) gave a standard deviation of 3.2 mA for the sourced limit in fast mode, against 2.1 mA with the earlier source side, because the fold adds two unit fingers to the reference path. The sink side, which did not change, read 2.6 mA and 3.5 mA in the same two runs, so six samples only bound the spread roughly.

## Fault

The planted fault limit_mode_reference takes XMLIM's gate from bp, the mode-switched line, which is the failing case of the plan's review. At typ it gives 54.59 mA sourced in fast mode and 13.12 mA sunk in slow mode (run lim2/fault_short_typ), so short_current_min and short_current_max both miss.

## Drawn core

The core was redrawn with the comparison nodes short (note classab_limit_wiring), and the limit's
comparison and clamps moved from vddo and vsso to vdd and vss so that the layout could route. The
figures of the drawn core are in the README, from the clean-clone CI run.

## Open

- Mismatch was run with six samples at typ only, on the schematic. The limit moves with a sigma
  of about 3 mA there, against a margin of 6% at the low end and 9% at the high end over the
  corners, so some dies at the corners would leave the 15 mA to 45 mA window. No row holds the
  limit over mismatch.
- A supply or temperature outside the locked corners was not run.
- With the amplifier driven open-loop to the high rail, MOP has little V_DS while its sense copy
  keeps its own, so the limit can act with a small output current. The calibration's integration
  phases drive out to a rail this way. No bench measures how far the limit then acts.
