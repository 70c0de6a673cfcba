# The off device is not turned down at the high rail

The swing bench at typ (output at VDD - 0.15 V, 0.75 mA into the load) shows MON at 528 uA in fast
mode against its quiescent 455 uA, and 189 uA in slow mode against 140 uA. At the low rail MOP
falls to 0.46 and 0.43 of its quiescent current, as the loops intend.

Cause: MOP works at the triode edge there, so its V_SG is much larger than the saturated V_SG of
XMDP1 that the PMOS loop compares it with. The loop then takes gp far below its quiescent level,
MABP carries less of the branch current, and MABN raises gn.

No row fails, since the swing error stays under 1 mV and the class-AB rows are taken at mid-
supply. The cost is about 0.5 mA of extra supply current while the output sits near VDD. A larger
MOP, or a stack device that also sees the output's V_SD, was expected to remove it.

A larger MOP was tried on the schematic: MOP 600u in 60 fingers with XMDP1 at 15u, which keeps the
40:1 loop. At typ MON then carries 601 uA in fast mode and 218 uA in slow mode at the high rail,
against 569 uA and 214 uA with the drawn 400u (`signoff sim signoff/hebrailamp.toml swing --corner
typ --schematic`, commit 4ece0bc and a copy with the two sizes changed), and the phase margin at
the fast corner falls from 63.4 to 63.0 degrees (`ac_fast --corner fast --schematic`). At 150 mV
from the rail MOP is in triode at either size, so the size does not help, and the core is drawn
with 400u. A stack that senses the output's V_SD has not been tried. The swing bench prints the
off-device current at both rails in both modes at every corner, and the README lists it.
