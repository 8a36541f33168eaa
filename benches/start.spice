* BOMAC bench start: nodesets of every node of the bomac instance, from a settled transient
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
* from power-down (settle = 1 holds en low for the first microsecond), lets it settle for 30 us,
* about four times its wake-up, copies the node voltages at the end into the parameters below
* (alterparam), and resets with settle = 0. The operating point then starts from those nodesets and,
* once they are released, converges by itself as a DC solution, with the solver options as they are.
* A start from rest (tran ... uic) stopped on too small a time step at ibias in 2 of 20 loop samples.
* In the loop deck the settling transient includes the 10 mV input step at 1 us, so out's nodeset
* sits 10 mV above the operating point; every sample still converged (build/dev/loop_ns20).
*
* Every node, because subsets did not do: in trials with a start from rest on the operating point of
* the iq deck at ss_1p08V_0C, nominal and 50 samples (build/op, 2026-12-26), nodesets on the bias and
* ready nodes alone left 14 of 51 on a transient operating point, and all but the enable buffer's
* three inner nodes 1 of 51; all 32 left none. The copying lines sit in each deck's control section,
* because the names are the schematic's and signoff turns them into the extracted core's there.
.param settle=0
.param ns_en_i=0 ns_enb_i=0 ns_vbn=0 ns_vbnc=0 ns_vbp=0 ns_vbpc=0
+ ns_gp=0 ns_gn=0 ns_fp2=0 ns_fn2=0 ns_ready=0 ns_ready_b=0
+ ns_y=0 ns_s=0 ns_x=0 ns_vbn_in=0 ns_ref_d=0 ns_ref_m=0
+ ns_bpc_d=0 ns_d1=0 ns_fn1=0 ns_fp1=0 ns_tail=0 ns_bias_low=0
+ ns_det_d=0 ns_vabp=0 ns_vabn=0 ns_nab=0 ns_pstack=0 ns_pstack_d=0
+ ns_nstack=0 ns_out=0
.nodeset v(xdut.en_i)={ns_en_i} v(xdut.enb_i)={ns_enb_i} v(xdut.vbn)={ns_vbn} v(xdut.vbnc)={ns_vbnc}
+ v(xdut.vbp)={ns_vbp} v(xdut.vbpc)={ns_vbpc} v(xdut.gp)={ns_gp} v(xdut.gn)={ns_gn}
+ v(xdut.fp2)={ns_fp2} v(xdut.fn2)={ns_fn2} v(xdut.ready)={ns_ready} v(xdut.ready_b)={ns_ready_b}
+ v(xdut.xenable.y)={ns_y} v(xdut.xenable.s)={ns_s} v(xdut.xenable.x)={ns_x} v(xdut.xbias.vbn_in)={ns_vbn_in}
+ v(xdut.xbias.ref_d)={ns_ref_d} v(xdut.xbias.ref_m)={ns_ref_m} v(xdut.xbias.bpc_d)={ns_bpc_d} v(xdut.xstage1.d1)={ns_d1}
+ v(xdut.xstage1.fn1)={ns_fn1} v(xdut.xstage1.fp1)={ns_fp1} v(xdut.xstage1.tail)={ns_tail} v(xdut.xready.bias_low)={ns_bias_low}
+ v(xdut.xready.det_d)={ns_det_d} v(xdut.xclassab.vabp)={ns_vabp} v(xdut.xclassab.vabn)={ns_vabn} v(xdut.xclassab.nab)={ns_nab}
+ v(xdut.xclassab.pstack)={ns_pstack} v(xdut.xclassab.pstack_d)={ns_pstack_d} v(xdut.xclassab.nstack)={ns_nstack} v(out)={ns_out}
