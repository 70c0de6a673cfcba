# Shutdown

The enable pin (VDD level, high for operation) turns the whole amplifier off. We clamp every node
that could keep a stack alive to its rail instead of letting it decay.

## Circuit

| Block | Devices | In shutdown |
|---|---|---|
| hebrailamp_bias | XME1, XME2 | enb = NOT enable |
| hebrailamp_bias | XME4, XME5 | ncore to vss, pcore to vdd |
| hebrailamp_bias | XMS4 | opens the start-up injection (XMS3), whose sense node is high while the core is off |
| hebrailamp_bias | XMV14 | opens the supply detector's stack at its top |
| hebrailamp_bias | XME3 | supply_low to vdd, so supply_bad and bias_ok hold their bad levels |
| hebrailamp_bias | XME6, XME7, XME8 | bn and bt to vss, bp to vdd |
| hebrailamp_input, hebrailamp_summing | XMTE | bpt to vdd (new port enable) |
| hebrailamp_bias | XMK1 to XMK7, XCK | output_enable low and output_enb high (see Wake-up) |
| hebrailamp_classab | XMSGP, XMSGN | gp to vddo, gn to vsso (on output_enable, output_enb) |
| hebrailamp_classab | XMSDP, XMSDN, XMSDF | dp2 to vdd, dn2 and dn2f to vss (on output_enable, output_enb) |

Every switch is 0.5u/0.5u except XMS4 (1u/0.5u) and XMV14 (10u/0.5u, a few kOhm in series with
the 1 MOhm of XRV). The class-AB switches add about a femtofarad each to gp and gn.

With enable high the amplifier is as before. At typ the supply_good bench gives a rising
threshold of 2.2215 V and a falling one of 2.0976 V, against 2.2195 V and 2.0970 V before (runs
reg_supply_good and base_supply_good); the 2 mV rise is XMV14's drop. The block's static
current stays at 22.68 uA. Start-up from held lines takes 0.187 us in slow mode against
0.161 us before (runs reg_startup and base_startup), because XMS4 weakens the injection. func,
idle, ac_fast and settle at typ read the same as before to the printed digits, or within 0.01 deg
and 0.001 ns (runs reg_* and base_*).

## Bench

The shutdown bench runs both modes in one transient each, at unity gain at mid-supply into 2 kOhm
and 20 pF. enable falls at 2 us and rises 1.065 ms later. In between, the load's return steps to
0.2 V and to VDD - 0.2 V, so the load forces out there and the current in Vload is the
amplifier's own. The deck drives its own pins because enable must move and no pin source may
hang on VDD, whose current is read.

The wake-up figure is the later of two times from enable rising: out staying within 1 mV of its
final value, and bias_ok rising for good (the supply detector's re-check).

On the drawn core the bench cannot read device currents, because the extraction renumbers the
devices, and its first run there stopped on the missing vectors. It now reads what vddo and vsso
carry, 1 us and 20 us after the edge and at most from 1 us on. Once MOP and MON are off, a current
through the class-AB pair or a gate switch closes through these rails. The device currents in the
table below come from the schematic runs before that change.

## Results

Run sd6 (schematic, every corner; typ shown):

| Figure | Fast mode | Slow mode | Goal |
|---|---|---|---|
| supply current 20 us after the edge | 4.07 nA | 3.55 nA | 1 uA at typ |
| supply current 1 ms after the edge | 1.88 nA | 1.90 nA | 1 uA at typ |
| out leakage at 0.2 V, VDD - 0.2 V | 0.25 nA, -1.85 nA | 0.25 nA, -1.85 nA | 1 uA |
| out within 1 mV | 0.20 us | 0.38 us | 5 us, 20 us |
| bias_ok high again | 0.15 us | 0.15 us | within the wake-up |
| largest excursion of out on waking | 246 mV | 101 mV | 100 mV |
| largest current in MABP or MABN after the edge | 64 uA | 18 uA | reported |
| largest current in a class-AB gate switch | 101 uA | 104 uA | reported |

Over the six corners (run sd6) the shutdown current is at most 17.4 nA (slow and skew_hot, at
125 C), the leakage at most 9.3 nA, the wake-up at most 0.34 us in fast mode and 0.52 us in slow
mode, and the excursion at most 420 mV (fast_wcs_cold, fast mode). 20 us after the edge the pair
carries under 1 nA at every corner, against 145 uA with only gp and gn clamped.

The pair's largest current is its own quiescent share at the edge, and the gate switches carry
the branch current for a few nanoseconds while the summing sources turn off.

## Calibration

A search cut by a shutdown starts again from the top once bias_ok is back, and a finished code is
held through a shutdown: the logic does both as it stands. The logic bench has both sequences
in its amplifier model, and they pass (run reg_logic). In the cal_enable bench enable falls
20 us into the search and rises 10 us later. At typ the second search starts 0.35 us after enable
rises and ends with an offset of 0.33 mV (run ce1_typ). The row's two mismatch samples at typ
end at 0.078 mV and 0.154 mV (run ce2_typ).

## Failures and fixes

- **bias_ok pulsed high on waking.** The stack switch first sat between XRV and drop_n as an NMOS.
  In shutdown the resistor charged up to drop_p, and on waking its charge drove drop_n up, so
  the detector read good before the core leg had settled. bias_ok rose for about 4 ns 17 ns after
  enable, fell, and rose again 130 ns later (run dbg1, typ, fast mode). A calibration logic that
  sampled the pulse would start a search and drop it again. Fix: the switch moved to the top of
  the resistor as a PMOS driven by enb. The resistor now rests at vss, the stack comes back after
  the core, and bias_ok rises once (runs sd6).
- **Timestep too small on waking at the fast corner.** The transient stopped on node inp 100 ns
  after enable rose (run sd2_fast). A tighter truncation-error factor (trtol = 1, as in the
  start-up bench) lets it through (run dbg_fa). A 1 kOhm source resistance also did (run dbg_fb),
  but it would leave the source of the other benches.
- **bias_ok low at the start of some runs.** The operating point at typ sometimes lands with
  bias_ok low (runs sd2_typ and sd3_typ), so the bench checks bias_ok just before enable falls
  and counts its rises after the edge, not from zero.

## Wake-up

The class-AB core's clamps no longer follow enable directly. The bias block drives its `enable`
and `enb` ports from two lines of its own, output_enable and output_enb, and the core is
unchanged. When enable falls, XMK1 charges wake_ramp at once and both lines return to their
shutdown levels within nanoseconds. When enable rises, the sink XMK2 (a bn copy, 0.5 uA in fast
mode) discharges the 0.3 pF of XCK, so output_enable rises only once the lines have settled. XMK7
feeds output_enable back onto wake_ramp and makes the edge sharp. output_enb then falls through its own bn sink XMK6 (3 uA in fast mode), so
gp and dp2 are let go about 13 ns before gn, dn2 and dn2f at typ. The order matters because dp2
carries the gates of MABP and MFP and falls about three times slower than dn2 rises. Out sits at
high impedance, held by the load, until the stacks take over.

Both delays come from bn, so they scale with the corner and the mode. Neither line draws current
at rest, since XMK2 and XMK6 hold their nodes at vss with no voltage across them.

Every shutdown row still holds at the six corners (runs w3_shutdown_*): the shutdown current is at
most 17.8 nA (slow), the leakage at most 9.3 nA, and the wake-up at most 0.65 us in fast mode and
3.11 us in slow mode, against 0.34 us and 0.52 us before. The bench takes 4.6 CPU-minutes over the
six corners. At typ, func, idle and short read as before to the printed digits, ac_fast within
0.001 MHz and 0.007 deg, settle within 0.006 ns, and the slow-mode start-up from held lines takes
0.415 us against 0.411 us (runs w3_* against b_*, both on the schematic).

### Attempts

Excursion in mV from the shutdown bench, schematic, with the wake-up in us where it moved.

| Corner | Before, fast and slow mode (base_*, b_*) | Fast mode (w3_*) | Slow mode (w3_*) | Wake-up fast, slow (w3_*) |
|---|---|---|---|---|
| typ | 241, 100 | 34.4 | 17.1 | 0.57, 2.84 |
| slow | not rerun | 28.0 | 14.7 | 0.65, 2.89 |
| slow_cold | 228, 84 | 238 | 193 | 0.49, 2.82 |
| fast | not rerun | 29.6 | 34.6 | 0.36, 2.06 |
| skew_hot | not rerun | 53.2 | 25.5 | 0.44, 1.83 |
| fast_wcs_cold | 413, 147 | 24.6 | 43.4 | 0.58, 3.11 |

1. A delayed copy of enable on every class-AB clamp, with ideal sources in a debug deck (run
   folder wake/dbg). Released together 400 ns after enable, the excursion was still 94 mV at typ
   in fast mode (d400n), because dn2 comes up before dp2 falls and MON pulls alone for some 10 ns.
2. The PMOS side (gp, dp2) let go before the NMOS side, again ideal. At typ, fast mode, a gap of
   10 ns gave 38 mV, 20 ns gave 48 mV and 50 ns gave 157 mV (e4, e7, e8): with a long gap MOP drives out
   alone while gp is held up by MABP. Letting go of dp2 alone 20 ns ahead gave 24 mV, but it
   needs a third line into the core. The stacks first with the gate clamps 30 ns later gave
   184 mV, because the translinear loops then put both stack voltages across MABP and MABN.
3. The circuit above. A sink from bn without XMK7 gave a slow output_enable edge, and the gap
   grew to 43 ns at typ (excursion 112 mV fast mode, 127 mV slow mode, run wake/dbg w2). With
   XMK7, XMK6 at 2 uA, 2.5 uA and 3 uA gave 21, 24 and 34 mV in fast mode and 83, 28 and 13 mV
   in slow mode at typ (x2, y2.5, y3). 3 uA is kept (runs w3_*).

### Drawn core

On the drawn core every shutdown row holds at the six corners in the clean-clone CI run of commit
9def3a5 (figures in the README). The excursion moved with the extraction: 48 mV and 98 mV at typ
in fast and slow mode, 54 mV and 46 mV at slow_cold, and 109 mV and 107 mV in slow mode at fast
and fast_wcs_cold, the two corners that now miss the goal. The window of the release gap is that
narrow, so the excursion follows small changes of the core's capacitances.

### Open

- The 100 mV goal is missed in slow mode at fast and fast_wcs_cold on the drawn core (above), and
  at slow_cold on the schematic (238 mV and 193 mV, run w3_shutdown_slow_cold). A release of the
  NMOS side from dp2 itself would track the stacks, but it adds devices to the core. signoff/pending
  lists the goal.
- blim is not clamped. pcore at vdd turns its leg off, and the limit's devices then carry under
  0.1 nA (note current_limit).
