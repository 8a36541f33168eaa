* BOMAC class-AB buffer
.subckt bomac vdd vss inp inn out ibias en

Xenable en en_i enb_i vdd vss bomac_enable
Xbias ibias vbn vbnc vbp vbpc en_i enb_i boost boost_b boost_bb vdd vss bomac_bias
Xstage1 inp inn gp gn fp2 fn2 vbp vbpc vbn vbnc en_i vdd vss bomac_stage1
Xready vbp vbn en_i ready ready_b boost boost_b boost_bb vdd vss bomac_ready
Xclassab gp gn vbp vbn ready ready_b en_i enb_i vdd vss bomac_classab
Xoutput out gp gn fp2 fn2 ready ready_b vdd vss bomac_output

.ends bomac
