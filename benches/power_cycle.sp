BOMAC power_cycle: follower at 0.4 V with 20 pF, powered down for 0.2, 1 and 5 us, each time woken with the output held
.include $ROOT/spice/bomac.spice
.include $ROOT/benches/parts.spice

Vdd vdd 0 {vdd}
Vbias_supply bias_supply 0 {vdd}
Iref bias_supply ibias 100n

* off for 0.2 us at 20 us, 1 us at 70 us and 5 us at 120 us, edge middle to edge middle, with
* 10 ns edges; 50 us between the off windows is six times the slowest wake-up
Ven en_source 0 pwl(0 {vdd} 20u {vdd} 20.01u 0 20.2u 0 20.21u {vdd}
+ 70u {vdd} 70.01u 0 71u 0 71.01u {vdd} 120u {vdd} 120.01u 0 125u 0 125.01u {vdd})
Xren en_source en 0 bench_res r=1k

Vin in_source 0 0.4
Xrin in_source inp 0 bench_res r=1k
Xdut vdd 0 inp out out ibias en bomac
Xload out 0 bench_cap c=20p

.control
set num_threads=1
alterparam bench_temp = $temp
reset
save v(out) v(en)
tran 10n 175u 0 10n
set wr_singlescale
set wr_vecnames
wrdata power_cycle.txt v(out) v(en)
.endc
.end
