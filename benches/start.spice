* BOMAC bench start: nodesets of every node of the bomac instance, at the power-down levels or
* from a settled transient
*
* Every deck whose operating point starts with en low (wake, pd, en_level, model_tran) includes
* this and keeps the parameters' defaults below: the rails for the nodes that the enable, the
* clamps and the timer switch in power-down, and 0 for the nodes that only leakage defines. From
* the solver's default start, the power-down operating point at ss_1p08V_0C fell back to a
* transient operating point in the wake, pd and en_level decks once the switched NMOS reference,
* the bias-ready detector's latch and its timer were added (build/dev/g_ext, build/dev/h_ext);
* with these nodesets the wake deck's converged (doc/failures.rst), and so do all four since
* (build/dev/full3). The decks that need the enabled operating point (iq, loop) overwrite them
* with a settled transient's voltages, as follows.
*
* At ss_1p08V_0C under mismatch the solver loses the enabled operating point from its default start:
* dynamic and true gmin stepping and source stepping each stall at one point that they cannot pass,
* and ngspice falls back to a transient operating point, which the posts reject (12 of 51 operating
* points of the iq deck's circuit, build/op/b50; 6 of 20 loop runs at 30 pF, build/dev/loop_cold20). The stepping passes through states in which the bias is not up and the
* bias-ready comparator, and the clamps that it drives, sit between their levels; source stepping
* stalled at 20 to 26% of the supplies. The transient of the same sample reaches the state that the
* operating point converges to from a close start, so the circuit is not bistable there.
*
* So a deck that needs the enabled operating point first wakes the same circuit, sample and corner
* from rest with en low (settle = 1 holds en low for the first microsecond), lets it settle for 30 us,
* about four times its wake-up, copies the node voltages at the end into the parameters below
* (alterparam), and resets with settle = 0. The operating point then starts from those nodesets and,
* once they are released, converges by itself as a DC solution, with the solver options as they are.
* The settling transient starts from rest (tran ... uic), with en low for its first microsecond.
* From the power-down operating point instead, the solver lost its way once the switched NMOS
* reference, the detector's latch and the timer were added: in 16 of 50 samples at ss_1p08V_0C
* from nodesets of 0 (build/dev/p2k), and at ss_1p08V_0C without mismatch in the loop deck even
* from nodesets at the power-down levels (build/dev/c_loop). Before them, a start from rest with
* 100 ns steps stopped on too small a time step at ibias in 2 of 20 loop samples.
* The settling transient steps at most 20 ns: from the power-down operating point with 100 ns
* steps it stopped on too small a time step at ibias, as the bias-ready comparator's output left
* its rail, in 4 to 7 of 50 samples at tt with the switched NMOS reference, and with 200 ns steps
* in 4 of 50 before it (build/dev/p2_iq_tt, build/dev/base_iq_200n); 10 and 20 ns steps left none
* (build/dev/p2_iq_10n, p2_iq_20n), and from rest with 20 ns steps none of 100 samples at tt and
* ss_1p08V_0C failed on the extracted core (build/dev/i20).
* In the loop deck the settling transient includes the 10 mV input step at 1 us, so out's nodeset
* sits 10 mV above the operating point; every sample still converged (build/dev/loop_ns20).
*
* Every node, because subsets did not do: in trials with a start from rest on the operating point of
* the iq deck at ss_1p08V_0C, nominal and 50 samples (build/op, 2026-12-26), nodesets on the bias and
* ready nodes alone left 14 of 51 on a transient operating point, and all but the enable buffer's
* three inner nodes 1 of 51; all 32 left none. The nodes added since (the switched reference's,
* the detector's and the floating pair's switches) are copied with the rest. The copying lines sit in each deck's control section,
* because the names are the schematic's and signoff turns them into the extracted core's there.
.param settle=0
.param ns_en_i=0 ns_enb_i={vdd} ns_vbn=0 ns_vbnc=0 ns_vbp={vdd} ns_vbpc={vdd}
+ ns_gp={vdd} ns_gn=0 ns_fp2={vdd} ns_fn2=0 ns_ready=0 ns_ready_b={vdd}
+ ns_y={vdd} ns_s={vdd} ns_x={vdd} ns_vbn_in=0 ns_ref_d=0 ns_ref_m=0
+ ns_bpc_d=0 ns_d1={vdd} ns_fn1=0 ns_fp1={vdd} ns_tail=0 ns_bias_low={vdd}
+ ns_det_d=0 ns_vabp={vdd} ns_vabn=0 ns_nab=0 ns_pstack={vdd} ns_pstack_d=0
+ ns_nstack=0 ns_out=0 ns_upx_g={vdd} ns_refx_d=0 ns_det_g={vdd} ns_boost_b=0 ns_abd=0
+ ns_boost_bb={vdd} ns_det_ng=0
+ ns_dly=0 ns_dly1={vdd} ns_settled=0 ns_boost={vdd}
.nodeset v(xdut.en_i)={ns_en_i} v(xdut.enb_i)={ns_enb_i} v(xdut.vbn)={ns_vbn} v(xdut.vbnc)={ns_vbnc}
+ v(xdut.vbp)={ns_vbp} v(xdut.vbpc)={ns_vbpc} v(xdut.gp)={ns_gp} v(xdut.gn)={ns_gn}
+ v(xdut.fp2)={ns_fp2} v(xdut.fn2)={ns_fn2} v(xdut.ready)={ns_ready} v(xdut.ready_b)={ns_ready_b}
+ v(xdut.xenable.y)={ns_y} v(xdut.xenable.s)={ns_s} v(xdut.xenable.x)={ns_x} v(xdut.xbias.vbn_in)={ns_vbn_in}
+ v(xdut.xbias.ref_d)={ns_ref_d} v(xdut.xbias.ref_m)={ns_ref_m} v(xdut.xbias.bpc_d)={ns_bpc_d} v(xdut.xstage1.d1)={ns_d1}
+ v(xdut.xstage1.fn1)={ns_fn1} v(xdut.xstage1.fp1)={ns_fp1} v(xdut.xstage1.tail)={ns_tail} v(xdut.xready.bias_low)={ns_bias_low}
+ v(xdut.xready.det_d)={ns_det_d} v(xdut.xclassab.vabp)={ns_vabp} v(xdut.xclassab.vabn)={ns_vabn} v(xdut.xclassab.nab)={ns_nab}
+ v(xdut.xclassab.pstack)={ns_pstack} v(xdut.xclassab.pstack_d)={ns_pstack_d} v(xdut.xclassab.nstack)={ns_nstack} v(out)={ns_out}
+ v(xdut.xbias.upx_g)={ns_upx_g} v(xdut.xbias.refx_d)={ns_refx_d} v(xdut.xready.det_g)={ns_det_g}
+ v(xdut.boost_b)={ns_boost_b} v(xdut.xclassab.abd)={ns_abd}
+ v(xdut.boost_bb)={ns_boost_bb} v(xdut.xready.det_ng)={ns_det_ng}
+ v(xdut.xready.dly)={ns_dly} v(xdut.xready.dly1)={ns_dly1} v(xdut.xready.settled)={ns_settled} v(xdut.boost)={ns_boost}
