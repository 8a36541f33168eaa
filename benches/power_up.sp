BOMAC power_up: follower with 20 pF, supply ramped up in 1 us with en tied to vdd
.include $ROOT/spice/bomac.spice
.include $ROOT/benches/parts.spice

* supply and reference ramp up together from 1 us to 2 us
Vdd vdd 0 pwl(0 0 1u 0 2u {vdd})
Vbias_supply bias_supply 0 pwl(0 0 1u 0 2u {vdd})
Iref bias_supply ibias pwl(0 0 1u 0 2u 100n)
Xren vdd en 0 bench_res r=1k

Vin in_source 0 0.4
Xrin in_source inp 0 bench_res r=1k
Xdut vdd 0 inp out out ibias en bomac
Xload out 0 bench_cap c=20p

.control
set num_threads=1
alterparam bench_temp = $temp
reset
save v(out) v(vdd)
tran 10n 40u 0 10n
set wr_singlescale
set wr_vecnames
wrdata power_up.txt v(out) v(vdd)
.endc
.end
