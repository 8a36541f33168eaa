* BOMAC enable buffer
.subckt bomac_enable en en_i enb_i vdd vss

* first inverter
* Minimum widths, because the load is a few switch gates. PMOS at L = 0.5 um leaks
* 0.14 nA/um at ff_1p32V_70C against 2 nA/um at 0.13 um, and NMOS leaks least at 0.13 um.
XMP_inv1 enb_i en vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
XMN_inv1 enb_i en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* second inverter, PMOS doubled to drive the PMOS clamps' gates
XMP_inv2 en_i enb_i vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1
XMN_inv2 en_i enb_i vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends bomac_enable
