.subckt hebrailamp_shift vdd vss vdd_core in out

* INPUT INVERTER
XMI1 in_low in vdd_core vdd_core sg13_hv_pmos w=2u l=0.4u
XMI2 in_low in vss vss sg13_hv_nmos w=1u l=0.45u

* LATCH
* The pull-downs see only vdd_core on their gates, so they are wide against long, narrow loads.
XMN1 pulled in vss vss sg13_hv_nmos w=8u l=0.45u ng=2        ; 1.08 V gate at -40 C still wins over XMP1
XMN2 held in_low vss vss sg13_hv_nmos w=8u l=0.45u ng=2        ; equal to XMN1
XMP1 pulled held vdd vdd sg13_hv_pmos w=0.5u l=2u           ; long load that XMN1 overcomes
XMP2 held pulled vdd vdd sg13_hv_pmos w=0.5u l=4u           ; weak, so XMN3 wins at rest
XMN3 held pulled vss vss sg13_hv_nmos w=2u l=0.45u          ; clears held once pulled rises

* REST
* A zero-current shifter can't tell a missing vdd_core from a low input, so a starved pull-up,
* switched on by a low in, drags pulled up once in and vdd_core are gone, and XMN3 then clears
* held. While the output is high it leaks a few nA into XMN1.
XMK1 restdrop restdrop vdd vdd sg13_hv_pmos w=0.5u l=200u  ; diode drop starves the pull-up
XMK2 pulled in restdrop vdd sg13_hv_pmos w=0.5u l=20u     ; long, so its leak stays in nA

* OUTPUT
XMO1 out pulled vdd vdd sg13_hv_pmos w=4u l=0.4u
XMO2 out pulled vss vss sg13_hv_nmos w=2u l=0.45u

* WIRE LOADS
C1 in_low vss 2f
C2 pulled vss 2f
C3 held vss 2f
C4 restdrop vss 2f
.ends
