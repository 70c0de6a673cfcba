# Current limit on the drawn core

The current limit met its rows on the core's schematic, with the ringing of its loop below 2.1% at
every corner. Drawn and extracted, the first layout gave 15.5% at typ, 17.9% at fast, 16.4% at
fast_wcs_cold and 13.9% at slow_cold against the 10% row (`signoff sim` of the short bench on
commit 5730d17). Only slow and skew_hot stayed below 2.3%.

## Cause

The sense copies sit in the output devices' arrays, in the top and bottom rows, and their
comparison devices sat in the middle rows. In that version the sense copies' drains were the
comparison nodes themselves. A comparison node rests at a rail while the sense current is below
its reference, and must climb by about a V_GS before its clamp acts, while gp or gn keeps slewing.
The extraction gave sp 38.5 fF (3.6 fF of it to gp) and cn 39.2 fF. On the schematic, 38 fF on sp
and 39 fF on cn alone gave 7.9% and 6.5% at typ, so the wiring was the cause, and the coupling to
the slewing gate added the rest.

## Fixes

1. The source side was redesigned so that sp, which runs the length of the core, ends in a diode
   that always carries the sense current, and the comparison moved to cp, whose devices can sit
   together (note current_limit, section "Wiring on the comparison nodes").
2. The comparison and clamp devices moved from vddo and vsso to vdd and vss. In the middle rows
   their vddo and vsso pieces could not reach the one Metal4 line of their net past the output
   strips, and no floorplan routed. vddo and vsso now carry only the output devices, their sense
   copies and their gate switches, which the plan asks of them anyway.
3. Placement. With the reference family MRD, MRN and MRF interleaved in one island, cn's drain band
   spanned the whole family and its line ran beside gn: 36.2 fF with 8.6 fF to gn, and the sunk
   case rang 13.2% at typ and 15.3% at fast (commit 6467b6c). With MRN apart, next to MCND and
   MCLN, cn fell to 17.1 fF and the sunk case to 3.8% to 4.9%, but sp's line moved to a far
   channel (145 um of drops, 34.8 fF) and the sourced case rose to 7.4% at typ and 9.2% at
   slow_cold. With the source side's devices at the left of both middle rows and the sink side's
   at the right (commit ce769e0), both stay short, and the ringing is 3.2% to 4.6% at typ, fast
   and slow_cold (the same three runs).

## Other changes of the redraw

- Fingers too narrow for their Metal2 bands (the 0.5u unit fingers of the limit and the switches)
  put the bands above the diffusion, on longer Metal1 columns.
- A small device's piece of a power net takes a drop of half its width, so that a 4 um drop does
  not block its neighbours. The output devices' pieces keep theirs.
- Islands are 4 um apart, against 3 um before. With 3 um the floorplan of the kept devices did not route.
- The core is now 62.3 um by 107.8 um with 39 devices, against 55.2 um by 76.9 um with 19.
