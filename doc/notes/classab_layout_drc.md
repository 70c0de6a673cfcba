# DRC rules that bit on the first class-AB layout

The first GDS of hebrailamp_classab passed LVS but failed 11 rules of the kit's KLayout deck.

| Rule | Cause | Fix |
|---|---|---|
| NBL.c | ntap1 draws nBuLay 0.24 um around its Activ, so ties in wells of different nets 3.1 um apart left 2.6 um of PWell between them (3.2 um needed) | islands in wells of different nets are 3.7 um apart |
| V1.c, V1.c1 | ntap1 centres its Metal1 on its contacts, not on its Activ, and the via array assumed 0.08 um on each side | Via1 on a tie is kept 0.2 um inside the Activ |
| Cnt.d | gate-bar contacts were 0.05 um inside the poly bar | contacts start 0.08 um inside the bar |
| via grid, V1.a to V3.b | via arrays were centred on their metal, off the 5 nm grid, and arrays of one net overlapped at drop ends | via centres are snapped to 5 nm, and a via closer than 0.48 um to one already placed is dropped |
| M3.b | two Metal3 drops of one net left a notch under 0.21 um | drops of one net either overlap or stay 0.3 um apart |

All were found by `signoff run signoff/hebrailamp_classab.toml --only drc,lvs`, and the GDS of
`make layout` now has no violation.
