# The NMOS half of the floating source carries no current

An operating point at typ (fast mode, unity gain at mid-supply) shows MFP at 99 uA and MFN at
0.4 uA, while MABP and MABN on the other side share their branch at 50 uA and 49 uA.

Cause: MFN's source is fln, the gate of the bottom mirror, which sits at the mirror's V_GS of
about 1.0 V. MABN's source is gn, which the NMOS loop holds at the V_GS of MON, about 0.75 V.
Both gates are at dn2, so MFN is left with too little gate drive, and MFP takes the whole left
branch.

Effect: the two branches no longer match in their floating elements. The systematic offset at
mid-supply is 0.27 mV and the cm bench spans 0.11 mV at typ, so no row moves. The trim runs on 16
mismatch samples include whatever offset this split adds.

Fix: not made yet. A separate pair of stacks for the floating source, referred to fln, would
restore the split.
