BOMAC records: follower linearity, 1 kHz sine from 0.15 V to VDD - 0.65 V, 20 pF and 20 kOhm to VDD/2
.include $ROOT/spice/bomac.spice
.include $ROOT/benches/parts.spice
.param vlow=0.15 vhigh={vdd - 0.65}

Vdd vdd 0 {vdd}
Vbias_supply bias_supply 0 {vdd}
Iref bias_supply ibias 100n
Ven en_source 0 {vdd}
Xren en_source en 0 bench_res r=1k

Vin in_source 0 dc {(vlow + vhigh) / 2} sin({(vlow + vhigh) / 2} {(vhigh - vlow) / 2} 1k)
Xrin in_source inp 0 bench_res r=1k
Xdut vdd 0 inp out out ibias en bomac
Xload out 0 bench_cap c=20p
Xrload out mid 0 bench_res r=20k
Vmid mid 0 {vdd / 2}

* 16 periods after 2 ms of start-up, at most 50 ns apart, saved from 1.9 ms
.control
set num_threads=1
set filetype=binary
alterparam bench_temp = $temp
reset
save v(out) v(in_source)
tran 50n 18m 1.9m 50n
write linearity.raw v(out) v(in_source)
.endc
.end
