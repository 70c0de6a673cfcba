.subckt hebrailamp_wires vss fastb bp bn bt nfold_l nfold_r pfold_l pfold_r flp fln gp gn out

* NETS BETWEEN BLOCKS
* Estimate: 2 fF on a net inside a block, 10 fF on a net between blocks, 50 fF on the long
* gate lines gp and gn, 100 fF on out. Nothing here goes into a drawn block.
C1 bp vss 10f
C2 bn vss 10f
C3 nfold_l vss 10f
C4 nfold_r vss 10f
C5 pfold_l vss 10f
C6 pfold_r vss 10f
C7 flp vss 10f
C8 fln vss 10f
C9 gp vss 50f
C10 gn vss 50f
C11 out vss 100f
C12 bt vss 10f
C13 fastb vss 10f
.ends
