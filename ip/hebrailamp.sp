.subckt hebrailamp vdd vss vddo vsso vdd_core inp inn out fast enable trim4 trim3 trim2 trim1 trim0 cal integrate strobe bias_ok decision
xbias vdd vss fast cal enable fastb output_enable output_enb bp bn bt blim bias_ok_high hebrailamp_bias
xcal vdd vss inp inn inp_gate inn_gate out ref cal integrate hebrailamp_calswitch
xin vdd vss inp_gate inn_gate bp bn fastb enable nfold_l nfold_r pfold_l pfold_r hebrailamp_input
xsum vdd vss bp bn enable nfold_l nfold_r pfold_l pfold_r flp fln gp gn out hebrailamp_summing
xab vdd vss vddo vsso output_enable output_enb blim bp bn flp fln gp gn out hebrailamp_classab
xtrim vdd vss bt nfold_l nfold_r trim4 trim3 trim2 trim1 trim0 cal hebrailamp_trim
xcomp vdd vss out ref strobe decision_high hebrailamp_comparator
xdecision vss vdd_core decision_high decision hebrailamp_shiftdown
xbiasok vss vdd_core bias_ok_high bias_ok hebrailamp_shiftdown
xwires vss fastb enable output_enable output_enb blim bp bn bt nfold_l nfold_r pfold_l pfold_r flp fln gp gn out inp_gate inn_gate ref cal integrate strobe decision_high bias_ok_high hebrailamp_wires
.ends

.include hebrailamp_bias.sp
.include hebrailamp_calswitch.sp
.include hebrailamp_input.sp
.include hebrailamp_summing.sp
.include hebrailamp_classab.sp
.include hebrailamp_trim.sp
.include hebrailamp_comparator.sp
.include hebrailamp_shiftdown.sp
.include hebrailamp_wires.sp
