# The NMOS half of the floating source carried no current

An operating point at typ (fast mode, unity gain at mid-supply) showed MFP at 99 uA and MFN at
0.4 uA, while MABP and MABN on the other side shared their branch at 50 uA and 49 uA.

Cause: MFN's source is fln, the gate of the bottom mirror, which sits at the mirror's V_GS of
about 0.95 V. MABN's source is gn, which the NMOS loop holds at the V_GS of MON, about 0.76 V.
Both gates were at dn2, so MFN had too little gate drive and MFP took the whole left branch. The
two floating elements then ran at different currents, and a common-centroid layout of MABN with
MFN would have matched devices at different operating points.

Fix: MFN's gate has a stack of its own, XMDN1F on XMDN2F, fed with 10 uA by XMDNSF. XMDN1F runs
at the density of the bottom mirror XNB1 and XMDN2F at that of MFN, so the stack puts dn2f one
V_GS(MFN) above fln at every corner. After the fix the same operating point gives MFP 48.1 uA,
MFN 51.6 uA, MABP 50.3 uA and MABN 49.2 uA (`ngspice -b` on an op deck of the whole amplifier,
schematic, typ, commit 6b358cd). The recorded runs of the core's split bench are listed in the
crossings note.

Above the handover the NMOS pair draws its tail from the top folding nodes, so the left branch
falls to about half and MFN takes most of it. This is expected, because dn2f is referred to the
mirror at mid-supply.

The bottom mirror now runs at 1.4 times the stack's density (note loop_crossings). At typ and
mid-supply MFP carries 78 uA and MFN 22 uA, and above the handover MFP keeps part of the branch,
39 uA at ss, wcs, 3.6 V, 125 C with the input at 3.3 V, where it had turned off.
