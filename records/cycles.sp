BOMAC records: enable cycles and input steps of the follower with 20 pF, output left where it was
.include $ROOT/spice/bomac.spice
.include $ROOT/benches/parts.spice

* en_source, in_source and the stop time cycles_stop, from the run folder's seeded schedule
.include schedule.spice

Vdd vdd 0 {vdd}
Vbias_supply bias_supply 0 {vdd}
Iref bias_supply ibias 100n
Xren en_source en 0 bench_res r=1k

Xrin in_source inp 0 bench_res r=1k
Xdut vdd 0 inp out out ibias en bomac
Xload out 0 bench_cap c=20p
.ic v(out)=0

.control
set num_threads=1
set filetype=binary
alterparam bench_temp = $temp
reset
save v(out) v(en) v(in_source)
tran 20n $&cycles_stop 0 20n
write cycles.raw v(out) v(en) v(in_source)
.endc
.end
