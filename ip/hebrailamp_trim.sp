.subckt hebrailamp_trim vdd vss bt nfold_l nfold_r trim4 trim3 trim2 trim1 trim0 cal

* CURRENT CELLS
* One unit is 0.25 uA in fast mode, 1/30 of the trim line, about 0.4 mV at the input. Every cell
* is made of 1 um fingers, because a single narrow device falls short of its share.
XMU4 cell4 bt vss vss sg13_hv_nmos w=16u l=8u ng=16       ; 16 units
XMU3 cell3 bt vss vss sg13_hv_nmos w=8u l=8u ng=8         ; 8 units
XMU2 cell2 bt vss vss sg13_hv_nmos w=4u l=8u ng=4         ; 4 units
XMU1 cell1 bt vss vss sg13_hv_nmos w=2u l=8u ng=2         ; 2 units
XMU0 cell0 bt vss vss sg13_hv_nmos w=1u l=8u ng=1         ; 1 unit, long for matching
XMUH cellh bt vss vss sg13_hv_nmos w=1u l=8u ng=1         ; 1 unit, half a code step

* STEERING
* A high bit steers its cell to nfold_r, so the code gives (2 code - 31) units across the pair.
XMR4 nfold_r bit4 cell4 vss sg13_hv_nmos w=2u l=0.5u      ; small drop at 4 uA
XML4 nfold_l trimb4 cell4 vss sg13_hv_nmos w=2u l=0.5u
XMR3 nfold_r bit3 cell3 vss sg13_hv_nmos w=2u l=0.5u
XML3 nfold_l trimb3 cell3 vss sg13_hv_nmos w=2u l=0.5u
XMR2 nfold_r bit2 cell2 vss sg13_hv_nmos w=2u l=0.5u
XML2 nfold_l trimb2 cell2 vss sg13_hv_nmos w=2u l=0.5u
XMR1 nfold_r bit1 cell1 vss sg13_hv_nmos w=2u l=0.5u
XML1 nfold_l trimb1 cell1 vss sg13_hv_nmos w=2u l=0.5u
XMR0 nfold_r bit0 cell0 vss sg13_hv_nmos w=2u l=0.5u
XML0 nfold_l trimb0 cell0 vss sg13_hv_nmos w=2u l=0.5u

* HALF STEP
* While cal is high one more unit goes to nfold_l, half a code step down, so the search, which
* keeps the highest code whose residual is then negative, ends within half a step of the null. Otherwise the
* unit is dumped into vdd and the bias line keeps its load.
XMHL nfold_l cal_on cellh vss sg13_hv_nmos w=2u l=0.5u
XMHD vdd cal_off cellh vss sg13_hv_nmos w=2u l=0.5u

* CODE BUFFERS
* Minimum hv inverters: the pins are static levels.
XMA4P trimb4 trim4 vdd vdd sg13_hv_pmos w=1u l=0.5u
XMA4N trimb4 trim4 vss vss sg13_hv_nmos w=0.5u l=0.5u
XMB4P bit4 trimb4 vdd vdd sg13_hv_pmos w=1u l=0.5u
XMB4N bit4 trimb4 vss vss sg13_hv_nmos w=0.5u l=0.5u
XMA3P trimb3 trim3 vdd vdd sg13_hv_pmos w=1u l=0.5u
XMA3N trimb3 trim3 vss vss sg13_hv_nmos w=0.5u l=0.5u
XMB3P bit3 trimb3 vdd vdd sg13_hv_pmos w=1u l=0.5u
XMB3N bit3 trimb3 vss vss sg13_hv_nmos w=0.5u l=0.5u
XMA2P trimb2 trim2 vdd vdd sg13_hv_pmos w=1u l=0.5u
XMA2N trimb2 trim2 vss vss sg13_hv_nmos w=0.5u l=0.5u
XMB2P bit2 trimb2 vdd vdd sg13_hv_pmos w=1u l=0.5u
XMB2N bit2 trimb2 vss vss sg13_hv_nmos w=0.5u l=0.5u
XMA1P trimb1 trim1 vdd vdd sg13_hv_pmos w=1u l=0.5u
XMA1N trimb1 trim1 vss vss sg13_hv_nmos w=0.5u l=0.5u
XMB1P bit1 trimb1 vdd vdd sg13_hv_pmos w=1u l=0.5u
XMB1N bit1 trimb1 vss vss sg13_hv_nmos w=0.5u l=0.5u
XMA0P trimb0 trim0 vdd vdd sg13_hv_pmos w=1u l=0.5u
XMA0N trimb0 trim0 vss vss sg13_hv_nmos w=0.5u l=0.5u
XMB0P bit0 trimb0 vdd vdd sg13_hv_pmos w=1u l=0.5u
XMB0N bit0 trimb0 vss vss sg13_hv_nmos w=0.5u l=0.5u
XMCAP cal_off cal vdd vdd sg13_hv_pmos w=1u l=0.5u
XMCAN cal_off cal vss vss sg13_hv_nmos w=0.5u l=0.5u
XMCBP cal_on cal_off vdd vdd sg13_hv_pmos w=1u l=0.5u
XMCBN cal_on cal_off vss vss sg13_hv_nmos w=0.5u l=0.5u

* WIRE LOADS
C1 cell4 vss 2f
C2 cell3 vss 2f
C3 cell2 vss 2f
C4 cell1 vss 2f
C5 cell0 vss 2f
C6 trimb4 vss 2f
C7 trimb3 vss 2f
C8 trimb2 vss 2f
C9 trimb1 vss 2f
C10 trimb0 vss 2f
C11 bit4 vss 2f
C12 bit3 vss 2f
C13 bit2 vss 2f
C14 bit1 vss 2f
C15 bit0 vss 2f
C16 cellh vss 2f
C17 cal_off vss 2f
C18 cal_on vss 2f
.ends
