BOMAC core layout
=================

The core is drawn by ``layout/bomac.py`` into ``build/gds/bomac.gds`` (``make
gds``). Every transistor is a PCell of the kit, with one instance for each
finger of the matched arrays, and the script places and wires them for this
core alone. The drawn macro is 198.6 um by 163.1 um. The area that counts is
``bomac.area_um2`` from the LVS check, 32,387 um² in the run listed under
Results.

Floorplan
---------

The transistors sit in horizontal rows on the left, and the two Miller
capacitors are stacked on the right, with the two soft-start capacitors above
them. vss runs along the bottom edge and vdd along the top edge, each a 3 um
Metal2 rail across the whole macro::

     vdd ─────────────────────────────────────────────────────────────
    │                        top mirror, row 2        │ Cab_p  Cab_n │
    │                        top mirror, row 1        │              │
    │ PMOS bias array            input pair           │    Cc_p      │
    │   PMOS row: enable, ready, bias, fold, class-AB, output  (ring) │
    │ long NMOS: enable, vbnc diode, reference diode, ready sinks    │
    │   NMOS row: enable, ready, bias, fold, class-AB, output ───────┼── out
    │                                                 │    Cc_n      │
    │ NMOS array, one row of upright fingers          │   (ring)     │
     vss ─────────────────────────────────────────────────────────────

The NMOS array, the PMOS bias array and the input pair start at the left edge.
The mixed NMOS and PMOS rows and the mirror rows end at the right edge of the
transistor area, so the output devices, the cascodes that drive gp and gn, and
the top mirror's fp2 drains are next to the capacitors.

=====  ========  ==========  ===================================================
Port   Layer     Edge        Note
=====  ========  ==========  ===================================================
vdd    Metal2    top         rail 3 um wide
vss    Metal2    bottom      rail 3 um wide
inp    Metal2    left        gate track of the input pair's row
inn    Metal2    left        gate track of the input pair's row
ibias  Metal2    left        100 nA into MN_refc and MN_ref
en     Metal2    left        static level, high for active
out    Metal3    right       between the two capacitors
=====  ========  ==========  ===================================================

The macro is a routing blockage on every metal up to TopMetal2. The capacitors'
top plates (fp2 and fn2) are exposed on TopMetal1, and a chip wire crossing one
would couple about 12 fF into a cascode source.

.. list-table::
   :header-rows: 1
   :widths: 18 62 20

   * - Row
     - Devices, left to right
     - Well
   * - NMOS array (one row)
     - MN_sink1 and MN_sink2 (16 fingers each), MN_ref with the three fingers of MN_refx, MN_bpc and MN_pstack (2), all 1 um by 10 um fingers standing upright, in four groups with a dummy at each end of every group
     - substrate, a ptap strip under the row
   * - NMOS row
     - MN_in, MN_inv1, MN_inv2; MN_det_sw, MN_det_hold, MN_det_pass, MN_det_gate_off, MN_ready, MN_ready_b, the timer's MN_dly_rst, MN_dinv1, MN_dinv2, MN_boost and its gate capacitor MN_cdly (two 2 um by 8 um fingers); MN_ibias_clamp, MN_refc, MN_vbn_clamp, MN_refx_sw, MN_boost_b, MN_boost_bb, MN_ref_cas, MN_bpc_sw, MN_vbnc_clamp; MN_cas1, MN_cas2; MN_pstack_sw, MN_vabn_clamp, MN_abd_pd, MN_abd_sw, MN_ab_sw, MN_ab with MN_d2; MN_fn2_hold, MN_gn_clamp, MN_out with MN_d1
     - substrate, a ptap strip under the row
   * - long NMOS row
     - MN_bot and MN_fb of the Schmitt trigger (0.15 um wide, 24 and 16 um long); MN_bnc, the vbnc diode (0.15 um by 21 um); MN_ref_mir and MN_ref_in; the four fingers of MN_det, all 1 um by 10 um fingers standing upright like the array's, their sources on det_d down into the gate channel
     - substrate, a ptap strip under the row
   * - PMOS row
     - MP_top, MP_in, MP_fb, MP_inv1, MP_inv2; MP_det_rst, MP_ready, MP_ready_b, MP_det_pass, MP_det_gate_off, the timer's MP_dly, MP_dinv1, MP_dinv2, MP_boost, and MP_boost_b, MP_boost_bb, MP_upx_off, MP_upx_pass; MP_up and MP_upx (3) interleaved with MP_det (3), 0.5 um by 2 um fingers; MP_vbp_clamp, MP_ref_sw, MP_vbpc_clamp, MP_bpc; MP_d1_clamp, MP_cas1, MP_cas2; MP_vabp_clamp, MP_ab with MP_d2, MP_abd_sw; MP_fp2_hold, MP_gp_clamp, MP_out with MP_d1
     - n-well, an ntap between groups
   * - bias and pair
     - MP_tail (12), MP_nstack (2), MP_ref and MP_bnc, all 0.5 um by 2 um fingers; then MP_in1 and MP_in2, 8 fingers each of 5 um by 0.8 um
     - n-well, ntaps in the row
   * - top mirror (two rows)
     - MP_mir1 and MP_mir2, 6 fingers each of 7 um by 6 um
     - n-well, ntaps in the row

The output column of the floorplan is the right-hand end of the NMOS and PMOS
rows. It holds everything that touches gp and gn: the output pair, the floating
pair and its switch, the two cascodes that drive the gates (MP_cas2 and
MN_cas2) and the gate clamps. The enable inverters sit at the other end of the
same rows, so en itself stays far from the output, and en_i and enb_i reach the
clamps on their own tracks along the two rows.

Wiring
------

Each row has a gate channel below it and a drain channel above it. Every gate
finger is brought out below the diffusion to its own poly contact, and every
source or drain stripe of the PCell continues upward on Metal1. Both end on a
horizontal Metal2 track in their channel, one track for each net. The NMOS
array is the exception. Its fingers are the 1 um by 10 um PCell turned by 90
degrees, so the source stripe is at the bottom, the drain stripe at the top and
the 10 um channel length runs up the row. Each gate is contacted on a poly pad
at the finger's left, and the gate and source both go down to the gate channel,
where vbn and vss run. The drain channel above holds fn1, fn2 and the
reference drains only.

A net's tracks in different channels are joined by a vertical Metal3 riser,
which is placed near the middle of the net's pins. vss and vdd have 1 um
risers at both ends of the transistor area, from their rail to the last track
that needs them. fp2 and fn2 leave their risers on Metal4 towards the
capacitors, and out on Metal5.

Spacing, not shielding, keeps the sensitive nets apart. In every channel and
between risers, the tracks of fn1, fn2, gp, gn, inn and inp keep 1 um from any
other net. fn1 and fn2 keep 2 um from each other, and so do inn and inp, and
gp and gn. inp's
track lies between inn and vbp in the input pair's gate channel, because out
drives inn in the loop. fn1 and fn2 keep 3 um from vbnc in a channel. vbnc's
riser is placed first, and the risers of fn1 and fn2 keep 8 um from it and
cross none of vbnc's tracks. vbnc is the gate of both NMOS cascodes, and
a femtofarad from fn1 into it costs more gain margin than any other coupling
in the core (see Sensitive nets). In the NMOS and PMOS rows, gp and gn take
the drain tracks nearest the row after out, followed in the NMOS row by fn1 and
fn2, and gn and gp take the first gate tracks, so that their Metal1 stubs are
short. In the mirror rows the vdd track still lies between fp1 and fp2.

Matching
--------

Every finger of the matched arrays is its own PCell instance on its own
diffusion, so no row end, boundary between nets or one-finger device shares a
diffusion with a neighbour. Every dummy has its gate, source and drain on its
rail (vss for NMOS, vdd for PMOS), so LVS drops it as shorted.

Input pair
    The 16 fingers of MP_in1 (A) and MP_in2 (B) sit in one row as
    ``D ABBA ABBA BAAB BAAB D``, so the centroids of A and B coincide in x and
    a linear gradient cancels (the sums of squared positions match too, so a
    quadratic one cancels as well). An n-well tie sits at the centre of the
    row, between the two halves.

NMOS array
    The sinks set the fold current from vbn, so they are interleaved with the
    fingers that make vbn and mirror it. The row holds four groups side by
    side, and each group holds four fingers of MN_sink1 and four of MN_sink2 as
    ``1 2 2 1`` on both sides of its reference fingers (``2 1 1 2`` in the
    second and fourth groups): two fingers of MN_ref in each of the first two
    groups, the two fingers of MN_pstack in the third and MN_bpc in the fourth.
    Each group has a dummy at both ends. Every finger is 1 um by 10 um, all in
    the same orientation at a pitch of 2.21 um, so the ratio of 16 is a count
    of identical units and the centroids of MN_sink1 and MN_sink2 coincide in
    every group.

Top mirror
    MP_mir1 and MP_mir2 sit in two rows of six, ``1 2 2 1 1 2`` over
    ``2 1 1 2 2 1``, with a dummy at each end of each row and an n-well tie in
    the middle of each row.

PMOS bias array
    All 16 fingers of 0.5 um by 2 um share one row with a dummy at each end, as
    six fingers of MP_tail, MP_nstack, MP_ref, MP_bnc, MP_nstack and six more
    of MP_tail. MP_ref sits at the centre, and each group of six tail fingers
    has an n-well tie in its middle.

Class-AB stacks
    Each translinear stack device sits at the centre of the output device it
    copies, with the same finger and orientation. MP_d1 sits between the two
    pairs of MP_out fingers and MP_d2 between the two pairs of MP_ab fingers,
    all 2 um by 0.5 um. MN_d2 sits between two groups of four MN_ab fingers, all
    1 um by 1 um, and MN_d1 between the two fingers of MN_out. The quiescent
    current is the output device's copy of the stack current, so a gradient
    between them shows up directly in Iq, and the common centroid cancels its
    linear part.

Capacitors
----------

Cc_p and Cc_n are one cap_cmim device each, 57.7 um by 57.7 um (3,329 um²,
5.0 pF), under the 5,625 um² that one MIM device may have. Cc_n is at the
bottom and Cc_p above it. Each sits inside its own ring of substrate tie (p+
active on Metal1) with 1 um of clear space, so the substrate under the plate is
held at vss and the capacitor's substrate current does not reach the input
pair or the sinks. Cc_n's ring lies under the vss rail and is joined to it by
vias, and a Metal1 strap on the right joins the two rings.

The top plate (TopMetal1) goes on fp2 and fn2, and the bottom plate (Metal5) on
out. The bottom plate carries the larger parasitic capacitance to the substrate,
and out is driven by the output stage and already loaded by 20 pF, so it costs
nothing there. On fp2 or fn2 it would add to the capacitance of the cascode's
source and lower the non-dominant pole that the cascode's gm sets. The netlist
names the top plate first, as LVS expects.

Each top plate reaches out to the left over its ring on TopMetal1 and comes
down to Metal4 by a via stack 2 um outside the ring, well clear of the Metal5
bottom plate (M5.f asks for 0.6 um). The two bottom plates are joined on Metal5
in the gap between the rings. That Metal5 bar carries out to the left to the out
riser and to the right to the out port on Metal3. No other wire crosses a
capacitor.

Cab_p and Cab_n, the soft start of the floating pair (0.5 pF each, cap_cmim
18.2 um by 18.2 um), sit side by side above Cc_p, under the vdd rail. Their
top plates are vabp and vabn and reach the class-AB stacks on Metal4. Their
bottom plates return to vdd, and each rises on a Metal5 bar straight into the
rail, so the capacitors add no wire to any other net.

Sensitive nets
--------------

gp and gn are the high-impedance gates of the output pair, fp2 and fn2 are
where the compensation returns, and fn1 is the fold node on the mirror's side.
The gain margin that suffers is the one in the sink state at 5 pF, where a
resonance near 40 MHz brings the loop gain up towards 0 dB. We found the nets
that feed it by rerunning that loop deck (tt, 5 pF) of an intermediate layout,
from ``signoff sim signoff/bomac.toml loop --corner tt -j 3 --out
build/helper-l2/loop3`` on 2026-12-25, with one extracted capacitor removed at a
time. Its gain margin was 15.0 dB. The coupling from fn1 to vbnc was worth
3.5 dB for 2.9 fF, and the whole of fn1's wiring 5.6 dB for 28 fF. gp and gn
together were worth about 1 dB, inn 0.7 dB and fn2 very little. Some
capacitance helps: removing the coupling from vabn to vbnc or to nab, or from
vabp to gn, lowers the margin. No shield wire is run beside the sensitive
nets, because a shield adds its own capacitance to the node.

The capacitance of each net in Magic's extraction of the present layout (the sum
of every capacitor on the net in build/dev/full4/netlists/bomac.spice, the netlist
that ``signoff run signoff/bomac.toml -j 8 --out build/dev/full4`` extracted on
2026-12-26) against the wire load that the schematic assumed, with the figures of
the layout before the power-transition devices (``make check`` of 2026-12-25)
beside them:

=====  ==============  ========  =============  ==============================================
Net    Extracted (fF)  Before    Assumed (fF)   Largest parts
=====  ==============  ========  =============  ==============================================
gp     16.3            15.2      15             vss 4.5, vdd 3.0, gn 1.7, vabp 1.5
gn     14.3            14.1      15             vss 7.1, gp 1.7, abd 1.5, nab 1.0
fp2    49.7            46.1      10             vdd 18.1, vss 15.3, d1 4.4, out 4.1
fn2    57.2            56.5      10             vss 27.9, fn1 6.4, out 3.8, tail 3.6
fn1    32.5            31.7      none           vss 11.6, fn2 6.4, tail 3.6, d1 3.1
out    85.0            83.9      40             vss 71.0, fp2 4.1, fn2 3.8, nstack 2.6
=====  ==============  ========  =============  ==============================================

gp now carries 1.3 fF more than the schematic assumed; the loop rows, which run on
this extraction, hold (gain margin 19.6 dB worst in that run, 20.2 dB before). fn1
couples 0.52 fF into vbnc and fn2 0.20 fF. inn carries 18.2 fF, of which 2.8 fF
goes to inp. fn2 is longer than fn1 because its riser also reaches Cc_n, and out
because its Metal5 bar runs from the output devices to the capacitors. The risers
of fp1 and fp2 run side by side, which costs nothing measurable: in the loop deck
of ``build/helper-l2/loop6``, removing their 3.0 fF of coupling moved the gain
margin by 0.02 dB.

vbn and vbp carry the switch-over's nets beside them: vbn 12.9 fF to refx_d and
7.6 fF to MN_det's gate, vbp 6.2 fF to MP_det's gate and 3.5 fF to boost_bb, out
of 149 and 51 fF. These move as the NMOS reference switches down. In an earlier
form of the switch-over, taking the wiring between the switched nets and vbp or vbn
out of the extracted netlist moved the bias start-up at ff_1p32V_70C by 0.5 us
(doc/failures.rst); the start-up's excess over its budget is open in signoff/pending.

vbnc is a bias node set by the small current in MN_bnc, so whatever couples
into it moves both cascode gates. In the loop deck of
``build/helper-l2/loop3``, 20 fF from vbnc to vss added 1.0 dB of gain margin
and 100 fF added 2.7 dB. The layout adds no capacitor that the schematic does
not have, so any decoupling of vbnc belongs in the schematic.

Widths
------

out and the output pair's source and drain straps carry up to 0.85 mA (sink
current at ff_1p32V_70C with out 150 mV above vss). Each out stripe of MP_out
and MN_out is strapped on Metal2 0.5 um wide, with a column of vias along the
stripe, straight into an out track 0.8 um wide. The out riser is 0.8 um of
Metal3, and every crossing of out or of a supply has as many vias as fit. The
source stripes of MP_out and MN_out are widened outward to 0.5 um of Metal1,
which carries the 0.42 mA of one MN_out finger at the kit's 1 mA/um. The vdd
and vss tracks are 0.6 um of Metal2, and the rails 3 um.

Wells and ties
--------------

Every PMOS has its bulk on vdd. Each PMOS row is one n-well, tied to vdd by
n-well ties drawn in the row (Activ and contacts, without the ntap1 PCell,
whose buried layer fails NBL.a there), at most about 35 um apart, so that no P+
active in the well is more than 20 um from a tie (LU.a). The substrate is tied
to vss by a ptap strip under each NMOS row and by the two capacitor rings, so
that no N+ active outside an n-well is more than 20 um from a tie (LU.b).
``layout/rules.py`` measures that distance and the spacing beside wide lines on
the drawn GDS.

Results
-------

From ``signoff run signoff/bomac_core.toml -j 3 --out build/dev/core1`` of
2026-12-26, which ends SIGNOFF PASS, except the gain margin, which is from
``signoff run signoff/bomac.toml -j 8 --out build/dev/full4`` of the same day:

=============================  ===================================================
Check                          Result
=============================  ===================================================
DRC (kit's KLayout deck)       no errors
LVS (Magic and netgen)         match
bomac.area_um2                 32,387 (198.6 um by 163.1 um)
ugb, 20 pF, extracted core     290.1 kHz tt, 283.9 kHz ss_1p08V_0C,
                               228.5 kHz ss_1p08V_70C, 284.8 kHz ff_1p32V_70C
gain margin, extracted core    19.6 dB worst (tt, 5 pF)
lu_b_max_um                    15.7 (at most 20)
wide_space_margin_um           0.06 (at least 0), Metal2 tracks 0.30 um apart
                               beside a wide track, against 0.24 um (Mn.e)
=============================  ===================================================

The gain margin of the extracted core at ff_1p32V_0C is in doc/crossings.rst
(``make crossings``). On the earlier drawing of 23,448 um², before the ready
block and the enable's Schmitt trigger were added, the gain margin was 19.7 dB at tt, and with every extracted wiring
capacitor removed from the tt 5 pF deck of ``build/helper-l2/loop7`` it was
20.1 dB, so the wiring then cost about 0.3 dB of it; that comparison was not run
again on this drawing.

The rules testbench runs ``layout/rules.py`` on the GDS with the extracted
netlist beside it. The netlist's subcircuit names the cell that is measured, and
each of its ports must be a pin label of that cell, so the figures belong to the
circuit that the run extracted.
