.subckt hebrailamp_calswitch vdd vss inp inn inp_gate inn_gate out ref cal integrate

* PIN SWITCHES
* The inn switch lies inside the unity-gain loop, so it is held to 100 Ohm over the input range
* on the slow process at 2.7 V. Its peak lies between 1.2 V and 1.7 V, where the body effect
* leaves both devices little drive, and moves up with temperature.
XSNN inn cal_off inn_gate vss sg13_hv_nmos w=80u l=0.45u ng=16   ; keeps the hot peak under 80 Ohm
XSNP inn cal_on inn_gate vdd sg13_hv_pmos w=240u l=0.4u ng=24    ; the PMOS carries the cold peak
XSPN inp cal_off inp_gate vss sg13_hv_nmos w=30u l=0.45u ng=6    ; outside the loop, 300 Ohm allowed
XSPP inp cal_on inp_gate vdd sg13_hv_pmos w=100u l=0.4u ng=10

* CALIBRATION SWITCHES
* Both gates sit on the reference through equal switches that carry no DC current, so the
* integration sees only the amplifier's own offset.
XSRPN ref cal_on inp_gate vss sg13_hv_nmos w=4u l=0.45u ng=1     ; small beside the 20 kOhm divider
XSRPP ref cal_off inp_gate vdd sg13_hv_pmos w=8u l=0.4u ng=1
XSRNN ref integrate_on inn_gate vss sg13_hv_nmos w=4u l=0.45u ng=1
XSRNP ref integrate_off inn_gate vdd sg13_hv_pmos w=8u l=0.4u ng=1
XSON out reset_on inn_gate vss sg13_hv_nmos w=20u l=0.45u ng=4   ; inside the reset loop, a few hundred Ohm
XSOP out reset_off inn_gate vdd sg13_hv_pmos w=80u l=0.4u ng=8

* REFERENCE
* A quarter of VDD from an rppd divider, about 45 uA at 3.6 V and only while cal is high. Mid-supply
* lies inside the input handover at the low supplies where bias_ok is already high, so the search
* runs below it on the PMOS pair alone. With cal low the lower resistor holds ref at vss, so no
* node floats.
XMREF refhigh cal_off vdd vdd sg13_hv_pmos w=20u l=0.4u ng=4     ; a few tenths of a percent of XRREF1
XRREF1 refhigh ref vss rppd w=2u l=465u                           ; 60 kOhm
XRREF2 ref vss vss rppd w=2u l=155u                               ; 20 kOhm
XCREF ref vss cap_cmim w=63.2u l=63.2u                            ; 6 pF against comparator kickback

* PHASE LOGIC
* cal_on and cal_off drive 450 um of switch gates, so they come from a second, wider stage.
XMCA1 cal_low cal vdd vdd sg13_hv_pmos w=2u l=0.4u
XMCA2 cal_low cal vss vss sg13_hv_nmos w=1u l=0.45u
XMCB1 cal_on cal_low vdd vdd sg13_hv_pmos w=8u l=0.4u ng=2
XMCB2 cal_on cal_low vss vss sg13_hv_nmos w=4u l=0.45u
XMCC1 cal_off cal_on vdd vdd sg13_hv_pmos w=8u l=0.4u ng=2
XMCC2 cal_off cal_on vss vss sg13_hv_nmos w=4u l=0.45u

XMIA1 integrate_low integrate vdd vdd sg13_hv_pmos w=1u l=0.4u
XMIA2 integrate_low integrate vss vss sg13_hv_nmos w=0.5u l=0.45u

* reset_off = NAND(cal_on, integrate_low)
XMRA1 reset_off cal_on vdd vdd sg13_hv_pmos w=1u l=0.4u
XMRA2 reset_off integrate_low vdd vdd sg13_hv_pmos w=1u l=0.4u
XMRA3 reset_off cal_on resetstack vss sg13_hv_nmos w=1u l=0.45u
XMRA4 resetstack integrate_low vss vss sg13_hv_nmos w=1u l=0.45u
XMRB1 reset_on reset_off vdd vdd sg13_hv_pmos w=4u l=0.4u
XMRB2 reset_on reset_off vss vss sg13_hv_nmos w=2u l=0.45u

* integrate_off = NAND(cal_on, integrate)
XMHA1 integrate_off cal_on vdd vdd sg13_hv_pmos w=1u l=0.4u
XMHA2 integrate_off integrate vdd vdd sg13_hv_pmos w=1u l=0.4u
XMHA3 integrate_off cal_on integratestack vss sg13_hv_nmos w=1u l=0.45u
XMHA4 integratestack integrate vss vss sg13_hv_nmos w=1u l=0.45u
XMHB1 integrate_on integrate_off vdd vdd sg13_hv_pmos w=1u l=0.4u
XMHB2 integrate_on integrate_off vss vss sg13_hv_nmos w=0.5u l=0.45u

* WIRE LOADS
C1 cal_low vss 2f
C2 cal_on vss 10f
C3 cal_off vss 10f
C4 integrate_low vss 2f
C5 reset_off vss 2f
C6 reset_on vss 2f
C7 integrate_off vss 2f
C8 integrate_on vss 2f
C9 resetstack vss 2f
C10 integratestack vss 2f
C11 refhigh vss 2f
.ends
