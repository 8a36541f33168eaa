* BOMAC bench start in power-down: nodesets at the levels that the enable's switches set
*
* A deck that starts with en low includes this. Its operating point then starts from the rails
* for the nodes that the enable, the clamps and the timer switch, and from 0 for the nodes that
* only leakage defines, and converges by itself once the nodesets are released. From the
* solver's default start, the power-down operating point at ss_1p08V_0C fell back to a
* transient operating point in the wake, pd and en_level decks once the switched NMOS
* reference, the bias-ready detector's latch and its timer were added (build/dev/g_ext,
* build/dev/h_ext); with these nodesets the wake deck's converged (doc/failures.rst). The names
* are the schematic's; signoff turns them into the extracted core's.
.nodeset v(xdut.en_i)=0 v(xdut.enb_i)={vdd} v(xdut.vbn)=0 v(xdut.vbnc)=0
+ v(xdut.vbp)={vdd} v(xdut.vbpc)={vdd} v(xdut.gp)={vdd} v(xdut.gn)=0
+ v(xdut.fp2)={vdd} v(xdut.fn2)=0 v(xdut.ready)=0 v(xdut.ready_b)={vdd}
+ v(xdut.xenable.y)={vdd} v(xdut.xenable.s)={vdd} v(xdut.xenable.x)={vdd} v(xdut.xbias.vbn_in)=0
+ v(xdut.xbias.ref_d)=0 v(xdut.xbias.ref_m)=0 v(xdut.xbias.bpc_d)=0 v(xdut.xstage1.d1)={vdd}
+ v(xdut.xstage1.fn1)=0 v(xdut.xstage1.fp1)={vdd} v(xdut.xstage1.tail)=0 v(xdut.xready.bias_low)={vdd}
+ v(xdut.xready.det_d)=0 v(xdut.xclassab.vabp)={vdd} v(xdut.xclassab.vabn)=0 v(xdut.xclassab.nab)=0
+ v(xdut.xclassab.pstack)={vdd} v(xdut.xclassab.pstack_d)=0 v(xdut.xclassab.nstack)=0 v(out)=0
+ v(xdut.xbias.upx_g)={vdd} v(xdut.xbias.refx_d)=0 v(xdut.xready.det_g)={vdd}
+ v(xdut.boost_b)=0 v(xdut.xclassab.abd)=0
+ v(xdut.boost_bb)={vdd} v(xdut.xready.det_ng)=0
+ v(xdut.xready.dly)=0 v(xdut.xready.dly1)={vdd} v(xdut.xready.settled)=0 v(xdut.boost)={vdd}
