BOMAC wake: follower waking from power-down with 20 pF, output from 0 V
.include $ROOT/spice/bomac.spice
.include $ROOT/benches/parts.spice
.include $ROOT/benches/start.spice

Vdd vdd 0 {vdd}
Vbias_supply bias_supply 0 {vdd}
Iref bias_supply ibias 100n

* the most capacitance that the datasheet allows on ibias
Xcibias ibias 0 bench_cap c=0.5p

* enable rises at 5 us with a 10 ns edge
Ven en_source 0 pwl(0 0 5u 0 5.01u {vdd})
Xren en_source en 0 bench_res r=1k

Vin in_source 0 0.4
Xrin in_source inp 0 bench_res r=1k
Xdut vdd 0 inp out out ibias en bomac
Xload out 0 bench_cap c=20p
.ic v(out)=0

.control
set num_threads=1
alterparam bench_temp = $temp
reset
save v(out) v(en) v(ibias) v(xdut.vbn) v(xdut.vbp) v(xdut.vbnc) v(xdut.vbpc) v(xdut.xclassab.vabp) v(xdut.xclassab.vabn)
tran 10n 45u 0 10n
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(out) v(en) v(ibias) v(xdut.vbn) v(xdut.vbp) v(xdut.vbnc) v(xdut.vbpc) v(xdut.xclassab.vabp) v(xdut.xclassab.vabn)
.endc
.end
