# Output current limit

## Design

Each output device has a sense copy of one narrow finger at its own length, with the same gate and source: XMSP (0.5u/0.4u, 1/800 of MOP) and XMSN (0.5u/0.5u, 1/380 of MON). Its current is compared with a copy of the blim reference, and only the excess over that copy reaches a clamp on the output gate. The clamps pull gp toward vddo and gn toward vsso, so they act on the high-impedance gate nodes and need about 100 uA at most to overcome the summing stage.

The reference is a pcore leg of its own in the bias block (XMLIM, 2.5 uA at typ), outside the mode switch, so the limit is the same in both modes. In the core it enters the diode XMRD, and two sinks of the same 0.5u/0.5u unit finger copy it: 13 fingers for the source side and 22 for the sink side.

- Source side: the sense current of MOP meets the sink XMRP at sp. The excess enters the diode XMEP and is mirrored by 16 into the PMOS diode XMCPD, which drives the clamp XMCLP on gp (24 times the excess in all).
- Sink side: the sense current of MON is folded up through the wide PMOS diode XMEN and copied 1:1 into cn, where it meets the sink XMRN. The excess enters XMCND, which drives the clamp XMCLN on gn (10 times the excess).

The limit then sits near N times the reference plus N times the summing stage's drive over the clamp gain. The second part makes the fast-mode limit 5% to 21% higher than the slow-mode one.

In shutdown, pcore at vdd turns XMLIM off, and the sense devices have no gate drive with gp at vddo and gn at vsso. An op with those three nodes held by sources (scratch decks sd_typ and sd_skew_hot) gave currents below 0.1 nA in every device of the limit at typ and skew_hot. The clamps would pull the same way as the shutdown clamps in any case.

## Results

Run `short` at every corner, schematic of the core (runs final_lim_short_CORNER). The bench holds out at a rail through 1 Ohm and steps the input from that rail to the other. It then releases the short and, with out at mid-supply, steps the input by 1 V each way into 15 Ohm to mid-supply and the fixture's 20 pF.

| Corner | Sourced, fast / slow (mA) | Sunk, fast / slow (mA) | Ringing (%) | Recovery (us) | CPU (s) |
|---|---|---|---|---|---|
| typ | 27.10 / 23.52 | 26.90 / 22.72 | 1.42 | 0.69 | 49.6 |
| slow | 31.11 / 26.87 | 29.90 / 25.27 | 1.37 | 0.82 | 51.8 |
| slow_cold | 20.69 / 17.58 | 19.37 / 15.96 | 1.66 | 0.78 | 51.0 |
| fast | 26.87 / 22.90 | 27.85 / 22.99 | 2.05 | 0.60 | 47.6 |
| skew_hot | 38.65 / 36.88 | 41.16 / 35.27 | 0.99 | 0.70 | 48.0 |
| fast_wcs_cold | 22.07 / 18.86 | 22.74 / 18.65 | 1.74 | 0.81 | 47.8 |

The short-circuit current stays between 15.96 mA (slow_cold, sunk, slow mode) and 41.16 mA (skew_hot, sunk, fast mode). The ringing is the worst of the shorted and the 15 Ohm cases, and the shorted cases lead at every corner. The bench takes 4.9 CPU-minutes over the six corners (user time of `signoff sim`).

With 15 Ohm, out stays 0.3 V to 0.5 V from mid-supply, and the limit falls by 10% to 25% because the output device has less V_DS than its sense copy. At slow_cold in slow mode it is 13.9 mA sunk. No row holds this case.

The limit adds 9.3 uA to the supply at typ and 10.4 uA at skew_hot in fast mode (idd_fast 1.0048 to 1.0141 mA and 1.3761 to 1.3865 mA, runs final_base_idle and final_lim_idle). In slow mode it adds 5 uA. The sense copies show up in the benches' vddo and vsso currents (iq_mon_fast_ua 574.3 to 577.0 uA at typ in force). The phase margin falls by 0.06 degrees at typ and 0.07 degrees at skew_hot in fast mode (68.25 to 68.18 and 61.59 to 61.52 degrees) because of the small gate and drain loads on gp and gn.

## The clamps at the locked loads

swing, force and settle were run at typ, slow_cold and fast_wcs_cold with the clamps in place (runs cmp_lim_BENCH_CORNER) and with the clamps' gates tied to their sources in a copy (runs cmp_tied_BENCH_CORNER). The largest difference is 0.05 uV in a swing error (0.202981 mV against 0.203029 mV, slow_cold, high rail, slow mode). Every force figure agrees to 0.001% and every settling time to 1.3 ps. The clamps do not act at these loads.

## Attempts

1. Long reference mirrors (2u/1u diode, 48u/1u sink), a PMOS reference for the sink side made by an NMOS copy of blim into a PMOS diode, and a clamp gain of 20 each side (run short1_typ). The current was 24.5 mA sourced and 30.5 mA sunk in fast mode, and the ringing was 35.9%. Cause: the comparison node sp rests near 0 V while the sink is in triode and must climb to the excess diode's V_GS (about 0.8 V) before a clamp acts. Its 48u sink drain and triode channel made that take 8 ns to 10 ns, while gp slewed at 38 mV/ns (scratch transient q_typ).
2. Short unit fingers of 0.5u/0.5u for every reference copy (scratch variants at typ: 8.6% sourced). At that length the NMOS copy that fed the PMOS reference ran 42% above the diode's current, because its V_DS (VDD minus a PMOS V_SG) was far from the diode's, so the sink side was folded through a PMOS diode onto an NMOS copy of blim instead (run short3). The ringing fell to 8.6% at fast, but the sunk current rose to 50.7 mA at skew_hot. The fold diode (1u/0.5u) left XMSN 0.43 V of V_DS there, so the sense copy fell into triode and the limit lost its grip.
3. The fold diode widened to 8u, the clamp gain cut to 24 on the source side and 10 on the sink side (run short4). The ringing fell to 2.7% at most, because a lower gain lets the limit settle closer to the peak that the delay sets. The limit grew softer, and the reference fingers then centred the range: 13 for the source side, 22 for the sink side (run final_lim_short).

## Fault

The planted fault limit_mode_reference takes XMLIM's gate from bp, the mode-switched line, which is the failing case of the plan's review. At typ it gives 53.75 mA sourced in fast mode and 13.12 mA sunk in slow mode (run fault_typ), so short_current_min and short_current_max both miss.

## Open

- Every figure here is from the core's schematic. The drawn core has none of these devices yet.
- Neither mismatch nor a supply or temperature outside the locked corners was run. The margins at the corners are 6% at the low end and 9% at the high end.
- The plot deck limit_curve (output current against a forced output voltage, both modes) ran once at typ with the schematic. Its image is not in the datasheet until the core is redrawn, because the plots simulate the drawn core.
