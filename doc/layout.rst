BOMAC core layout
=================

The core is drawn by ``layout/bomac.py`` into ``build/gds/bomac.gds`` (``make
gds``). Every transistor is a PCell of the kit, with one instance for each
finger of the matched arrays, and the script places and wires them for this
core alone. The drawn
macro is 208.3 um by 131.3 um. The area that counts is ``bomac.area_um2`` from
the LVS check, 27,345 um² in the run listed under Results.

Floorplan
---------

The transistors sit in horizontal rows on the left, and the two Miller
capacitors are stacked on the right. vss runs along the bottom edge and vdd
along the top edge, each a 3 um Metal2 rail across the whole macro::

     vdd ─────────────────────────────────────────────────────────────
    │                        top mirror, row 2        │              │
    │                        top mirror, row 1        │    Cc_p      │
    │ PMOS bias array            input pair           │   (ring)     │
    │                PMOS row: enable, bias, fold, class-AB, output  │
    │                NMOS row: enable, bias, fold, class-AB, output ──┼── out
    │ NMOS array, row 4                               │    Cc_n      │
    │ NMOS array, rows 3, 2 and 1                     │   (ring)     │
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
   * - NMOS array (four rows)
     - MN_sink1 and MN_sink2 (16 fingers each), MN_ref, MN_ref_mir, MN_bpc and MN_pstack (2), all 1 um by 10 um fingers, a dummy at each end of every row
     - substrate, a ptap strip under each row
   * - NMOS row
     - MN_inv1, MN_inv2; MN_ibias_clamp, MN_refc, MN_vbn_clamp, MN_ref_cas, MN_bpc_sw, MN_bnc_foot, MN_bnc, MN_vbnc_clamp; MN_cas1, MN_cas2; MN_pstack_sw, MN_vabn_clamp, MN_ab_sw, MN_ab with MN_d2; MN_gn_clamp, MN_out with MN_d1
     - substrate, a ptap strip under the row
   * - PMOS row
     - MP_inv1, MP_inv2; MP_vbp_clamp, MP_ref_sw, MP_vbpc_clamp, MP_bpc; MP_d1_clamp, MP_cas1, MP_cas2; MP_vabp_clamp, MP_ab with MP_d2; MP_gp_clamp, MP_out with MP_d1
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
horizontal Metal2 track in their channel, one track for each net. A net's
tracks in different channels are joined by a vertical Metal3 riser, which is
placed near the middle of the net's pins. vss and vdd have 1 um risers at both
ends of the transistor area, from their rail to the last track that needs them.
fp2 and fn2 leave their risers on Metal4 towards the capacitors, and out on
Metal5.

Tracks are ordered so that the fold nodes do not run side by side for the
length of a row. In the NMOS array the vss track lies between fn1 and fn2, and
in the mirror rows the vdd track lies between fp1 and fp2. In ``signoff extract
signoff/bomac_core.toml`` runs before and after that order (2026-12-25), the
coupling from fn2 to fn1 fell from 52 fF to 8 fF, and from fp2 to fp1 from
10 fF to 3 fF.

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
    fingers that make vbn and mirror it. Each of the four rows holds four
    fingers of MN_sink1 and four of MN_sink2 as ``1 2 2 1`` on both sides of its
    reference fingers (``2 1 1 2`` in the second and fourth rows): MN_ref in the
    first row, MN_ref_mir in the second, the two fingers of MN_pstack in the
    third and MN_bpc in the fourth. Every finger is 1 um by 10 um, so the ratio
    of 16 is a count of identical units.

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

Sensitive nets
--------------

gp and gn are the high-impedance gates of the output pair, and fp2 and fn2 are
where the compensation returns. The gate nodes are the ones that cost margin:
on the schematic, 60 fF on each lowers the gain margin at tt with 5 pF from 18.3
to 12.2 dB, while 110 fF on fn2 changes nothing. Each of gp and gn therefore has
a budget of 30 fF of wiring and coupling. Their tracks stay in the channels of
the NMOS and PMOS rows at the output end. Within a channel a gp or gn track
keeps 1 um from a track of out, en, en_i or enb_i, and a gp or gn riser keeps
1 um from their risers. No shield wire is run beside
them, because a shield adds its own capacitance to the node.

The capacitance of each net in Magic's extraction (the sum of every
capacitor on the net in the run's ``netlists/bomac.spice``, see Results) against
the wire load that the schematic assumed:

=====  ==============  =============  ==============================================
Net    Extracted (fF)  Assumed (fF)   Largest parts
=====  ==============  =============  ==============================================
gp     23.9            15             vss 5.9, nab 4.7, gn 3.1, vdd 2.9
gn     17.9            15             vss 6.1, gp 3.1, vabp 1.9, vabn 1.6
fp2    41.3            10             vdd 16.0, vss 12.7, d1 4.7, out 3.8
fn2    122.9           10             vss 81.9, fn1 7.5, vbn 5.8, pstack_d 4.7
out    83.3            40             vss 69.6, fn2 3.8, fp2 3.8, vdd 3.7
=====  ==============  =============  ==============================================

gp and gn are within their budget. fn2 is long because the sinks of MN_sink2
are spread over the four rows of the NMOS array, and out because its Metal5 bar
runs from the output devices to the capacitors.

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

From ``signoff run signoff/bomac_core.toml -j 2 --out build/helper-l/core`` on
2026-12-25, except the two rules rows, which are from ``python3
layout/rules.py build/gds/bomac.gds`` on the same GDS:

=============================  ===================================================
Check                          Result
=============================  ===================================================
DRC (kit's KLayout deck)       no errors
LVS (Magic and netgen)         match
bomac.area_um2                 27,345
ugb, 20 pF, extracted core     288.2 kHz tt, 282.2 kHz ss_1p08V_0C,
                               227.2 kHz ss_1p08V_70C, 279.2 kHz ff_1p32V_70C
lu_b_max_um                    7.79 (at most 20)
wide_space_margin_um           0.06 (at least 0), Metal2 tracks 0.30 um apart
                               beside a 0.6 um track, against 0.24 um (Mn.e)
=============================  ===================================================

The rules rows are not judged by the sign-off run: signoff refuses a command
bench that never reads ``$SIGNOFF_NETLIST``, and ``layout/rules.py`` reads the
GDS only, so the run lists both rows as not measured.
