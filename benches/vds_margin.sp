BOMAC vds_margin: operating point of the follower at 0.4 V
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
op
* bomac_meas.vds_margin adds an echo line for each MOS device of the netlist here
.endc
.end
