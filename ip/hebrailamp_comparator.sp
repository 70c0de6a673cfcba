.subckt hebrailamp_comparator vdd vss out ref strobe decision

* LATCH
* StrongARM latch, precharged while strobe is low, so it draws no current between decisions.
* The NMOS inputs work from a reference at mid-supply; out at either rail simply turns one side off.
XMT tail strobe vss vss sg13_hv_nmos w=4u l=0.45u     ; tail switch, on only while strobe is high
XM1 side1 out tail vss sg13_hv_nmos w=4u l=2u         ; 8 um2: 3.5 mV sigma, and little kick into ref
XM2 side2 ref tail vss sg13_hv_nmos w=4u l=2u         ; equal to XM1
XM3 low1 low2 side1 vss sg13_hv_nmos w=2u l=1u        ; latch mismatch divides by the input pair's gain
XM4 low2 low1 side2 vss sg13_hv_nmos w=2u l=1u
XM5 low1 low2 vdd vdd sg13_hv_pmos w=2u l=1u
XM6 low2 low1 vdd vdd sg13_hv_pmos w=2u l=1u

* PRECHARGE
XMP1 low1 strobe vdd vdd sg13_hv_pmos w=1u l=0.4u
XMP2 low2 strobe vdd vdd sg13_hv_pmos w=1u l=0.4u
XMP3 side1 strobe vdd vdd sg13_hv_pmos w=1u l=0.4u
XMP4 side2 strobe vdd vdd sg13_hv_pmos w=1u l=0.4u

* BUFFERS
* Equal inverters give both latch nodes the same load whatever the held decision is. A set-reset
* latch read directly loaded one side more, which held the last decision.
XMB1 set low1 vdd vdd sg13_hv_pmos w=1u l=0.4u
XMB2 set low1 vss vss sg13_hv_nmos w=0.5u l=0.45u
XMB3 clear low2 vdd vdd sg13_hv_pmos w=1u l=0.4u
XMB4 clear low2 vss vss sg13_hv_nmos w=0.5u l=0.45u

* HOLD
* NOR set-reset latch: set rises when out is above ref. Both inputs rest low during precharge,
* so the decision holds until the next strobe.
XMS1 decision clear setstack vdd sg13_hv_pmos w=2u l=0.4u
XMS2 setstack decision_low vdd vdd sg13_hv_pmos w=2u l=0.4u
XMS3 decision clear vss vss sg13_hv_nmos w=0.5u l=0.45u
XMS4 decision decision_low vss vss sg13_hv_nmos w=0.5u l=0.45u
XMR1 decision_low set resetstack vdd sg13_hv_pmos w=2u l=0.4u
XMR2 resetstack decision vdd vdd sg13_hv_pmos w=2u l=0.4u
XMR3 decision_low set vss vss sg13_hv_nmos w=0.5u l=0.45u
XMR4 decision_low decision vss vss sg13_hv_nmos w=0.5u l=0.45u

* WIRE LOADS
C1 tail vss 2f
C2 side1 vss 2f
C3 side2 vss 2f
C4 low1 vss 2f
C5 low2 vss 2f
C6 decision_low vss 2f
C7 setstack vss 2f
C8 resetstack vss 2f
C9 set vss 2f
C10 clear vss 2f
.ends
