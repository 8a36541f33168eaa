* BOMAC bias-ready detector
.subckt bomac_ready vbp vbn en_i ready ready_b vdd vss

* current comparator
* vbn comes up after vbp, through MP_up, so bias_low falls once the sinks' unit passes
* 3/4 of the PMOS unit. MP_det is three 0.5/2 um units and MN_det four 1/10 um units.
* MP_ref cancels from the ratio, which leaves 3.4% sigma against the 25% margin.
XMP_det bias_low vbp vdd vdd sg13_lv_pmos w=1.5u l=2u ng=3
XMN_det_sw bias_low en_i det_d vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMN_det det_d vbn vss vss sg13_lv_nmos w=4u l=10u ng=4
XMP_det_rst bias_low en_i vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* outputs
* PMOS at L = 0.5 um, which leaks 0.14 nA/um at ff_1p32V_70C against 2 nA/um at 0.13 um
XMP_ready ready bias_low vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
XMN_ready ready bias_low vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP_ready_b ready_b ready vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
XMN_ready_b ready_b ready vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends bomac_ready
