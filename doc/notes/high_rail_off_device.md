# The off device is not turned down at the high rail

The swing bench at typ (output at VDD - 0.15 V, 0.75 mA into the load) shows MON at 528 uA in
fast mode against its quiescent 455 uA, and 189 uA in slow mode against 140 uA. At the low rail
MOP falls to 0.46 and 0.43 of its quiescent current, as the loops intend.

Cause: MOP works at the triode edge there, so its V_SG is much larger than the saturated V_SG of
XMDP1 that the PMOS loop compares it with. The loop then takes gp far below its quiescent level,
MABP carries less of the branch current, and MABN raises gn.

No row fails, since the swing error stays under 1 mV and the class-AB rows are taken at
mid-supply. The cost is about 0.5 mA of extra supply current while the output sits near VDD. A
larger MOP, or a stack device that also sees the output's V_SD, would remove it. Neither has been
tried yet.
