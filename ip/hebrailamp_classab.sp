.subckt hebrailamp_classab vdd vss vddo vsso enable enb blim bp bn flp fln gp gn out

* OUTPUT PAIR
XMOP out gp vddo vddo sg13_hv_pmos w=400u l=0.4u ng=50     ; Iq near 570 uA, old density, shortest L
XMON out gn vsso vss sg13_hv_nmos w=190u l=0.5u ng=19       ; old density, 0.5u for less DIBL

* CURRENT LIMIT
* Each sense copy sits in its output device's array, so its drain runs the length of the core.
* That net ends in a diode which always carries the sense current, so it stays low-impedance. The
* sense current is copied at the comparison site and meets a copy of the blim reference on cp or
* cn. Only the excess reaches a clamp on the output gate. The comparison nodes must swing by a
* threshold before a clamp acts, so each must stay short, with its devices placed together.
* Past the sense copies the limit runs from vdd and vss, so that vddo and vsso carry only the
* output devices, their copies and their gate switches.
XMRD blim blim vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1       ; 2.5 uA, unit finger

* SOURCE LIMIT
XMSP sp gp vddo vddo sg13_hv_pmos w=0.5u l=0.4u ng=1       ; MOP / 800, one narrow finger in its array
XMSD sp sp vss vss sg13_hv_nmos w=1u l=0.5u ng=2           ; always carries the sense current
XMSM cp sp vss vss sg13_hv_nmos w=2u l=0.5u ng=4           ; twice the sense current
XMRF rf blim vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1       ; 2.5 uA
XMRFD rf rf vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1        ; unit finger of XMRP
XMRP cp rf vdd vdd sg13_hv_pmos w=11u l=0.5u ng=22         ; 55 uA
XMCPD cp cp vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1        ; excess
XMCLP gp cp vdd vdd sg13_hv_pmos w=6u l=0.4u ng=2          ; 24 times the sense excess

* SINK LIMIT
* XMEN is wide, so that XMSN keeps enough V_DS to stay saturated at the hot corners.
XMSN sn gn vsso vss sg13_hv_nmos w=0.5u l=0.5u ng=1        ; MON / 380, one narrow finger in its array
XMEN sn sn vdd vdd sg13_hv_pmos w=8u l=0.5u ng=1           ; always carries the sense current
XMENM cn sn vdd vdd sg13_hv_pmos w=8u l=0.5u ng=1          ; 1:1
XMRN cn blim vss vss sg13_hv_nmos w=11u l=0.5u ng=22       ; 55 uA
XMCND cn cn vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1        ; excess
XMCLN gn cn vss vss sg13_hv_nmos w=5u l=0.5u ng=1          ; 10 times the excess

* CLASS-AB PAIR
XMABP gn dp2 gp gp sg13_hv_pmos w=60u l=0.5u ng=6          ; half the branch current each, even fingers for the centroid
XMABN gp dn2 gn vss sg13_hv_nmos w=20u l=0.5u ng=2           ; carries the other half of the branch

* FLOATING SOURCE
XMFP fln dp2 flp flp sg13_hv_pmos w=60u l=0.5u ng=6        ; copy of MABP
XMFN flp dn2f fln vss sg13_hv_nmos w=20u l=0.5u ng=2       ; copy of MABN, gate from its own stack

* PMOS STACK
* V_SG(MOP) + V_SG(MABP) = V_SG(MDP1) + V_SG(MDP2) sets Iq at 50 times the stack current.
XMDP1 dp1 dp1 vdd vdd sg13_hv_pmos w=8u l=0.4u ng=1        ; MOP / 50
XMDP2 dp2 dp2 dp1 dp1 sg13_hv_pmos w=12u l=0.5u ng=1       ; MABP / 5
XMDPS dp2 bn vss vss sg13_hv_nmos w=10u l=2u ng=1          ; 10 uA

* NMOS STACK
XMDN1 dn1 dn1 vss vss sg13_hv_nmos w=3.75u l=0.5u ng=1     ; MON / 51
XMDN2 dn2 dn2 dn1 vss sg13_hv_nmos w=4u l=0.5u ng=1        ; MABN / 5
XMDNS dn2 bp vdd vdd sg13_hv_pmos w=10u l=2u ng=1          ; 10 uA

* FLOATING SOURCE STACK
* fln sits at the bottom mirror's V_GS, not at V_GS(MON), so MFN needs a stack of its own on a
* replica of the mirror; otherwise MFP takes the whole left branch. The replica runs at 0.7 of the
* mirror's density, so MFN takes about a fifth of the branch at mid-supply and MFP stays on where
* the NMOS pair takes the tail.
XMDN1F dn1f dn1f vss vss sg13_hv_nmos w=7u l=2u ng=1       ; 0.7 of XNB1's density at 10 uA
XMDN2F dn2f dn2f dn1f vss sg13_hv_nmos w=4u l=0.5u ng=1    ; MFN / 5
XMDNSF dn2f bp vdd vdd sg13_hv_pmos w=10u l=2u ng=1        ; 10 uA

* N-STACK CORRECTION
* MON's drain-induced barrier lowering raises Iq by up to a quarter at VDD - 0.3 V, and its low
* V_DS cuts Iq at 0.3 V. Out steers a sixth of the stack current: taken from dn2 once out is high,
* added once it is low, so the loop lowers MON's gate where MON is strong and raises it where it
* is weak. Both parts are on at mid-supply and cancel there.
XMCN dn2 out cns vss sg13_hv_nmos w=3u l=1u ng=1           ; off below about 0.7 V
XMCNS cns bn vss vss sg13_hv_nmos w=3.4u l=4u ng=1         ; 1.7 uA
XMCP dn2 out cps vdd sg13_hv_pmos w=3u l=1u ng=1           ; off above about VDD - 0.8 V
XMCPS cps bp vdd vdd sg13_hv_pmos w=3.4u l=4u ng=1         ; 1.7 uA

* SHUTDOWN
* Both output gates go to their rails, and so do the stacks' gates: otherwise each translinear
* loop puts both stack voltages across MABP or MABN alone, which then short vddo to vsso.
* enable and enb are the bias block's delayed lines. The switches are minimum size, because they
* only hold nodes that carry no current in shutdown, and each adds little capacitance to gp and gn.
XMSGP gp enable vddo vddo sg13_hv_pmos w=0.5u l=0.5u
XMSGN gn enb vsso vss sg13_hv_nmos w=0.5u l=0.5u
XMSDP dp2 enable vdd vdd sg13_hv_pmos w=0.5u l=0.5u
XMSDN dn2 enb vss vss sg13_hv_nmos w=0.5u l=0.5u
XMSDF dn2f enb vss vss sg13_hv_nmos w=0.5u l=0.5u

.ends
