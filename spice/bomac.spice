* BOMAC class-AB buffer
.subckt bomac vdd vss inp inn out ibias en

Xenable en en_i enb_i vdd vss bomac_enable
Xbias ibias vbn vbnc vbp vbpc en_i enb_i vdd vss bomac_bias
Xstage1 inp inn gp gn fp2 fn2 vbp vbpc vbn vbnc en_i vdd vss bomac_stage1
Xclassab gp gn vbp vbn en_i enb_i vdd vss bomac_classab
Xoutput out gp gn fp2 fn2 en_i enb_i vdd vss bomac_output

* wire loads from the floorplan
XCw_out out vss cparasitic c=40f
XCw_gp gp vss cparasitic c=15f
XCw_gn gn vss cparasitic c=15f
XCw_fp2 fp2 vss cparasitic c=10f
XCw_fn2 fn2 vss cparasitic c=10f
XCw_vbp vbp vss cparasitic c=20f
XCw_vbn vbn vss cparasitic c=20f
.ends bomac
