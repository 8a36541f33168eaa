* BOMAC output stage and compensation
.subckt bomac_output out gp gn fp2 fn2 ready ready_b vdd vss

* output pair
* MP_out: W/L 16 at gm/ID 24 (inversion coefficient above 0.1); 8 um at 0.14 nA/um
* leaks 1.1 nA with its gate at vdd at ff_1p32V_70C, and it sources 100 uA at 150 mV
* MN_out: L = 0.13 um, where this kit's NMOS leaks least (1.7 nA/um at ff_1p32V_70C) and its
* Vth is highest. W/L 18 puts gn 0.31 V up at ff_1p32V_70C, so MN_cas2 keeps 15 mV over its
* Vdsat there, and it sinks 257 uA at 150 mV at ss_1p08V_70C. Narrower, it left the floating pair 15 mV
* of Vds when sinking 20 uA into 20 kOhm at ss_1p08V_0C. Twice MN_d1.
* MP_out in 2 um fingers, the unit of MP_d1 and MP_d2, so the loop matches finger by finger
XMP_out out gp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
XMN_out out gn vss vss sg13_lv_nmos w=2.3u l=0.13u ng=2

* compensation, 5 pF each, returned to the cascode sources, so no feedforward zero
* Top plates (first terminal) on fp2 and fn2: the bottom plate's substrate capacitance
* then loads out, where it adds to the 20 pF, and not the cascode sources.
XCc_p fp2 out cap_cmim w=57.7u l=57.7u
XCc_n fn2 out cap_cmim w=57.7u l=57.7u

* gate clamps, small because they only hold nodes that carry no current when disabled
* They release on ready, once the bias is up, so the output is not kicked on wake.
XMP_gp_clamp gp ready vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN_gn_clamp gn ready_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* compensation node holds
* fp2 sits 0.14 to 0.18 V below vdd and fn2 0.16 to 0.21 V above vss when biased. Held there while
* disabled, they move by about as much in opposite directions on release, so their
* kicks through Cc_p and Cc_n mostly cancel at out. On entering power-down out floats, so
* they cancel only if both nodes also move at the same pace. At L = 0.13 um MN_fn2_hold
* emptied fn2 in 50 ns while MP_fp2_hold took 200 ns to fill fp2, and the held output
* dipped 9 to 16 mV before fp2 caught up; at L = 0.5 um that dip went (power_cycle on the
* schematic, doc/failures.rst).
XMP_fp2_hold fp2 ready vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMN_fn2_hold fn2 ready_b vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
.ends bomac_output
