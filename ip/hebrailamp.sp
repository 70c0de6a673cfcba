.subckt hebrailamp vdd vss vddo vsso inp inn out fast trim4 trim3 trim2 trim1 trim0
xbias vdd vss fast fastb bp bn bt hebrailamp_bias
xin vdd vss inp inn bp bn fastb nfold_l nfold_r pfold_l pfold_r hebrailamp_input
xsum vdd vss bp bn nfold_l nfold_r pfold_l pfold_r flp fln gp gn out hebrailamp_summing
xab vdd vss vddo vsso bp bn flp fln gp gn out hebrailamp_classab
xtrim vdd vss bt nfold_l nfold_r trim4 trim3 trim2 trim1 trim0 hebrailamp_trim
xwires vss fastb bp bn bt nfold_l nfold_r pfold_l pfold_r flp fln gp gn out hebrailamp_wires
.ends

.include hebrailamp_bias.sp
.include hebrailamp_input.sp
.include hebrailamp_summing.sp
.include hebrailamp_classab.sp
.include hebrailamp_trim.sp
.include hebrailamp_wires.sp
