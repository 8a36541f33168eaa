BOMAC records: the model follower driven by the transistors' input noise, 20 pF
.include $ROOT/spice/bomac.spice
.include $ROOT/benches/parts.spice

* noise_step, noise_save and noise_stop, written by the runner beside the noise samples
.include record.spice

* Trapezoidal integration holds the follower's response at 100 kHz within 1 % at a 1 us
* step, where gear loses about 6 %.
.option method=trap

Vdd vdd 0 {vdd}
Vbias_supply bias_supply 0 {vdd}
Iref bias_supply ibias 100n
Ven en_source 0 {vdd}
Xren en_source en 0 bench_res r=1k

* seeded noise from the run folder, samples joined by straight lines
Vin in_dc 0 dc 0.4
Anoise %vd([in_source in_dc]) input_noise
.model input_noise filesource (file="noise_input.txt" amploffset=[0] amplscale=[1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
Xrin in_source inp 0 bench_res r=1k
Xdut vdd 0 inp out out ibias en bomac
Xload out 0 bench_cap c=20p

.control
set num_threads=1
set filetype=binary
alterparam bench_temp = $temp
reset
save v(out)
tran $&noise_step $&noise_stop $&noise_save $&noise_step
write noise.raw v(out)
.endc
.end
