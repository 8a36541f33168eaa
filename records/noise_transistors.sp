BOMAC records: follower noise from 0.1 Hz to 200 kHz, for the noise record's fit
.include $ROOT/spice/bomac.spice
.include $ROOT/benches/parts.spice

Vdd vdd 0 {vdd}
Vbias_supply bias_supply 0 {vdd}
Iref bias_supply ibias 100n
Ven en_source 0 {vdd}
Xren en_source en 0 bench_res r=1k

Vin in_source 0 dc 0.4 ac 1
Xrin in_source inp 0 bench_res r=1k
Xdut vdd 0 inp out out ibias en bomac
Xload out 0 bench_cap c=20p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alterparam bench_temp = $temp
reset
noise v(out) vin dec 20 0.1 200k
setplot noise1
wrdata noise_wide.txt inoise_spectrum onoise_spectrum
.endc
.end
