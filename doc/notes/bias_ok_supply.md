# bias_ok rose long before the supply could hold a calibration

bias_ok was the inverse of the start-up detector's node sense, so it rose as soon as the
beta-multiplier ran. On a slow VDD ramp the calibration would then wait its start delay and run
the whole search while VDD is still far below its final level, and lock in a code chosen for the
wrong supply. The same ramp bench as below, run on the previous hebrailamp_bias (scratch
deck with the bench's corner headers, not a bench of the project), gives bias_ok above half of
VDD from these supplies onwards:

| Corner | VDD at which the old bias_ok rose |
|---|---|
| typ | 0.60 V |
| slow_cold | 0.74 V |
| skew_hot | 0.49 V |
| fast_wcs_cold | 0.64 V |

Cause: the start-up detector only tells that the core conducts, and the core conducts well below
the supply at which the input pairs, the summing stage and the output pair have their headroom.

## Fix

bias_ok is now NOR(sense, supply_bad), so it rises only once the core runs and VDD has passed a
supply threshold. The threshold comes from a stack from vdd of a PMOS diode (XMV1), an rppd
resistor (XRV, about 1.0 MOhm) and an NMOS diode (XMV2). XMV3 mirrors the stack current 1:1
against a 1 uA leg of the core (XMV4), so supply_low falls once

    VDD > V_SG + V_GS + I_core R

with I_core the leg current. Both diodes run at low current density, so their voltages fall with
temperature, and the core leg's PTAT part offsets most of that fall. Two inverters square the
slow edge of supply_low into supply_good and supply_bad. Once supply_good is high, XMV5 (an eighth
of XMV3) joins the mirror through XMV6, which lowers the falling threshold by 0.10 V to 0.16 V. The
series switch XMV11 opens that branch while cal is high (note calibration_supply_sag).

The spread that remains follows the core current, which moves with process and with the rppd
corner because the core runs in moderate inversion. It is widest between ff with wcs passives at
-40 C and ss with bcs passives at 125 C. Mismatch adds about 40 mV sigma, most of it from the
core current itself, so the highest corner is placed near 2.5 V.

Two other sizings were tried on this bench:

- 2150 um of rppd rose at 2.10 V to 2.59 V, with 42 mV sigma at skew_hot (10 samples), which puts
  its 3 sigma end above 2.7 V.
- The mirror at 40 um / 2 um and the core leg at 4 um / 4 um cut the sigma only to 39 mV. Their
  larger leakage let bias_ok reach 0.61 V to 0.75 V while the core started, above the input
  threshold of the shifter down to vdd_core, so they were dropped.

## Thresholds

From `signoff sim signoff/hebrailamp.toml supply_good --corner C --out /tmp/supply_good_C` for the
locked corners, and for the crossings from a scratch copy of the crossings configuration with only
this bench added (`signoff sim /tmp/supply_crossings.toml supply_good --corner C`). VDD ramps from
0 V to the corner's VDD in 1 ms and back down in 1 ms, and bias_ok counts as high above VDD / 2.

| Corner | Process, temperature, passives | bias_ok rises at | bias_ok falls at | Hysteresis |
|---|---|---|---|---|
| typ | tt, 27 C, typ | 2.220 V | 2.095 V | 124 mV |
| slow | ss, 125 C, wcs | 2.306 V | 2.161 V | 145 mV |
| slow_cold | ss, -40 C, wcs | 2.271 V | 2.166 V | 105 mV |
| fast | ff, -40 C, bcs | 2.152 V | 2.039 V | 113 mV |
| skew_hot | ss, 125 C, bcs | 2.491 V | 2.331 V | 159 mV |
| fast_wcs_cold | ff, -40 C, wcs | 2.042 V | 1.942 V | 100 mV |
| fs_cold | fs, -40 C, typ | 2.201 V | 2.094 V | 107 mV |
| fs_hot | fs, 125 C, typ | 2.251 V | 2.104 V | 147 mV |
| sf_cold | sf, -40 C, typ | 2.216 V | 2.107 V | 109 mV |
| sf_hot | sf, 125 C, typ | 2.278 V | 2.128 V | 150 mV |

With mismatch (`--samples 10 -j 2`, 10 samples each), the rising threshold spans:

| Corner | Lowest | Highest | Sigma |
|---|---|---|---|
| typ | 2.129 V | 2.245 V | 40 mV |
| skew_hot | 2.400 V | 2.512 V | 39 mV |
| fast_wcs_cold | 1.947 V | 2.070 V | 41 mV |

The highest corner lies 209 mV, or about 5 sigma, below the lowest supply of the specification.
The lowest lies with fast devices in the cold, below the 2.2 V aimed at. The amplifier's function
at that supply was not simulated.

## Static current

The block's supply current at the top of the ramp, against the previous block in a scratch deck
with the same corner headers:

| Corner | VDD | Block before | Block after | Added |
|---|---|---|---|---|
| typ | 3.3 V | 19.78 uA | 22.68 uA | 2.90 uA |
| slow | 2.7 V | 19.60 uA | 21.97 uA | 2.38 uA |
| slow_cold | 2.7 V | 14.57 uA | 16.39 uA | 1.82 uA |
| fast | 3.6 V | 21.72 uA | 25.18 uA | 3.47 uA |
| skew_hot | 2.7 V | 26.37 uA | 29.40 uA | 3.03 uA |
| fast_wcs_cold | 3.6 V | 18.67 uA | 22.11 uA | 3.43 uA |

About 1 uA of it is the core leg, and the rest is the stack.

## Below the thresholds

Under about 0.5 V every device of the block is below threshold and bias_ok is set by leakage. On
the way up it reaches at most 511 mV (typ), 507 mV (slow), 502 mV (skew_hot), 399 mV (fast),
398 mV (fast_wcs_cold) and 86 mV (slow_cold) before the core starts and pulls it low (figure
leakage_peak_mv of the same bench). The shifter down to vdd_core reads a high input from 0.535 V
(fast) to 0.572 V (slow) at vdd_core = 1.08 V (a DC sweep of the shifter in a scratch deck, not a
bench of the project), so it does not see these levels. The margin is 40 mV at typ and larger
elsewhere. The previous block held bias_ok at VDD over the same range.

## Whole circuit

| Bench at typ | Before | After |
|---|---|---|
| startup (t_us) | 0.596 us | 0.596 us |
| idle (idd_fast_ma) | 0.878 mA | 0.881 mA |
| settle (t_ns) | 61.1 ns | 61.1 ns |
| ac_fast (pm_deg) | 70.5 deg | 70.5 deg |
| cal, 2 samples (offset_mv) | not run | 0.092 mV and 0.341 mV |

The commands were `signoff sim signoff/hebrailamp.toml BENCH --corner typ --out DIR` and
`signoff sim signoff/hebrailamp.toml cal --corner typ --samples 2 -j 2 --out /tmp/supply_cal`.
In the cal bench both supplies rise in 5 us, so bias_ok is already high when cal_start arrives
and the search starts from the logic's start delay as before. The calibration bench on the 1 ms ramp with vdd_core
first (CAL_POWER_UP=core_first) has not been run to its end.

## Fast supply ramps

With vdd, vddo and vdd_core ramped together from 0 V, bias_ok was read at 0.5 V in copies of the
startup deck (ngspice on the netlists of commit 2c9607c, not a bench of the project). On a 10 us
ramp it rose once, at 6.1 us to 8.6 us with VDD at 2.21 V (fast), 2.28 V (typ) and 2.33 V
(slow_cold). On a 100 ns ramp it rose first at 49 ns to 72 ns with VDD at 1.75 V to 1.93 V, before
the bias ran, fell 19 ns to 29 ns later, and rose for good at 0.16 us (fast), 0.22 us (typ) and
0.34 us (slow_cold). At typ and fast a second pulse shorter than 1 ns came between. The
calibration logic restarts on each fall, so a user should not take bias_ok as a ready flag on such
a ramp.
