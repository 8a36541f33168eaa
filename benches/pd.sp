BOMAC pd: power-down supply current with the output forced across the supply
.include $ROOT/spice/bomac.spice
.include $ROOT/benches/parts.spice
.include $ROOT/benches/start.spice
.csparam vdd_sweep={vdd}

Vdd vdd 0 {vdd}
Vbias_supply bias_supply 0 {vdd}
Iref bias_supply ibias 100n
Ven en_source 0 0
Xren en_source en 0 bench_res r=1k

* inputs at 0.4 V, output forced
Vin in_source 0 0.4
Xrinp in_source inp 0 bench_res r=1k
Xrinn in_source inn 0 bench_res r=1k
Xdut vdd 0 inp inn out ibias en bomac
Vforce out 0 0

.control
set num_threads=1
alterparam bench_temp = $temp
reset
save vdd#branch vforce#branch
dc vforce 0 $&vdd_sweep 10m
set wr_singlescale
set wr_vecnames
wrdata pd.txt vdd#branch vforce#branch
.endc
.end
