BOMAC iout_sweep: open-loop output current with 50 mV overdrive, out swept from 0 V to VDD
.include $ROOT/spice/bomac.spice
.include $ROOT/benches/parts.spice
.param drive=1
.csparam vdd_sweep={vdd}

Vdd vdd 0 {vdd}
Vbias_supply bias_supply 0 {vdd}
Iref bias_supply ibias 100n
Ven en_source 0 {vdd}
Xren en_source en 0 bench_res r=1k

* drive 1 sources, drive -1 sinks, inputs as in the iout testbench
Vinp inp_source 0 {0.3 + drive * 25m}
Vinn inn_source 0 {0.3 - drive * 25m}
Xrinp inp_source inp 0 bench_res r=1k
Xrinn inn_source inn 0 bench_res r=1k
Xdut vdd 0 inp inn out ibias en bomac
Vhold out 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alterparam bench_temp = $temp
alterparam drive = 1
reset
save vhold#branch
dc vhold 0 $&vdd_sweep 10m
let source = vhold#branch
wrdata iout_sweep_source.txt source
alterparam drive = -1
reset
save vhold#branch
dc vhold 0 $&vdd_sweep 10m
let sink = -vhold#branch
wrdata iout_sweep_sink.txt sink
.endc
.end
