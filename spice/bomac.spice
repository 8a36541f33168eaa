* BOMAC class-AB buffer
.subckt bomac vdd vss inp inn out ibias en

Xenable en en_i enb_i vdd vss bomac_enable
Xbias ibias vbn vbnc vbp vbpc en_i enb_i vdd vss bomac_bias
Xstage1 inp inn gp gn fp2 fn2 vbp vbpc vbn vbnc en_i vdd vss bomac_stage1
Xclassab gp gn vbp vbn en_i enb_i vdd vss bomac_classab
Xoutput out gp gn fp2 fn2 en_i enb_i vdd vss bomac_output

.ends bomac
