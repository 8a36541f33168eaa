* BOMAC enable buffer
.subckt bomac_enable en en_i enb_i vdd vss

* Schmitt trigger, starved by length
* Nothing is biased in power-down, so every path from vdd to vss runs through a long
* device gated by en. The worst crowbar current flows just below VIH (through MN_bot)
* and just above VIL (through MP_top). The kit's long NMOS carries about six times the
* current of its PMOS at 0.8 V, so MN_bot is the longer one.

* 0.15/10 um, 1.2e-5 A per square at Vsg = 0.85 V at ff_1p32V_70C, about 0.2 uA above VIL
XMP_top y en vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1
* 0.13 um for the PMOS's highest threshold, which keeps VIL low
XMP_in s en y vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
* half the length of MP_top, which puts VIL at 0.30 to 0.35 VDD over the corners
XMP_fb y s vss vdd sg13_lv_pmos w=0.15u l=5u ng=1
* 0.13 um for the NMOS's highest threshold and least leakage
XMN_in s en x vss sg13_lv_nmos w=0.15u l=0.13u ng=1
* 0.15/24 um, 6e-5 A per square at Vgs = 0.8 V at ff_1p32V_70C, about 0.4 uA below VIH
XMN_bot x en vss vss sg13_lv_nmos w=0.15u l=24u ng=1
* two thirds of the length of MN_bot, which puts VIH at 0.62 to 0.67 VDD over the corners
XMN_fb vdd s x vss sg13_lv_nmos w=0.15u l=16u ng=1

* output inverters
* The Schmitt output rests at a rail for every static en, so these draw no crowbar
* current. PMOS at L = 0.5 um leak 0.14 nA/um at ff_1p32V_70C against 2 nA/um at 0.13 um.
XMP_inv1 en_i s vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
XMN_inv1 en_i s vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMP_inv2 enb_i en_i vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
XMN_inv2 enb_i en_i vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends bomac_enable
