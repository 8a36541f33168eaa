* bomac, a small extracted core for the vds_margin tests
.subckt bomac vdd vss inp inn out ibias en
X0 xstage1_fn1 inn xstage1_tail vdd sg13_lv_pmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=0.8u pre_layout=0
X1 xstage1_tail inn xstage1_fn1 vdd sg13_lv_pmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=0.8u pre_layout=0
X2 fn2 inp xstage1_tail vdd sg13_lv_pmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=0.8u pre_layout=0
X3 xstage1_fn1 vbn vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=10u pre_layout=0
X4 fn2 vbn vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=10u pre_layout=0
X5 vss vbn fn2 vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=10u pre_layout=0
X6 xstage1_d1 vbnc xstage1_fn1 vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.5u pre_layout=0
X7 gn vbnc fn2 vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.5u pre_layout=0
X8 xstage1_d1 vbpc xstage1_fp1 vdd sg13_lv_pmos ad=0.665p pd=3.88u as=1.19p ps=7.68u w=3.5u l=0.5u pre_layout=0
X9 fp2 vbpc gp vdd sg13_lv_pmos ad=1.19p pd=7.68u as=0.665p ps=3.88u w=3.5u l=0.5u pre_layout=0
X10 xstage1_fp1 xstage1_d1 vdd vdd sg13_lv_pmos ad=2.38p pd=14.68u as=2.38p ps=14.68u w=7u l=6u pre_layout=0
X11 fp2 xstage1_d1 vdd vdd sg13_lv_pmos ad=2.38p pd=14.68u as=2.38p ps=14.68u w=7u l=6u pre_layout=0
X12 xclassab_abd xclassab_vabp gp vdd sg13_lv_pmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.5u pre_layout=0
X13 xclassab_nab xclassab_vabn gp vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X14 vdd gp out vdd sg13_lv_pmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X16 vdd vdd vdd vdd sg13_lv_pmos ad=2.38p pd=14.68u as=0 ps=0 w=7u l=6u pre_layout=0
X17 vss vss vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.40682n ps=2.47861m w=1u l=10u pre_layout=0
X18 vbn vbn vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=10u pre_layout=0
X19 fn2 out cap_cmim l=57.7u w=57.7u
Cw0 fn2 vss 1.2e-15
.ends bomac
