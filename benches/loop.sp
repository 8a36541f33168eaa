BOMAC loop: unity-gain loop gain by double injection at out, and a small-step transient
.include $ROOT/spice/bomac.spice
.include $ROOT/benches/parts.spice
.param cload=20p

* state 0: out at 0.4 V, no resistor
* state 1: out at 0.15 V, 20 kOhm to VDD/2 (MN_out sinks 22 uA)
* state 2: out at VDD - 0.65 V, 20 kOhm to VDD/2
.param state=0
.param vin={state == 0 ? 0.4 : (state == 1 ? 0.15 : vdd - 0.65)}
.param vstep=10m

Vdd vdd 0 {vdd}
Vbias_supply bias_supply 0 {vdd}
Iref bias_supply ibias 100n
Ven en_source 0 {vdd}
Xren en_source en 0 bench_res r=1k

* follower, loop broken at out -> inn for the injection
Vin in_source 0 dc {vin} pwl(0 {vin} 1u {vin} 1.01u {vin + vstep})
Xrin in_source inp 0 bench_res r=1k
Xdut vdd 0 inp inn out ibias en bomac
Xload out 0 bench_cap c={cload}
Vz inn out dc 0 ac 0
Iz 0 out dc 0 ac 0
.if (state > 0)
Xrload out mid 0 bench_res r=20k
Vmid mid 0 {vdd / 2}
.endif

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(inn) vz#branch
foreach state 0 1 2
  alterparam state = $state
  alterparam bench_temp = $temp
  reset

* voltage injection
  alter vz acmag=1
  alter iz acmag=0
  ac dec 40 0.01 1g
  let tv = -v(out) / v(inn)
  wrdata loop_v$state tv

* current injection
  alter vz acmag=0
  alter iz acmag=1
  ac dec 40 0.01 1g
  let ib = -vz#branch
  let ti = (1 - ib) / ib
  wrdata loop_i$state ti

* step, fine enough to resolve the MHz resonance of the cascode loop
  tran 5n 16u 0 5n
  wrdata step$state v(out)
end
.endc
.end
