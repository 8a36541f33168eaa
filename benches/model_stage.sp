BOMAC model_stage: output stage transfer in the unity-gain loop
.include $ROOT/spice/bomac.spice
.include $ROOT/benches/parts.spice
.csparam carea={cap_carea}

Vdd vdd 0 {vdd}
Vbias_supply bias_supply 0 {vdd}
Iref bias_supply ibias 100n
Ven en_source 0 {vdd}
Xren en_source en 0 bench_res r=1k

* follower at 0.4 V with 20 pF, voltage injection at out -> inn
Vin in_source 0 0.4
Xrin in_source inp 0 bench_res r=1k
Xdut vdd 0 inp inn out ibias en bomac
Xload out 0 bench_cap c=20p
Vz inn out dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alterparam bench_temp = $temp
reset
ac dec 20 0.01 10meg
let iin = -vz#branch
wrdata stage_ac.txt v(out) v(xdut.gp) v(inn) iin
echo $&carea > stage_carea.txt
.endc
.end
