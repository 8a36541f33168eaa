* BOMAC bias network
.subckt bomac_bias ibias vbn vbnc vbp vbpc en_i enb_i boost boost_b boost_bb vdd vss

* reference, 100 nA into the ibias pin
* ibias lands on one small 1/10 um diode, MN_ref_in, so vbp comes up before the sinks' gates.
* MN_refc stacks on it and sets the gate of MN_ref_cas, so MN_ref_mir sits at
* exactly the diode's Vds; a bare MN_ref_mir at 0.77 V ran the PMOS unit 16% high.
XMN_refc ibias ibias vbn_in vss sg13_lv_nmos w=0.4u l=0.5u ng=1
XMN_ref_in vbn_in vbn_in vss vss sg13_lv_nmos w=1u l=10u ng=1

* PMOS reference, 100 nA
* the 0.5/2 um unit of every PMOS current source
XMP_ref vbp vbp vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1
XMP_ref_sw vbp enb_i ref_d vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
XMN_ref_cas ref_d ibias ref_m vss sg13_lv_nmos w=0.4u l=0.5u ng=1
XMN_ref_mir ref_m vbn_in vss vss sg13_lv_nmos w=1u l=10u ng=1

* NMOS reference, 400 nA while the bias comes up, 100 nA once it is up
* While boost is high, four PMOS units feed four fingers of a stage 1 sink, so the sinks
* carry 16 x 100 nA and four times the reference current charges the 2 pF of sink gates
* on vbn four times as fast; vbn sets when the gate clamps release. Once boost falls,
* three units and three fingers leave, so vbn keeps a sink finger's current density and
* the sinks their current; cutting MP_up's units alone dropped vbn 47 mV.
XMP_up vbn vbp vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1
XMN_ref vbn vbn vss vss sg13_lv_nmos w=1u l=10u ng=1
* The three units and three fingers share one drain, refx_d, and the fingers are a diode
* of their own there, a copy of vbn, which joins vbn through MN_refx_sw. Their currents
* match, so that switch carries only their mismatch and opens with no step in vbn's
* current. Then MP_upx_pass lets the units' gate go from vbp and MP_upx_off lifts it to
* vdd, so the units stop with their source and drain where they were and nothing swings
* across their gate capacitance into vbp, and the fingers' own diode empties refx_d
* slowly. Switches in both drains that opened together (the units' drain then rose to
* vdd) kicked vbp up 21 mV and vbn down 7 mV on the extracted core; a switch in the units'
* source let the source fall 0.3 V and pulled vbp down 13 mV at tt through the units'
* gate-source capacitance; and with the fingers' gates on vbn, refx_d falling to vss under
* them pulled vbn down 6 mV, the charge of their 10 um channels (doc/failures.rst).
XMP_upx refx_d upx_g vdd vdd sg13_lv_pmos w=1.5u l=2u ng=3
XMN_refx refx_d refx_d vss vss sg13_lv_nmos w=3u l=10u ng=3
* NMOS, because vbn sits 0.19 to 0.3 V above vss and gives it 0.7 V of drive when on;
* minimum size, since it carries only the copy's mismatch once the bias is up, and the
* 300 nA of the units only while vbn comes up
XMN_refx_sw vbn boost refx_d vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* MP_upx_pass has only vbp for its gate drive, so it is 0.5/0.5 um, as MP_det_pass in
* bomac_ready; MP_upx_off is of minimum size, since it only lifts the units' gate charge
XMP_upx_pass upx_g boost_b vbp vdd sg13_lv_pmos w=0.5u l=0.5u ng=1
XMP_upx_off upx_g boost_bb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
* boost, boost_b and boost_bb come one inverter apart from the ready detector's timer
* (bomac_ready), so the three switches act in turn: MN_refx_sw opens, then MP_upx_pass,
* and only then does MP_upx_off close

* NMOS cascode bias
* One long diode at about 60 times the cascodes' current density. The fold nodes then
* sit at the difference of two Vgs, so the threshold drops out and they stay at 0.16 to
* 0.22 V over the corners, 20 to 70 mV above the sinks' Vdsat. A diode on a foot left
* them at the foot's Vgs, 0.13 V at ff_1p32V_70C, with the sinks in triode.
XMP_bnc vbnc vbp vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1
XMN_bnc vbnc vbnc vss vss sg13_lv_nmos w=0.15u l=21u ng=1

* PMOS cascode bias
* Its Vsg less the cascodes' sets the top mirror's Vsd. At 2.5 um it splits Vsg(MP_out)
* evenly between the mirror and the output cascode at ff_1p32V_70C, where both have least room.
XMP_bpc vbpc vbpc vdd vdd sg13_lv_pmos w=0.15u l=2.5u ng=1
XMN_bpc_sw vbpc en_i bpc_d vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMN_bpc bpc_d vbn vss vss sg13_lv_nmos w=1u l=10u ng=1

* power-down clamps
* The ibias pin goes to vss, so the bench current never reaches vdd. The series
* switches keep vdd off the long NMOS mirrors, which leak about 2.5 nA/um at ff_1p32V_70C.
XMN_ibias_clamp ibias enb_i vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMN_vbn_clamp vbn enb_i vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP_vbp_clamp vbp en_i vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMP_vbpc_clamp vbpc en_i vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN_vbnc_clamp vbnc enb_i vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends bomac_bias
