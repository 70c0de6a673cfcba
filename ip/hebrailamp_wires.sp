.subckt hebrailamp_wires vss fastb enable output_enable output_enb blim bp bn bt nfold_l nfold_r pfold_l pfold_r flp fln gp gn out inp_gate inn_gate ref cal integrate strobe decision_high bias_ok_high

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
C22 enable vss 10f
C23 output_enb vss 10f
C25 output_enable vss 10f
C24 blim vss 10f

* CALIBRATION NETS
* The pair gates and the reference run the length of the input pairs.
C14 inp_gate vss 20f
C15 inn_gate vss 20f
C16 ref vss 20f
C17 decision_high vss 10f
C18 bias_ok_high vss 10f
C19 cal vss 20f
C20 integrate vss 10f
C21 strobe vss 10f
.ends
