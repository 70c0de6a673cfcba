.subckt hebrailamp_comparator vdd vss out ref strobe decision

* STROBE INVERTER
XMI1 strobe_low strobe vdd vdd sg13_hv_pmos w=2u l=0.4u
XMI2 strobe_low strobe vss vss sg13_hv_nmos w=1u l=0.45u

* LATCH
* StrongARM latch with PMOS inputs, reset to vss while strobe is low, so it draws no current
* between decisions. The reference sits at a quarter of VDD, below the input handover, where an
* NMOS pair would have no headroom in the cold; out at either rail simply turns one side off.
XMT tail strobe_low vdd vdd sg13_hv_pmos w=8u l=0.4u    ; tail switch, on only while strobe is high, twice the pair's width
XM1 side1 out tail tail sg13_hv_pmos w=4u l=2u          ; 8 um2 as the NMOS pair had, for its kick into ref
XM2 side2 ref tail tail sg13_hv_pmos w=4u l=2u          ; equal to XM1
XM3 high1 high2 side1 vdd sg13_hv_pmos w=4u l=1u        ; latch mismatch divides by the input pair's gain
XM4 high2 high1 side2 vdd sg13_hv_pmos w=4u l=1u
XM5 high1 high2 vss vss sg13_hv_nmos w=1u l=1u          ; small for speed; its share of the 6.6 mV spread is not yet known
XM6 high2 high1 vss vss sg13_hv_nmos w=1u l=1u

* RESET
XMR1 high1 strobe_low vss vss sg13_hv_nmos w=0.5u l=0.45u ; least width, a few fF on each latch node
XMR2 high2 strobe_low vss vss sg13_hv_nmos w=0.5u l=0.45u
XMR3 side1 strobe_low vss vss sg13_hv_nmos w=0.5u l=0.45u
XMR4 side2 strobe_low vss vss sg13_hv_nmos w=0.5u l=0.45u

* BUFFERS
* Equal inverters give both latch nodes the same load whatever the held decision is. A set-reset
* latch read directly loaded one side more, which held the last decision.
XMB1 clear_low high1 vdd vdd sg13_hv_pmos w=1u l=0.4u
XMB2 clear_low high1 vss vss sg13_hv_nmos w=0.5u l=0.45u
XMB3 set_low high2 vdd vdd sg13_hv_pmos w=1u l=0.4u
XMB4 set_low high2 vss vss sg13_hv_nmos w=0.5u l=0.45u

* HOLD
* NAND set-reset latch: set_low falls when out is above ref, clear_low when it is below. Both
* rest high during reset, so the decision holds until the next strobe.
XMS1 decision set_low vdd vdd sg13_hv_pmos w=1u l=0.4u   ; gate sizes, it drives only the down-shifter
XMS2 decision decision_low vdd vdd sg13_hv_pmos w=1u l=0.4u
XMS3 decision set_low setstack vss sg13_hv_nmos w=1u l=0.45u
XMS4 setstack decision_low vss vss sg13_hv_nmos w=1u l=0.45u
XMC1 decision_low clear_low vdd vdd sg13_hv_pmos w=1u l=0.4u
XMC2 decision_low decision vdd vdd sg13_hv_pmos w=1u l=0.4u
XMC3 decision_low clear_low clearstack vss sg13_hv_nmos w=1u l=0.45u
XMC4 clearstack decision vss vss sg13_hv_nmos w=1u l=0.45u

* WIRE LOADS
C1 tail vss 2f
C2 side1 vss 2f
C3 side2 vss 2f
C4 high1 vss 2f
C5 high2 vss 2f
C6 decision_low vss 2f
C7 setstack vss 2f
C8 clearstack vss 2f
C9 set_low vss 2f
C10 clear_low vss 2f
C11 strobe_low vss 2f
.ends
