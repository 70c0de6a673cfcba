.subckt hebrailamp_input vdd vss inp inn bp bn fastb enable nfold_l nfold_r pfold_l pfold_r

* PMOS PAIR
XMTAIL ptail bpt vdd vdd sg13_hv_pmos w=180u l=2u ng=18    ; 90 uA, half the line density for a low V_DSsat
XMTD bpt bpt vdd vdd sg13_hv_pmos w=20u l=2u ng=2          ; tail density at 10 uA
XMTS bpt bn vss vss sg13_hv_nmos w=10u l=2u ng=1           ; 10 uA
XMTE bpt enable vdd vdd sg13_hv_pmos w=0.5u l=0.5u         ; shutdown clamp, minimum size, the line carries no current then
XMP1 pfold_r inp ptail ptail sg13_hv_pmos w=240u l=1u ng=24 ; gm/Id near 14 at 45 uA, WL 240 um2
XMP2 pfold_l inn ptail ptail sg13_hv_pmos w=240u l=1u ng=24

* CURRENT SWITCH
XMSW nmir vsw ptail ptail sg13_hv_pmos w=45u l=1u ng=5      ; nine replicas wide
XMNM1 nmir nmir vss vss sg13_hv_nmos w=20u l=2u ng=2       ; diode for the switched tail
XMNM2 ntail nmir vss vss sg13_hv_nmos w=20u l=2u ng=2       ; 1:1, the NMOS pair has no gm to spare when hot

* TAIL RETURN
* The NMOS pair draws its tail from the top folding nodes, so the same current is sourced back into
* them; the summing branches, and with them the class-AB pair, then carry the same current at
* every common mode. The mirror is short so that its gates charge within the rising step that
* crosses the handover. At L=1u the return lagged the NMOS tail by 10 ns to 15 ns and the step
* rang at skew_hot.
XMNR nret nmir vss vss sg13_hv_nmos w=5u l=2u ng=1          ; a quarter of the NMOS tail
XMPR nret nret vdd vdd sg13_hv_pmos w=20u l=0.5u ng=4       ; return diode
XMPR1 nfold_l nret vdd vdd sg13_hv_pmos w=40u l=0.5u ng=8   ; half the NMOS tail each
XMPR2 nfold_r nret vdd vdd sg13_hv_pmos w=40u l=0.5u ng=8

* SWITCH REPLICA
* The gate sits one switch V_SG at tail density, less the drop of the XRSW string, below VDD. The
* drop keeps the tail source out of triode while the switch takes its current, and it is kept
* small so that mid-supply at 2.7 V stays below the handover; there the PMOS pair alone sets the
* offset that the trim nulls. Slow mode quarters the replica current, so the string is four equal
* segments and XMRS shorts three of them in fast mode. The drop then stays the same in both modes,
* and equal segments keep the 4:1 ratio with their contact resistance.
XMSR rsw rsw vdd vdd sg13_hv_pmos w=5u l=1u ng=1           ; switch density at 10 uA or 2.5 uA
XRSW1 rsw rsw2 vss rppd w=1u l=90u                          ; with XRSW2 to XRSW4, 0.25 V at 2.5 uA
XRSW2 rsw2 rsw3 vss rppd w=1u l=90u
XRSW3 rsw3 rsw4 vss rppd w=1u l=90u
XRSW4 rsw4 vsw vss rppd w=1u l=90u                          ; alone, 0.25 V at 10 uA
XMRS rsw4 fastb rsw vdd sg13_hv_pmos w=20u l=0.5u ng=2      ; a few percent of a segment when on
XMSRN vsw bn vss vss sg13_hv_nmos w=10u l=2u ng=1          ; 10 uA or 2.5 uA sink

* NMOS PAIR
XMN1 nfold_r inp ntail vss sg13_hv_nmos w=120u l=1.3u ng=12 ; gm/Id near 15 at 45 uA, WL 156 um2
XMN2 nfold_l inn ntail vss sg13_hv_nmos w=120u l=1.3u ng=12

* WIRE LOADS
C1 ptail vss 5f
C2 ntail vss 5f
C3 nmir vss 2f
C4 vsw vss 2f
C5 rsw vss 2f
C9 bpt vss 2f
C10 nret vss 2f
C6 rsw2 vss 2f
C7 rsw3 vss 2f
C8 rsw4 vss 2f
.ends
