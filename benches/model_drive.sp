BOMAC model_drive: output current near the rails, open loop with 50 mV overdrive
.include $ROOT/spice/bomac.spice
.include $ROOT/benches/parts.spice
.param drive=1
.csparam hold_source_near={vdd - 0.15}
.csparam hold_source_far={vdd - 0.3}

Vdd vdd 0 {vdd}
Vbias_supply bias_supply 0 {vdd}
Iref bias_supply ibias 100n
Ven en_source 0 {vdd}
Xren en_source en 0 bench_res r=1k

* out held at two distances from the rail it drives to
Vinp inp_source 0 {0.3 + drive * 25m}
Vinn inn_source 0 {0.3 - drive * 25m}
Xrinp inp_source inp 0 bench_res r=1k
Xrinn inn_source inn 0 bench_res r=1k
Xdut vdd 0 inp inn out ibias en bomac
Vhold out 0 0.6

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alterparam bench_temp = $temp
reset
dc vhold $&hold_source_near $&hold_source_near 0.1
let source_near = vhold#branch
wrdata stage_source_near.txt source_near
dc vhold $&hold_source_far $&hold_source_far 0.1
let source_far = vhold#branch
wrdata stage_source_far.txt source_far
alterparam drive = -1
reset
dc vhold 0.15 0.15 0.1
let sink_near = -vhold#branch
wrdata stage_sink_near.txt sink_near
dc vhold 0.3 0.3 0.1
let sink_far = -vhold#branch
wrdata stage_sink_far.txt sink_far
.endc
.end
