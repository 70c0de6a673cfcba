.subckt hebrailamp_summing vdd vss bp bn nfold_l nfold_r pfold_l pfold_r flp fln gp gn out

* TOP SOURCES
XMT1 nfold_l bp vdd vdd sg13_hv_pmos w=100u l=2u ng=10     ; 100 uA, gm/Id near 5
XMT2 nfold_r bp vdd vdd sg13_hv_pmos w=100u l=2u ng=10

* PMOS CASCODES
XMC1 flp bpc nfold_l vdd sg13_hv_pmos w=60u l=0.5u ng=6     ; short, keeps the folding pole high
XMC2 gp bpc nfold_r vdd sg13_hv_pmos w=60u l=0.5u ng=6

* NMOS CASCODES
XNC1 fln bnc pfold_l vss sg13_hv_nmos w=30u l=0.5u ng=3     ; short, keeps the folding pole high
XNC2 gn bnc pfold_r vss sg13_hv_nmos w=30u l=0.5u ng=3

* BOTTOM MIRROR
XNB1 pfold_l fln vss vss sg13_hv_nmos w=50u l=2u ng=5      ; gm/Id near 6 at 145 uA
XNB2 pfold_r fln vss vss sg13_hv_nmos w=50u l=2u ng=5

* CASCODE BIAS
* Diodes at about twelve times the cascode density put each cascode gate one saturation margin
* beyond its own V_GS, so the bias follows process and temperature with the stack.
XPCB bpc bpc vdd vdd sg13_hv_pmos w=1u l=1u ng=1             ; 0.43 V across the top sources
XPCS bpc bn vss vss sg13_hv_nmos w=10u l=2u ng=1           ; 10 uA
XNCB bnc bnc vss vss sg13_hv_nmos w=0.5u l=1.5u ng=1         ; 0.44 V across the mirror
XNCS bnc bp vdd vdd sg13_hv_pmos w=10u l=2u ng=1           ; 10 uA

* MILLER CAPACITORS
XRZ1 gp zp vss rppd w=2u l=17u                             ; 2.2 kOhm, zero near 2 GBW
XCM1 zp out cap_cmim w=31.6u l=31.6u                       ; 1.5 pF
XRZ2 gn zn vss rppd w=2u l=17u
XCM2 zn out cap_cmim w=31.6u l=31.6u

* WIRE LOADS
C1 bpc vss 2f
C2 bnc vss 2f
C3 zp vss 5f
C4 zn vss 5f
.ends
