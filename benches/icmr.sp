BOMAC icmr: follower error across the input range with the output held at VDD/2
.include $ROOT/spice/bomac.spice
.include $ROOT/benches/parts.spice
.csparam vcm_top={vdd - 0.65}
.param end=0
.param vcm={end == 0 ? 0 : vdd - 0.65}

Vdd vdd 0 {vdd}
Vbias_supply bias_supply 0 {vdd}
Iref bias_supply ibias 100n
Ven en_source 0 {vdd}
Xren en_source en 0 bench_res r=1k

Vcm cm 0 dc {vcm}
Xrin cm inp 0 bench_res r=1k
Xdut vdd 0 inp inn out ibias en bomac
Xload out 0 bench_cap c=20p

* bench level shift: inn = out - VDD/2 + vcm, so out rests at VDD/2
Vz shifted out dc 0 ac 0
Iz 0 out dc 0 ac 0
Vhalf shifted half dc {vdd / 2}
Els inn half cm 0 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(shifted) vz#branch
alterparam bench_temp = $temp
reset
dc vcm 0 $&vcm_top 10m
wrdata icmr_dc.txt v(out)

* loop gain at each end of the range
foreach end 0 1
  alterparam end = $end
  reset
  alter vz acmag=1
  alter iz acmag=0
  ac dec 40 0.01 1g
  let tv = -v(out) / v(shifted)
  wrdata icmr_v$end tv
  alter vz acmag=0
  alter iz acmag=1
  ac dec 40 0.01 1g
  let ib = -vz#branch
  let ti = (1 - ib) / ib
  wrdata icmr_i$end ti
end
.endc
.end
