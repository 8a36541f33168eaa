* BOMAC signal path in blocks, for the vds_margin tests
.subckt bomac vdd vss inp inn out ibias en
Xstage1 inp inn gp gn fp2 fn2 vbp vbpc vbn vbnc vdd vss bomac_stage1
Xclassab gp gn vdd vss bomac_classab
Xoutput out gp gn vdd vss bomac_output
.ends bomac

.subckt bomac_stage1 inp inn gp gn fp2 fn2 vbp vbpc vbn vbnc vdd vss
XMP_tail tail vbp vdd vdd sg13_lv_pmos w=6u l=2u ng=12
XMP_in1 fn1 inn tail vdd sg13_lv_pmos w=40u l=0.8u ng=8
XMP_in2 fn2 inp tail vdd sg13_lv_pmos w=40u l=0.8u ng=8
XMN_sink1 fn1 vbn vss vss sg13_lv_nmos w=16u l=10u ng=16
XMN_sink2 fn2 vbn vss vss sg13_lv_nmos w=16u l=10u ng=16
XMN_cas1 d1 vbnc fn1 vss sg13_lv_nmos w=2u l=0.5u ng=1
XMN_cas2 gn vbnc fn2 vss sg13_lv_nmos w=2u l=0.5u ng=1
XMP_cas1 d1 vbpc fp1 vdd sg13_lv_pmos w=7u l=0.5u ng=2
XMP_cas2 gp vbpc fp2 vdd sg13_lv_pmos w=7u l=0.5u ng=2
XMP_mir1 fp1 d1 vdd vdd sg13_lv_pmos w=42u l=6u ng=6
XMP_mir2 fp2 d1 vdd vdd sg13_lv_pmos w=42u l=6u ng=6
.ends bomac_stage1

.subckt bomac_classab gp gn vdd vss
XMP_ab abd vabp gp vdd sg13_lv_pmos w=8u l=0.5u ng=4
XMN_abd_sw abd vdd gn vss sg13_lv_nmos w=1u l=0.13u ng=1
XMN_ab gp vabn nab vss sg13_lv_nmos w=8u l=1u ng=8
XMN_ab_sw nab vdd gn vss sg13_lv_nmos w=1u l=0.13u ng=1
XCab_p vabp vdd cap_cmim w=18.2u l=18.2u
.ends bomac_classab

.subckt bomac_output out gp gn vdd vss
XMP_out out gp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
XMN_out out gn vss vss sg13_lv_nmos w=4.16u
+ l=0.13u ng=2
.ends bomac_output
