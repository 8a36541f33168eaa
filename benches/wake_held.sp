BOMAC wake_held: follower at 0.4 V with 20 pF, 1 ms of power-down, then wake with the output held
.include $ROOT/spice/bomac.spice
.include $ROOT/benches/parts.spice

Vdd vdd 0 {vdd}
Vbias_supply bias_supply 0 {vdd}
Iref bias_supply ibias 100n

* on from the start, off at 50 us, on again 1 ms later
Ven en_source 0 pwl(0 {vdd} 50u {vdd} 50.01u 0 1.05m 0 1.05001m {vdd})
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
tran 10n 1.09m 0 50n
set wr_singlescale
set wr_vecnames
wrdata wake_held.txt v(out) v(en)
.endc
.end
