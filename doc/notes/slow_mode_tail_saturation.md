# The PMOS tail source left saturation in slow mode

The current-switch gate vsw sits one V_SG of the replica XMSR below VDD, less the drop across the replica resistor. The switch XMSW takes the tail current once ptail rises above vsw plus its own V_SG, so the tail source XMTAIL keeps about that drop across it while the NMOS pair carries the tail. XMSR runs at the switch's density in each mode because its sink XMSRN mirrors bn, which slow mode divides by four.

## Fault

In slow mode at slow_cold, above an input common mode of about 1.8 V, XMTAIL sat at a V_SD of 0.11 V and its current fell from 17.9 uA to 16.9 uA. Fast mode kept 0.40 V. The replica resistor was one 50 kOhm rppd carrying the mode-scaled current of XMSRN, so its drop was about 0.4 V to 0.65 V in fast mode but only 0.10 V to 0.17 V in slow mode. The handover in slow mode also moved up to 1.82 V at slow_cold and to 2.78 V at the fast corner.

## Fix

The resistor is now a string of four equal rppd segments (XRSW1 to XRSW4, 190 squares each). A PMOS switch XMRS, driven by fastb from the bias block's mode inverter, shorts the top three segments in fast mode. Fast mode keeps one segment at 10 uA, and slow mode has all four at 2.5 uA, so the drop is the same in both modes and the replica still runs at the switch's density. Equal segments keep the 4:1 ratio together with their contact resistance. XMRS is a PMOS with its gate at VDD in slow mode, so it is never driven far below its source. fastb is a new port of hebrailamp_bias and hebrailamp_input and carries 10 fF in hebrailamp_wires.

The cm bench now runs fast mode and then slow mode. For each mode it prints the tail's V_SD and current at eleven common-mode points, their minimum over a 10 mV sweep (tail_vsd_min_v_fast, tail_current_min_ua_slow and so on), the handover (the common mode where XMSW carries half the tail), the replica drop, and pair_share_min, the least sum of the four pair currents over the tail current. offset_span_mv and ugb_spread_pct remain fast-mode figures, and the slow-mode ones are offset_span_mv_slow and ugb_spread_pct_slow. The run is void if the mode pin did not act (the tail ratio between the modes must lie between 3 and 5).

## Results

Both columns come from `signoff sim signoff/hebrailamp.toml cm --corner CORNER` with the two-mode cm bench. The "before" runs use the input stage without the resistor string. Minimum over the common-mode sweep from 0.2 V to VDD - 0.2 V:

| Corner | Mode | Tail V_SD before (V) | Tail V_SD after (V) | Tail current before (uA) | Tail current after (uA) | Tail at 0.2 V (uA) | Handover before (V) | Handover after (V) |
|---|---|---|---|---|---|---|---|---|
| typ | fast | 0.501 | 0.506 | 93.61 | 93.62 | 94.55 | 2.01 | 2.01 |
| typ | slow | 0.139 | 0.519 | 23.19 | 24.46 | 24.69 | 2.50 | 2.11 |
| slow | fast | 0.581 | 0.594 | 97.26 | 97.28 | 98.01 | 1.37 | 1.36 |
| slow | slow | 0.162 | 0.597 | 23.47 | 25.10 | 25.27 | 1.96 | 1.51 |
| slow_cold | fast | 0.398 | 0.405 | 68.38 | 68.39 | 69.01 | 1.43 | 1.42 |
| slow_cold | slow | 0.109 | 0.410 | 16.90 | 17.76 | 17.91 | 1.82 | 1.51 |
| fast | fast | 0.469 | 0.473 | 98.45 | 98.46 | 99.54 | 2.34 | 2.33 |
| fast | slow | 0.130 | 0.492 | 25.11 | 26.10 | 26.38 | 2.78 | 2.42 |
| skew_hot | fast | 0.643 | 0.664 | 132.07 | 132.12 | 133.04 | 1.27 | 1.24 |
| skew_hot | slow | 0.179 | 0.662 | 31.89 | 34.10 | 34.31 | 1.91 | 1.42 |

After the change the tail current falls by at most 1.1% across the sweep in either mode, which is channel-length modulation, against 4.8% to 7.1% in slow mode before. pair_share_min stays at 0.98 or more at every corner in both modes, so the NMOS pair takes the switched current wherever the handover lands. The slow-mode handover now sits near the fast-mode one.

The other benches, before and after, at the same corners (`signoff sim signoff/hebrailamp.toml BENCH --corner CORNER`):

| Bench | Corner | Before | After |
|---|---|---|---|
| ac_fast ugb_mhz, pm_deg | slow_cold | 29.01, 70.07 | 29.17, 70.03 |
| ac_fast ugb_mhz, pm_deg | fast | 41.43, 64.04 | 41.39, 64.23 |
| ac_slow ugb_mhz, pm_deg | slow_cold | 7.71, 64.66 | 7.85, 61.83 |
| ac_slow ugb_mhz, pm_deg | fast | 13.74, 66.01 | 13.75, 65.56 |
| ac_slow ugb_mhz, pm_deg | skew_hot | 9.93, 63.29 | 10.08, 62.46 |
| ac_slow ugb_mhz, pm_deg | slow | 6.42, 69.74 | 6.42, 69.66 |
| ac_slow ugb_mhz, pm_deg | typ | 9.41, 70.97 | 9.42, 69.89 |
| settle t_ns | slow_cold | 78.89 | 78.82 |
| settle t_ns | fast | 48.84 | 48.73 |
| func error_mv | slow_cold | 0.517 | 0.517 |
| func error_mv | fast | 0.381 | 0.380 |

The slow-mode phase margin at the handover drops by 2.8 degrees at slow_cold, to 61.8 degrees against the 55 degree limit, as the handover moves from 1.82 V to 1.51 V. It is now the least slow-mode margin of the five corners, where skew_hot held it before.

## Operating point in slow mode

With the tail saturated in slow mode, the op at a high common mode at the fast corner often fails Newton, gmin and source stepping, and the default transient op (100 ns steps over 10 us) then stops on a too small step. The cm bench therefore sets the transient op to 10 ns steps over 50 us. Every point is still checked (input at its common mode, output following, the AC analysis on the same operating point, an AC plot present). At slow_cold most ops fall back to the transient op, so the two-mode cm run there takes about 190 s to 205 s, against about 80 s with the default transient op and about 30 s for the former fast-only bench. The other corners take 22 s to 55 s.

## Second change: a smaller drop and a half-density tail

With a drop of 0.5 V the fast-mode handover at 2.7 V lay at 1.24 V to 1.42 V, so mid-supply
(1.35 V) sat inside it, and the switch carried 57% of the tail at 27 C on the slow process with
bcs passives (31% on the typical process). The offset there mixes those of both pairs, while at
3.3 V and 3.6 V the PMOS pair works alone. One trim code cannot null both, and the trim bench
missed offset_trimmed at skew_hot (1.305 mV on one of 16 samples, fast mode at 3.6 V, with the
code chosen at 2.7 V; `signoff sim signoff/hebrailamp.toml trim --corner skew_hot --samples 16`,
extracted core, commit 51ebbe0).

Fix: each segment is now 90 squares, for a drop near 0.25 V in both modes, and the tail source
runs at half the line density (XMTAIL 180u/2u on its own line XMTD, XMTS), so that its V_DSsat
stays below the smaller drop. At 2.7 V, 27 C and mid-supply, the switch's share of the tail in
fast mode is now 0.7% to 2.2% on tt, ff, fs and sf, 2.2% on ss with wcs passives and 8.9% on ss
with bcs passives, and 0.3% or less in slow mode (op decks of the whole amplifier, schematic).

The tail current then falls by at most 2.0% across the sweep (`cm --corner slow_cold`: 69.31 uA
to 68.06 uA in fast mode and 17.98 uA to 17.73 uA in slow mode, with a minimum V_SD of 0.20 V;
`--corner skew_hot`: 133.7 uA to 131.3 uA; ff, 125 C, 2.7 V: 130.0 uA to 127.4 uA). The fast-mode
handover at slow_cold moved up to 1.63 V, and pair_share_min stays at 0.99 or more. The phase
margins stay at 63.6 degrees or more in fast mode and 61.7 degrees or more in slow mode at the
five corners (`ac_fast`, `ac_slow`, extracted core, commit 4ece0bc).
