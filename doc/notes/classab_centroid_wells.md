# The class-AB pairs cannot share a diffusion

The layout was to interdigitate MABP with MFP and MABN with MFN finger by finger in one diffusion.
Neither pair allows it.

Cause: MABN (gp, gn) and MFN (flp, fln) have no source or drain net in common, so neighbouring
fingers of the two devices cannot share a diffusion column. MABP and MFP share only their gate
(dp2). Each ties its body to its own source (gp and flp), so they need two NWells of different
potential, 1.8 um apart (NW.b1).

Fix: both pairs are drawn as ABBA islands, each device split into two mirrored halves with a
shorted dummy finger at each end of the row. The NMOS islands hold one finger of 10 um. The PMOS
pair was first drawn with 5 fingers, which cannot be split evenly, so each half held 3 fingers of
8.33 um. MABP and MFP are now 60 um in 6 fingers of 10 um, with XMDP2 at 12 um so that the stack
keeps MABP's density, and each half holds 3 fingers.

MDP1 sits in its own NWell in the middle of MOP, because its body is vdd and MOP's is vddo.
