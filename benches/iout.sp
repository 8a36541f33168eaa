BOMAC iout: open-loop output current with 50 mV overdrive, out held 150 mV from each rail
.include $ROOT/spice/bomac.spice
.include $ROOT/benches/parts.spice
.param drive=1
.csparam hold_high={vdd - 0.15}

Vdd vdd 0 {vdd}
Vbias_supply bias_supply 0 {vdd}
Iref bias_supply ibias 100n
Ven en_source 0 {vdd}
Xren en_source en 0 bench_res r=1k

* drive 1 sources with out at VDD - 0.15 V, drive -1 sinks with out at 0.15 V
Vinp inp_source 0 {0.3 + drive * 25m}
Vinn inn_source 0 {0.3 - drive * 25m}
Xrinp inp_source inp 0 bench_res r=1k
Xrinn inn_source inn 0 bench_res r=1k
Xdut vdd 0 inp inn out ibias en bomac
Vhold out 0 {drive > 0 ? vdd - 0.15 : 0.15}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alterparam bench_temp = $temp
alterparam drive = 1
reset
dc vhold $&hold_high $&hold_high 0.1
let source = vhold#branch
wrdata iout_source.txt source
alterparam drive = -1
reset
dc vhold 0.15 0.15 0.1
let sink = -vhold#branch
wrdata iout_sink.txt sink
.endc
.end
