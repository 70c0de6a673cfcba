# Cascode bias left the top sources and the bottom mirror in triode

In the first run of the whole amplifier (typ, fast mode, unity gain at mid-supply, one `.op`) the
top sources XMT1 and XMT2 had 0.14 V across them and carried 80 uA instead of 100 uA, and the
bottom mirror XNB1 and XNB2 sat at 0.10 V. The offset was -5.8 mV.

Cause: the cascode bias diodes XPCB and XNCB were drawn at only about three times the cascode
current density, so each cascode gate sat less than one saturation voltage beyond the cascode's
own V_GS. With the top sources and mirror at gm/Id of about 6 their saturation voltage is near
0.35 V.

Fix: XPCB is now 1u/1u and XNCB 0.5u/1.5u. The same run gives 0.43 V across the top sources,
0.44 V across the mirror, 104 uA a top source and +0.5 mV of offset.
