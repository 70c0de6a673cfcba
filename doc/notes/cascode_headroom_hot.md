# The folded cascode left saturation when hot

On the fast process at 125 C and 2.7 V (a crossing of the specification's ranges) the swing bench
gave 7.14 mV at the low rail in fast mode, against 0.70 mV at the locked corners, and func gave
2.91 mV. The same ops showed the PMOS cascodes XMC1 and XMC2 at V_SD of 0.13 V and 0.09 V against
a V_DSsat near 0.30 V, the NMOS cascode XNC2 at 0.17 V against 0.25 V, and with the input at 0.15 V
the PMOS input pair at 0.09 V. At skew_hot, a locked corner, XMC2, XNC1 and XNC2 sat at their
saturation edge as well.

Cause: the top of each branch must fit a top source and a cascode under V_SG(MOP), which falls to
0.69 V on the fast process at 125 C, and the bottom must fit the mirror and a cascode under
V_GS(MON), about 0.71 V there. The cascode gates came from single diodes at about twelve times the
cascode density. Their V_GS grows faster with temperature than that of the moderately inverted
cascodes, so the top sources and the mirror were given 0.2 V to 0.3 V more than they needed
when hot, and the cascodes were left in triode. The bottom mirror's extra drop also raised the
folding nodes, which took the PMOS input pair out of saturation at a low common mode.

Fix, in hebrailamp_summing:
- Each cascode gate is now a replica of its cascode on top of a device in triode driven from the
  same gate (XPCA under XPCB, XNCA under XNCB). The triode drop scales with the overdrive, so it
  follows the top source's and the mirror's V_DSsat over process, temperature and mode.
- The cascodes and the bottom mirror are twice as wide, which lowers their V_DSsat at the same
  current. The mirror's offset share stays the same, since the area grows with gm.
- The top sources have a line of their own (XMTD, XMTS) at half the density of bp, with twice
  their width, so their V_DSsat falls by about a third at the same current.

After the fix the worst margin (V_DS less V_DSsat) in fast mode over the two ends of temperature,
the fast and slow processes and three output levels is +0.05 V for the mirror at slow_cold and
-0.01 V for XMC2 at the hot crossing with the output at 0.15 V, against -0.34 V before (op decks
of the whole amplifier, schematic). At the crossing, swing gives 0.58 mV and 0.81 mV and func
0.78 mV (`signoff sim signoff/hebrailamp.toml swing --corner fast --at vdd=2.7 --at temp=125`,
and likewise func, commit 741a865, schematic). The phase margin at the fast corner rose from
60.5 to 64.4 degrees, and the fast-mode bandwidth at slow fell from 24.2 to 23.5 MHz
(`signoff sim signoff/hebrailamp.toml ac_fast --corner C`, schematic).

In slow mode the margins are near zero for the top sources and the mirror at every corner, as
before the fix. The devices then run in weak inversion, where V_DSsat is about 0.1 V.
