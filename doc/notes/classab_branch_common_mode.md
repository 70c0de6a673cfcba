# The class-AB branch current follows the input pair

The NMOS pair draws its tail from the top folding nodes nfold_l and nfold_r, so each summing branch carries the top source's current less half the NMOS tail. In fast mode at typ that is 100 uA with the PMOS pair alone and 55 uA with the NMOS pair alone. The class-AB pair sits in the right branch, and with less branch current both translinear loops raise Iq. The idle bench now reads Iq (the mean of the MOP and MON currents) and the fast-mode supply current at a common mode of 0.3 V, mid-supply and VDD - 0.3 V, with the load returned to the input level so that the output pair carries no load current. The spread is the largest deviation from the mid-supply value.

## Figures as built

`signoff sim signoff/hebrailamp.toml idle --corner typ`, circuit of commit dcaf0a5 with the new idle bench:

| Mode | Iq at 0.3 V (uA) | Iq at mid-supply (uA) | Iq at VDD - 0.3 V (uA) | Spread |
|---|---|---|---|---|
| fast | 394.8 | 452.4 | 757.9 | 67.5% |
| slow | 115.2 | 140.5 | 263.5 | 87.5% |

The fast-mode supply current is 0.824 mA, 0.881 mA and 1.189 mA at the three levels (spread 34.9%).

## Attempts to hold the branch current

Each attempt was run on the schematic with the extracted core (`signoff sim signoff/hebrailamp.toml BENCH --corner CORNER`). None is kept, because each one misses the phase margin row at the handover.

1. The top sources carry an extra half NMOS tail. A 0.95u/2u output of the handover mirror sinks from the top sources' diode line bpt (a new port of hebrailamp_input and hebrailamp_summing), so each top source rises from 100 uA to 150 uA while the NMOS pair works. At typ the branch stays within 2% and Iq at 3.0 V falls from 758 uA to 507 uA (fast mode). The other rows suffered. pm_fast is 54.97 degrees at the fast corner (handover, 53.6 MHz), the settling time at the slow corner grows from 83 ns to 149.6 ns, and startup at typ stops with a too small time step in the 1 ms ramp. The top sources' large gates on a 10 uA diode make a slow line, so the extra current arrives long after the NMOS tail has moved. At the fast process, 125 C and 2.7 V the top source at 202 uA kept 0.38 V against a V_DSsat of 0.32 V.
2. A PMOS mirror inside hebrailamp_input returns the NMOS tail to the folding nodes. A 5u/2u output of the handover mirror feeds a diode (30u/1u), and two 60u/1u outputs each source half the NMOS tail into nfold_l and nfold_r. The branch then stays within 1% at every common mode at typ, and settling is back to 70.0 ns at slow and 82.5 ns at slow_cold. pm_fast at the fast corner is 54.15 degrees at the handover (54.2 MHz), and 55.8 degrees at skew_hot.
3. The return current at a third of the NMOS tail (outputs of 20u/1u). pm_fast at the handover is 63.6 degrees at the fast corner but 56.9 degrees at skew_hot, against 62.3 degrees or more before. The branch falls to about 70 uA with the NMOS pair alone, and Iq at 3.0 V is 656 uA at typ in fast mode (spread 45%, 60% in slow mode).

## Why the margin falls

Attempt 2 was repeated with the return devices' gates held at their DC level through 1 GOhm and 1 uF, so that they carry their current but no signal. The handover still gives 53.5 MHz and 55.0 degrees at the fast corner, so the operating point sets the loss, not the return path. With the return devices at zero, a third, two thirds and all of the NMOS tail, the handover gives 69.6, 59.4, 55.1 and 55.0 degrees (41.4, 45.7, 52.7 and 53.5 MHz).

The loop gain at the handover is 34.8 dB at 1 MHz in both cases, against 32.2 dB at mid-supply. The two pairs together give about 35% more gm at the handover than one pair does. As built, the gain at 10 MHz is 13.2 dB and the phase -103.6 degrees, against 14.8 dB and -95.8 degrees with the branch held. The collapsed branch puts a doublet below 10 MHz that brings the crossover back to 41 MHz, and so it hides the gm peak at the handover. The branch can only be held once the input stage keeps its gm flat through the handover. That is the same peak that the stretch row ugb_cm_flat records.

## The output pair alone

With the branch held (attempt 2, typ), Iq still moves with the output level. The low side takes no part in the handover, and there Iq is 12.7% below mid-supply in fast mode and 18% below in slow mode. At VDD - 0.3 V it is 12.6% and 23% above. MON has 0.3 V across it at the low level, and 3.0 V at the high one, and its channel-length modulation and DIBL move its current at the gate voltage that the loop sets. The effect is larger in slow mode, where the output devices run nearer weak inversion. With the branch held, the fast-mode supply current also rises by the NMOS tail (90 uA) at VDD - 0.3 V, because that current is no longer taken out of the branches. A 15% bound on these spreads cannot hold in slow mode, nor for the supply current, from the summing stage alone.

## Force at VDD - 0.3 V

The force bench also runs at VDD - 0.3 V, in slow mode and then in fast mode, with the load returned to the input level. The off-device ratio there is printed as ratio_high_fast and ratio_high_slow. As built it is 0.49 to 0.58 in fast mode and 0.36 to 0.52 in slow mode over the six corners of the CI run, because the raised Iq keeps the off device well on. With the branch held (attempt 1) it fell to 0.333 and 0.247 at the fast corner and 0.321 and 0.235 at fast_wcs_cold. Sinking 3 mA turns MOP down, and with only 0.3 V across it MOP is pushed further off than at mid-supply. Holding the branch will therefore need the force row at VDD - 0.3 V checked again.

## Return from slow mode

The idle bench runs fast mode, then slow mode, then fast mode again at mid-supply, and prints the fast-mode supply current after the return over the first one (return_idd_ratio). It is 1.0000 at every corner of the CI run, and the offset after the return (offset_return_mv) matches the first one to within 1 uV.
