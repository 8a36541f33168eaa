BOMAC en_level: supply current with en held at levels from 0 V to VDD and back, follower at 0.4 V with 20 pF
.include $ROOT/spice/bomac.spice
.include $ROOT/benches/parts.spice
.include $ROOT/benches/start.spice

Vdd vdd 0 {vdd}
Vbias_supply bias_supply 0 {vdd}
Iref bias_supply ibias 100n

* en staircase
* Thirteen levels of VDD/12 up and back down, 30 us each with a 1 us edge, so every
* level outlasts a wake-up. Then a 100 us ramp up, a hold, and a 100 us ramp down.
Ven en_source 0 pwl(0 0
+ 30u 0 31u {vdd * 1 / 12}
+ 60u {vdd * 1 / 12} 61u {vdd * 2 / 12}
+ 90u {vdd * 2 / 12} 91u {vdd * 3 / 12}
+ 120u {vdd * 3 / 12} 121u {vdd * 4 / 12}
+ 150u {vdd * 4 / 12} 151u {vdd * 5 / 12}
+ 180u {vdd * 5 / 12} 181u {vdd * 6 / 12}
+ 210u {vdd * 6 / 12} 211u {vdd * 7 / 12}
+ 240u {vdd * 7 / 12} 241u {vdd * 8 / 12}
+ 270u {vdd * 8 / 12} 271u {vdd * 9 / 12}
+ 300u {vdd * 9 / 12} 301u {vdd * 10 / 12}
+ 330u {vdd * 10 / 12} 331u {vdd * 11 / 12}
+ 360u {vdd * 11 / 12} 361u {vdd}
+ 390u {vdd} 391u {vdd * 11 / 12}
+ 420u {vdd * 11 / 12} 421u {vdd * 10 / 12}
+ 450u {vdd * 10 / 12} 451u {vdd * 9 / 12}
+ 480u {vdd * 9 / 12} 481u {vdd * 8 / 12}
+ 510u {vdd * 8 / 12} 511u {vdd * 7 / 12}
+ 540u {vdd * 7 / 12} 541u {vdd * 6 / 12}
+ 570u {vdd * 6 / 12} 571u {vdd * 5 / 12}
+ 600u {vdd * 5 / 12} 601u {vdd * 4 / 12}
+ 630u {vdd * 4 / 12} 631u {vdd * 3 / 12}
+ 660u {vdd * 3 / 12} 661u {vdd * 2 / 12}
+ 690u {vdd * 2 / 12} 691u {vdd * 1 / 12}
+ 720u {vdd * 1 / 12} 721u 0
+ 750u 0 850u {vdd} 880u {vdd} 980u 0 1000u 0)
Xren en_source en 0 bench_res r=1k

Vin in_source 0 0.4
Xrin in_source inp 0 bench_res r=1k
Xdut vdd 0 inp out out ibias en bomac
Xload out 0 bench_cap c=20p
.ic v(out)=0.4

.control
set num_threads=1
alterparam bench_temp = $temp
reset
save vdd#branch v(en) v(xdut.en_i)
tran 100n 1000u 0 100n
set wr_singlescale
set wr_vecnames
wrdata en_level.txt vdd#branch v(en) v(xdut.en_i)
.endc
.end
