* BOMAC bench loads and source impedances, drawn as the kit's parts

* rppd of value r at the corner's sheet resistance and at bench_temp
* The length takes out both head resistances (35 um*ohm / w each), the 12 nm width bias and the
* tempco. Decks copy the simulator's temperature into bench_temp (alterparam, reset) first.
.param bench_temp=27
.subckt bench_res a b vss r=1k w=2u
.param weff={w + 0.012u}
.param rbody={r / (1 + 170e-6 * (bench_temp - 27) + 0.4e-6 * (bench_temp - 27)**2) - 2 * 35e-6 / w}
XR a b vss rppd w={w} l={rbody / rsh_rppd * weff}
.ends bench_res

* square cap_cmim of value c at the corner's area and fringe capacitance
.subckt bench_cap a b c=20p
.param side={(sqrt(16 * 40e-18 * 40e-18 + 4 * cap_carea * c) - 4 * 40e-18) / (2 * cap_carea) * 1e-6}
XC a b cap_cmim w={side} l={side}
.ends bench_cap
