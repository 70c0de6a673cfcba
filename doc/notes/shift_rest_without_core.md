# The up-shifter cannot rest low on zero current

The up-shifters must rest low while vdd_core is absent, both when VDD comes up first and when
vdd_core drops while an output is high. A plain cross-coupled shifter does the first only by
chance and never does the second: with in and its inverse both at 0 V the latch holds whatever
it held, so cal would stay high and keep the inputs open.

Cause: the only signals of the logic domain are at 0 V or at 1.08 V to 1.32 V. An NMOS can see
them on its gate, but with vdd_core gone every such gate is at 0 V and every such device is off.
A PMOS with its source at VDD (2.7 V to 3.6 V) is on at either level. A PMOS that could tell them
apart needs a source between about 0.9 V and 1.9 V, which no zero-current node provides over the
supply range. A shifter with no static current in any state therefore can't tell a missing
vdd_core from a held state.

Fix: a starved pull-up on the node that XMN1 pulls down. XMK2 has in on its gate and hangs from
VDD through the long diode XMK1. With in low it lifts that node, XMN3 clears the other side of the
latch, and the output falls. With in high it leaks into XMN1, which is the only static current of
the cell. The shifter bench (`signoff sim signoff/hebrailamp.toml shift --corner C`) gives:

| Corner | Output high, static current | Rest after vdd_core drops | Delay up |
|---|---|---|---|
| typ | 4.1 nA | 293 ns | 3.7 ns |
| slow_cold | 0.23 nA | 305 ns | 5.1 ns |
| slow | 1.1 nA | 426 ns | 6.6 ns |
| fast | 9.0 nA | 258 ns | 2.5 ns |

With the output low, or with vdd_core absent, the cell draws only leakage (0.1 nA to 0.2 nA, most
of it the simulator's 1 TOhm shunts). A first sizing, XMK1 at 10 um and XMK2 at 40 um, leaked
43 nA at the fast corner and 84 nA with fast devices at 125 C, 3.6 V and 1.08 V (scratch deck,
not a bench of the project).
