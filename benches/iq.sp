BOMAC iq: active supply current, follower at 0.4 V with 20 pF
.include $ROOT/spice/bomac.spice
.include $ROOT/benches/parts.spice

* supplies, reference from its own supply
Vdd vdd 0 {vdd}
Vbias_supply bias_supply 0 {vdd}
Iref bias_supply ibias 100n
Ven en_source 0 {vdd}
Xren en_source en 0 bench_res r=1k

* follower
Vin in_source 0 0.4
Xrin in_source inp 0 bench_res r=1k
Xdut vdd 0 inp out out ibias en bomac
Xload out 0 bench_cap c=20p

.control
set num_threads=1
alterparam bench_temp = $temp
reset
save vdd#branch v(out)
tran 100n 200u 0 100n
set wr_singlescale
set wr_vecnames
wrdata iq.txt vdd#branch v(out)
.endc
.end
