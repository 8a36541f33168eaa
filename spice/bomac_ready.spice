* BOMAC bias-ready detector
.subckt bomac_ready vbp vbn en_i ready ready_b boost boost_b boost_bb vdd vss

* current comparator
* vbn comes up after vbp, through MP_up, so bias_low falls once the sinks' unit passes
* 3/4 of the PMOS unit. MP_det is three 0.5/2 um units and MN_det four 1/10 um units.
* MP_ref cancels from the ratio, which leaves 3.4% sigma against the 25% margin. The
* 300 nA against 400 nA move bias_low fast enough that the clamps release 1.5 us after
* the enable edge at tt; a detector at 25 nA against 33 nA released 0.5 us later, and
* the held output then moved 8.8 mV instead of 2.2 mV on waking (schematic, tt).
XMP_det bias_low det_g vdd vdd sg13_lv_pmos w=1.5u l=2u ng=3
XMN_det bias_low det_ng det_d vss sg13_lv_nmos w=4u l=10u ng=4
XMN_det_sw det_d en_i vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP_det_rst bias_low en_i vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* release latch
* Once the timer below has run, the detector stops in three steps, one inverter apart.
* boost falls: MN_det_pass lets MN_det's gate go from vbn, so MN_det keeps its current on
* its own gate charge. boost_b rises: MN_det_hold ties bias_low to vss through MN_det_sw,
* which holds the release until en falls, MN_det_gate_off takes MN_det's gate to vss, and
* MP_det_pass lets MP_det's gate go from vbp. boost_bb falls: MP_det_gate_off lifts it to
* vdd. So the detector carries no current after the release, and no channel changes its
* charge while its gate is on vbn or vbp: MN_det's 40 um2 of 10 um channel hold some
* 17 fC at 300 nA, and with its gate on vbn, bias_low falling to vss under it pulled vbn
* down 6 mV on the extracted core; a switch in MP_det's source let the source fall and
* pulled vbp down 6 mV at tt (doc/failures.rst). Cut at ready itself, the comparator
* snapped, the clamps let go on a sharper edge, and the held output moved 4.8 mV at
* ff_1p32V_70C against 2.9 mV (schematic). MN_det_sw sits under MN_det and MN_det_hold,
* both off as en rises, so bias_low shares no charge with det_d then; above them, det_d
* kept low through a 0.2 us power-down pulled bias_low through its threshold as en rose,
* and the latch closed with vbn at 0. The latch has one state at full bias: with MP_det
* on, MN_det still wins by 25%. The other switches are of minimum size: they move only
* gate charge, and MN_det_hold only MP_det's 300 nA for one inverter's delay.
XMN_det_pass det_ng boost vbn vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMN_det_gate_off det_ng boost_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
* MP_det_pass has only vbp for its gate drive, so it is long, where the PMOS threshold is
* lowest: at 0.5/0.5 um vbp clears its |Vth| by 0.11 V at ss_1p08V_0C, the least over the
* corners, and by 95 mV or more in every mismatch sample there, with 4.4 mV of threshold
* sigma. Of minimum size it sat at threshold there, MP_det's gate followed bias_low's swing,
* and the comparator oscillated instead of deciding.
XMP_det_pass det_g boost_b vbp vdd sg13_lv_pmos w=0.5u l=0.5u ng=1
XMP_det_gate_off det_g boost_bb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XMN_det_hold bias_low boost_b det_d vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* switch-over timer
* Once ready_b falls, MP_dly, half a PMOS unit, charges MN_cdly, 32 um2 of NMOS gate, from
* vss to the threshold of a long inverter in about 3 us; then settled rises and boost
* falls, which opens the NMOS reference's switch-over in bomac_bias. So the 400 nA hold
* vbn through the clamps' release, when the sinks leave triode and push vbn up, and stop
* once gp and gn have settled. Switched at the release itself, the 100 nA left vbn 26 mV
* low for microseconds at ff_1p32V_70C, where the release comes at half the final
* current, and the held output moved 15 mV on waking; after 1.4 us, on one inverter's
* slow edge, MP_upx's switch opened first and vbn dipped 5 mV (schematic). Two more
* inverters make the edges a few nanoseconds long. Charged to vdd, MN_cdly takes no
* current from MP_dly; ready_b empties it in power-down, so no voltage stands across
* its oxide there, and holds it empty while the bias comes up, taking MP_dly's 50 nA
* until the release. A switch in MP_dly's source left a node between two open PMOS in
* power-down, and the power-down operating point at ss_1p08V_0C lost its way in 15 of
* 50 mismatch samples. The first inverter's 0.15/8 um channels starve it while dly ramps
* through its threshold for a microsecond: at 0.3/1 um it drew 3 uA more there, and the
* supply current on a slow en ramp rose to 10.3 uA at ff_1p32V_70C (en_level).
* MP_dly is 0.5/4 um, half of a 0.5/2 um unit's current from vbp, about 50 nA;
* MN_dly_rst is of minimum size, since it only empties MN_cdly
XMP_dly dly vbp vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1
XMN_dly_rst dly ready_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMN_cdly vss dly vss vss sg13_lv_nmos w=4u l=8u ng=1
XMP_dinv1 dly1 dly vdd vdd sg13_lv_pmos w=0.15u l=8u ng=1
XMN_dinv1 dly1 dly vss vss sg13_lv_nmos w=0.15u l=8u ng=1
* The inverters after it are logic: NMOS of minimum size, PMOS at L = 0.5 um for the
* leakage that the outputs below give as their reason
XMP_dinv2 settled dly1 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
XMN_dinv2 settled dly1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP_boost boost settled vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
XMN_boost boost settled vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* boost_b and boost_bb, one and two inverters after boost, so that the switches of the
* NMOS reference and of MP_det's gate act in turn (bomac_bias)
XMP_boost_b boost_b boost vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
XMN_boost_b boost_b boost vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP_boost_bb boost_bb boost_b vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
XMN_boost_bb boost_bb boost_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* outputs
* PMOS at L = 0.5 um, which leaks 0.14 nA/um at ff_1p32V_70C against 2 nA/um at 0.13 um
XMP_ready ready bias_low vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
XMN_ready ready bias_low vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP_ready_b ready_b ready vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
XMN_ready_b ready_b ready vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends bomac_ready
