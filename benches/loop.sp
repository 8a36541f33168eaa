BOMAC loop: unity-gain loop gain by double injection at out, and a small-step transient
.include $ROOT/spice/bomac.spice
.include $ROOT/benches/parts.spice
.include $ROOT/benches/start.spice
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
Ven en_source 0 pwl(0 {vdd * (1 - settle)} 1u {vdd * (1 - settle)} 1.01u {vdd})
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
foreach state 0 1 2
  alterparam state = $state
  alterparam bench_temp = $temp
  reset
  * start: wake from power-down and settle, then take every node's voltage for its nodeset (benches/start.spice)
  alterparam settle = 1
  reset
  save v(xdut.en_i) v(xdut.enb_i) v(xdut.vbn) v(xdut.vbnc) v(xdut.vbp) v(xdut.vbpc) v(xdut.gp) v(xdut.gn) v(xdut.fp2) v(xdut.fn2) v(xdut.ready) v(xdut.ready_b) v(xdut.xenable.y) v(xdut.xenable.s) v(xdut.xenable.x) v(xdut.xbias.vbn_in) v(xdut.xbias.ref_d) v(xdut.xbias.ref_m) v(xdut.xbias.bpc_d) v(xdut.xstage1.d1) v(xdut.xstage1.fn1) v(xdut.xstage1.fp1) v(xdut.xstage1.tail) v(xdut.xready.bias_low) v(xdut.xready.det_d) v(xdut.xclassab.vabp) v(xdut.xclassab.vabn) v(xdut.xclassab.nab) v(xdut.xclassab.pstack) v(xdut.xclassab.pstack_d) v(xdut.xclassab.nstack) v(out) v(xdut.xbias.upx_g) v(xdut.xbias.refx_d) v(xdut.boost_b) v(xdut.boost_bb) v(xdut.xclassab.abd) v(xdut.xready.det_g) v(xdut.xready.det_ng) v(xdut.xready.dly) v(xdut.xready.dly1) v(xdut.xready.settled) v(xdut.boost)
  tran 20n 30u uic
  let k = length(time) - 1
  let ns = v(xdut.en_i)[k]
  alterparam ns_en_i = $&ns
  let ns = v(xdut.enb_i)[k]
  alterparam ns_enb_i = $&ns
  let ns = v(xdut.vbn)[k]
  alterparam ns_vbn = $&ns
  let ns = v(xdut.vbnc)[k]
  alterparam ns_vbnc = $&ns
  let ns = v(xdut.vbp)[k]
  alterparam ns_vbp = $&ns
  let ns = v(xdut.vbpc)[k]
  alterparam ns_vbpc = $&ns
  let ns = v(xdut.gp)[k]
  alterparam ns_gp = $&ns
  let ns = v(xdut.gn)[k]
  alterparam ns_gn = $&ns
  let ns = v(xdut.fp2)[k]
  alterparam ns_fp2 = $&ns
  let ns = v(xdut.fn2)[k]
  alterparam ns_fn2 = $&ns
  let ns = v(xdut.ready)[k]
  alterparam ns_ready = $&ns
  let ns = v(xdut.ready_b)[k]
  alterparam ns_ready_b = $&ns
  let ns = v(xdut.xenable.y)[k]
  alterparam ns_y = $&ns
  let ns = v(xdut.xenable.s)[k]
  alterparam ns_s = $&ns
  let ns = v(xdut.xenable.x)[k]
  alterparam ns_x = $&ns
  let ns = v(xdut.xbias.vbn_in)[k]
  alterparam ns_vbn_in = $&ns
  let ns = v(xdut.xbias.ref_d)[k]
  alterparam ns_ref_d = $&ns
  let ns = v(xdut.xbias.ref_m)[k]
  alterparam ns_ref_m = $&ns
  let ns = v(xdut.xbias.bpc_d)[k]
  alterparam ns_bpc_d = $&ns
  let ns = v(xdut.xstage1.d1)[k]
  alterparam ns_d1 = $&ns
  let ns = v(xdut.xstage1.fn1)[k]
  alterparam ns_fn1 = $&ns
  let ns = v(xdut.xstage1.fp1)[k]
  alterparam ns_fp1 = $&ns
  let ns = v(xdut.xstage1.tail)[k]
  alterparam ns_tail = $&ns
  let ns = v(xdut.xready.bias_low)[k]
  alterparam ns_bias_low = $&ns
  let ns = v(xdut.xready.det_d)[k]
  alterparam ns_det_d = $&ns
  let ns = v(xdut.xclassab.vabp)[k]
  alterparam ns_vabp = $&ns
  let ns = v(xdut.xclassab.vabn)[k]
  alterparam ns_vabn = $&ns
  let ns = v(xdut.xclassab.nab)[k]
  alterparam ns_nab = $&ns
  let ns = v(xdut.xclassab.pstack)[k]
  alterparam ns_pstack = $&ns
  let ns = v(xdut.xclassab.pstack_d)[k]
  alterparam ns_pstack_d = $&ns
  let ns = v(xdut.xclassab.nstack)[k]
  alterparam ns_nstack = $&ns
  let ns = v(out)[k]
  alterparam ns_out = $&ns
  let ns = v(xdut.xbias.upx_g)[k]
  alterparam ns_upx_g = $&ns
  let ns = v(xdut.boost_bb)[k]
  alterparam ns_boost_bb = $&ns
  let ns = v(xdut.boost_b)[k]
  alterparam ns_boost_b = $&ns
  let ns = v(xdut.xclassab.abd)[k]
  alterparam ns_abd = $&ns
  let ns = v(xdut.xbias.refx_d)[k]
  alterparam ns_refx_d = $&ns
  let ns = v(xdut.xready.det_g)[k]
  alterparam ns_det_g = $&ns
  let ns = v(xdut.xready.det_ng)[k]
  alterparam ns_det_ng = $&ns
  let ns = v(xdut.xready.dly)[k]
  alterparam ns_dly = $&ns
  let ns = v(xdut.xready.dly1)[k]
  alterparam ns_dly1 = $&ns
  let ns = v(xdut.xready.settled)[k]
  alterparam ns_settled = $&ns
  let ns = v(xdut.boost)[k]
  alterparam ns_boost = $&ns
  alterparam settle = 0
  reset
  delete all
  save v(out) v(inn) vz#branch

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
