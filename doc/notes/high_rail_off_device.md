# The off device is not turned down at the high rail

This note describes the circuit before the class-AB branch was held. The NMOS tail is now returned to the folding nodes and the class-AB core follows the output level (notes classab_branch_common_mode and classab_high_rail), so Iq stays within 15% of its mid-supply value from 0.3 V to VDD - 0.3 V at every corner, and the README gives the swing bench's off-device currents of the present circuit.

The swing bench at typ (output at VDD - 0.15 V, 0.75 mA into the load) shows MON at 565 uA in
fast mode against its quiescent 452 uA, and 213 uA in slow mode against 140 uA. At the low rail
MOP falls to 0.49 and 0.46 of its quiescent current, as the loops intend.

## Cause

The input sits at VDD - 0.15 V, so the NMOS pair carries the whole tail and draws it from the top
folding nodes. Each summing branch then carries 55 uA instead of 100 uA, and the class-AB pair
and the floating source get too little current to hold the loops at their design point. Both
loops raise the output pair's current, which the idle bench shows without any load: Iq is
452 uA at mid-supply and 758 uA at VDD - 0.3 V (typ, fast mode). The note
classab_branch_common_mode gives the figures and the attempts to hold the branch current.

A trial that held the branch current (the top sources raised by half the NMOS tail, attempt 1 of
that note) brought MON at the high rail down to 327 uA in fast mode and 123 uA in slow mode at
typ. The remainder above half of Iq comes from MOP itself: at 150 mV from the rail it works in
triode, so its V_SG is larger than the saturated V_SG of XMDP1 that the PMOS loop compares it
with, and the loop takes gp below its quiescent level.

MON at the high rail and MOP at the low rail, in uA, fast mode and slow mode (`signoff sim
signoff/hebrailamp.toml swing --corner CORNER`, extracted core). The first column is the
amplifier as built (the README's run on commit ca045ed, repeated at typ on dcaf0a5 with the same
currents). The second is the trial with the branch held, which was not kept.

| Corner | MON high, as built | MON high, branch held | MOP low, as built | MOP low, branch held |
|---|---|---|---|---|
| typ | 565 / 213 | 327 / 123 | 223 / 65 | 223 / 65 |
| slow | 507 / 162 | 308 / 96 | 227 / 62 | 227 / 62 |
| slow_cold | 286 / 99 | 141 / 51 | 145 / 42 | 145 / 42 |
| fast | 641 / 275 | 352 / 155 | 242 / 72 | 242 / 72 |
| skew_hot | 669 / 209 | 415 / 123 | 316 / 83 | 316 / 83 |
| fast_wcs_cold | 563 / 246 | 308 / 140 | 202 / 61 | 202 / 61 |

No row fails, since the swing error stays under 1.1 mV and the locked class-AB rows are taken at
mid-supply. The cost is up to 0.5 mA of extra supply current while the output sits near VDD.

## Larger MOP

A larger MOP was tried on the schematic: MOP 600u in 60 fingers with XMDP1 at 15u, which keeps
the 40:1 loop. At typ MON then carries 601 uA in fast mode and 218 uA in slow mode at the high
rail, against 569 uA and 214 uA with the drawn 400u (`signoff sim signoff/hebrailamp.toml swing
--corner typ --schematic`, commit 4ece0bc and a copy with the two sizes changed), and the phase
margin at the fast corner falls from 63.4 to 63.0 degrees (`ac_fast --corner fast --schematic`).
The size does not help, because the excess comes from the branch current, and the core is drawn
with 400u.
