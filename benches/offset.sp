BOMAC offset: follower at 0.4 V, one mismatch sample a run
.include $ROOT/spice/bomac.spice
.include $ROOT/benches/parts.spice

Vdd vdd 0 {vdd}
Vbias_supply bias_supply 0 {vdd}
Iref bias_supply ibias 100n
Ven en_source 0 {vdd}
Xren en_source en 0 bench_res r=1k

Vin in_source 0 0.4
Xrin in_source inp 0 bench_res r=1k
Xdut vdd 0 inp out out ibias en bomac
Xload out 0 bench_cap c=20p

.control
set num_threads=1
alterparam bench_temp = $temp
reset
* one-point sweep, so the file has a proper scale column
dc vin 0.4 0.4 0.1
set wr_singlescale
set wr_vecnames
wrdata offset.txt v(out) v(inp)
.endc
.end
