* BOMAC first stage: PMOS pair into a folded cascode
.subckt bomac_stage1 inp inn gp gn fp2 fn2 vbp vbpc vbn vbnc en_i vdd vss

* tail, 1.2 uA
* gm/ID 15 at L = 2 um; twelve fingers of the 0.5/2 um bias unit
* no cascode, to keep headroom at the top of the input range
XMP_tail tail vbp vdd vdd sg13_lv_pmos w=6u l=2u ng=12

* input pair, 0.6 uA a side
* W/L 50 puts it in weak inversion, gm/ID 31 and gm1 = 18 uS
* 32 um2 a side sets offset (0.55 mV sigma) and flicker noise (130 nV/rtHz at 1 kHz)
* n-well on vdd, so the body effect lifts |Vgs| at 0 V common mode
XMP_in1 fn1 inn tail vdd sg13_lv_pmos w=40u l=0.8u ng=8
XMP_in2 fn2 inp tail vdd sg13_lv_pmos w=40u l=0.8u ng=8

* folding sinks, 1.56 uA each
* sixteen fingers of the 1/10 um reference, gm/ID 18 with Vdsat near 0.13 V
* 160 um2 keeps their flicker noise under the input pair's and the gain near 44
XMN_sink1 fn1 vbn vss vss sg13_lv_nmos w=16u l=10u ng=16
XMN_sink2 fn2 vbn vss vss sg13_lv_nmos w=16u l=10u ng=16

* NMOS cascodes, 0.97 uA each
* gm/ID 24 at L = 0.5 um; gm_c of the two output cascodes (56 uS with gmb) is 3.0 gm1
* A longer L gained 3 dB of DC gain but its fT put the loaded gain margin at 2 dB.
XMN_cas1 d1 vbnc fn1 vss sg13_lv_nmos w=2u l=0.5u ng=1
XMN_cas2 gn vbnc fn2 vss sg13_lv_nmos w=2u l=0.5u ng=1

* PMOS cascodes, 0.97 uA each
* gm/ID 25 at L = 0.5 um, so they need only 0.11 V of Vsd
XMP_cas1 d1 vbpc fp1 vdd sg13_lv_pmos w=7u l=0.5u ng=2
XMP_cas2 gp vbpc fp2 vdd sg13_lv_pmos w=7u l=0.5u ng=2

* top mirror, 0.97 uA
* gm/ID 21 at L = 6 um, Vsd 0.15 V; 250 um2 keeps its flicker noise near the sinks'
XMP_mir1 fp1 d1 vdd vdd sg13_lv_pmos w=42u l=6u ng=6
XMP_mir2 fp2 d1 vdd vdd sg13_lv_pmos w=42u l=6u ng=6

* mirror gate clamp, minimum size
XMP_d1_clamp d1 en_i vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
.ends bomac_stage1
