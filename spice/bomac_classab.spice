* BOMAC class-AB control
.subckt bomac_classab gp gn vbp vbn ready ready_b en_i enb_i vdd vss

* floating pair, 0.53 uA (MP_ab) and 0.45 uA (MN_ab) at tt
* each is a multiple of its stack's second diode at the same L, with the same
* source and bulk potentials and the same finger; MP_ab is 4 x MP_d2
XMP_ab abd vabp gp vdd sg13_lv_pmos w=8u l=0.5u ng=4
* MP_ab's drain reaches gn through a transmission gate that opens as en_i falls, before
* ready falls and the gp clamp pulls gp to vdd. Without it, MP_ab, with vabp still low on
* its 0.5 pF, drove gn to 0.7 V for a few nanoseconds on entering power-down and MN_out
* pulled the held output down 57 to 59 mV on the extracted core (doc/failures.rst).
* NMOS and PMOS, because gn sits low at rest, where a PMOS switch has no drive, and rises
* towards 0.8 V to sink, where an NMOS switch opened and cut the sink current. 1 um each,
* as MN_ab_sw: at the pair's rest current the gate drops 1.1 mV at tt and 14 mV at
* ss_1p08V_0C, where gn sits at 0.47 V, against MP_ab's 0.59 V of margin over its Vdsat
* (follower at 0.4 V, extracted core, vds_margin's operating point of build/dev/full3).
XMN_abd_sw abd en_i gn vss sg13_lv_nmos w=1u l=0.13u ng=1
XMP_abd_sw abd enb_i gn vdd sg13_lv_pmos w=1u l=0.13u ng=1
* abd held at vss in power-down, so no node floats between the open gate and MP_ab;
* minimum size, since it holds a node that carries no current when disabled
XMN_abd_pd abd enb_i vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
* MN_ab at L = 1 um matches MN_d2 (8 x its W) and halves the loop's Vt mismatch.
* Long NMOS leaks 7 nA/um at ff_1p32V_70C, so a switch opens it in power-down.
* The switch sits on the gn side, where its gate has 0.6 V of drive even when gp
* falls for full source current; a PMOS on the gp side cut that current to 7 uA.
XMN_ab gp vabn nab vss sg13_lv_nmos w=8u l=1u ng=8
XMN_ab_sw nab ready gn vss sg13_lv_nmos w=1u l=0.13u ng=1

* PMOS stack, 0.2 uA
* MP_d1 is MP_out / 4, so the output pair carries 1.38 uA at tt. Two diodes of
* 1 um left MN_pstack only 0.16 V of Vds at ss_1p08V_0C.
XMP_d1 pstack pstack vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
XMP_d2 vabp vabp pstack vdd sg13_lv_pmos w=2u l=0.5u ng=1
XMN_pstack_sw vabp ready pstack_d vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMN_pstack pstack_d vbn vss vss sg13_lv_nmos w=2u l=10u ng=2

* NMOS stack, 0.2 uA
* MN_d1 is MN_out / 2 at the output's L of 0.13 um; its Vt mismatch and MN_out's
* set the spread of Iq. MN_d2 is MN_ab / 8 at L = 1 um
XMP_nstack vabn vbp vdd vdd sg13_lv_pmos w=1u l=2u ng=2
XMN_d2 vabn vabn nstack vss sg13_lv_nmos w=1u l=1u ng=1
XMN_d1 nstack nstack vss vss sg13_lv_nmos w=1.15u l=0.13u ng=1

* soft start
* 0.5 pF on vabp and vabn, charged by the stacks' 0.2 uA, turns the floating pair on
* over about a microsecond after the clamps release, so the loop holds the output
* while gp and gn leave the rails. A hard release kicked it by 20 to 30 mV.
* MIM, because a MOS gate either depletes near the rail and lets the pair on at once,
* or leaks with the full supply across it when disabled. Both return to vdd, whose
* rail runs beside them.
XCab_p vabp vdd cap_cmim w=18.2u l=18.2u
XCab_n vabn vdd cap_cmim w=18.2u l=18.2u

* clamps, minimum size
* They hold the floating pair off until the gate clamps release, because with gp at
* vdd and gn at vss a biased pair would carry tens of uA between them.
XMP_vabp_clamp vabp ready vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMN_vabn_clamp vabn ready_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends bomac_classab
