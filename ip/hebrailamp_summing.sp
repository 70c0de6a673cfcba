.subckt hebrailamp_summing vdd vss bp bn enable nfold_l nfold_r pfold_l pfold_r flp fln gp gn out

* TOP SOURCES
* A line of their own at half the density of bp, so that a top source and its cascode fit under
* V_SG(MOP), which falls to 0.69 V on the fast process at 125 C.
XMT1 nfold_l bpt vdd vdd sg13_hv_pmos w=200u l=2u ng=20    ; 100 uA, gm/Id near 7
XMT2 nfold_r bpt vdd vdd sg13_hv_pmos w=200u l=2u ng=20
XMTD bpt bpt vdd vdd sg13_hv_pmos w=20u l=2u ng=2          ; top-source density at 10 uA
XMTS bpt bn vss vss sg13_hv_nmos w=10u l=2u ng=1           ; 10 uA
XMTE bpt enable vdd vdd sg13_hv_pmos w=0.5u l=0.5u         ; shutdown clamp, minimum size, the line carries no current then

* PMOS CASCODES
XMC1 flp bpc nfold_l vdd sg13_hv_pmos w=120u l=0.5u ng=12  ; short for the folding pole, wide for V_DSsat near 0.2 V
XMC2 gp bpc nfold_r vdd sg13_hv_pmos w=120u l=0.5u ng=12

* NMOS CASCODES
XNC1 fln bnc pfold_l vss sg13_hv_nmos w=60u l=0.5u ng=6    ; short for the folding pole, wide for a low V_DSsat
XNC2 gn bnc pfold_r vss sg13_hv_nmos w=60u l=0.5u ng=6

* BOTTOM MIRROR
* The mirror runs at 1.4 times the density of MFN's stack in the core, so that fln sits above the
* stack's reference and MFP keeps part of the left branch where the NMOS pair takes the tail. At
* equal density MFP turned off near the top of the input range at 125 C and 3.6 V, flp lost its
* low impedance and the fast-mode UGB fell below 20 MHz.
XNB1 pfold_l fln vss vss sg13_hv_nmos w=70u l=2u ng=10     ; gm/Id near 6 at 145 uA, L kept for flicker noise
XNB2 pfold_r fln vss vss sg13_hv_nmos w=70u l=2u ng=10

* CASCODE BIAS
* Each cascode gate is a replica of its cascode on top of a device in triode whose gate it also
* drives. The triode drop scales with the overdrive, so it follows the top source's and mirror's
* V_DSsat over process, temperature and mode; a single dense diode grew 0.15 V too much when hot.
XPCA pcx bpc vdd vdd sg13_hv_pmos w=6u l=2u ng=1           ; triode, about 0.28 V across XMT1 at typ
XPCB bpc bpc pcx vdd sg13_hv_pmos w=12u l=0.5u ng=1        ; cascode density at 10 uA
XPCS bpc bn vss vss sg13_hv_nmos w=10u l=2u ng=1           ; 10 uA
XNCA ncx bnc vss vss sg13_hv_nmos w=1.6u l=2u ng=1         ; triode, about 0.33 V across XNB1 at typ
XNCB bnc bnc ncx vss sg13_hv_nmos w=6u l=0.5u ng=1         ; cascode density at 10 uA
XNCS bnc bp vdd vdd sg13_hv_pmos w=10u l=2u ng=1           ; 10 uA

* MILLER CAPACITORS
XRZ1 gp zp vss rppd w=2u l=18.7u                           ; 2.4 kOhm, left-half-plane zero
XCM1 zp out cap_cmim w=32.38u l=32.38u                     ; 1.57 pF
XRZ2 gn zn vss rppd w=2u l=18.7u
XCM2 zn out cap_cmim w=32.38u l=32.38u

* WIRE LOADS
C1 bpc vss 2f
C2 bnc vss 2f
C5 bpt vss 2f
C6 pcx vss 2f
C7 ncx vss 2f
C3 zp vss 5f
C4 zn vss 5f
.ends
