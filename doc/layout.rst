BOMAC core layout
=================

The core is drawn by ``layout/bomac.py`` into ``build/gds/bomac.gds``. The
transistors come from the kit's PCells, one instance for each matched unit, and
the script places and wires them for this core alone. This page is the
floorplan that the drawing follows. Sizes given here are planning figures; the
area that counts is ``bomac.area_um2`` from the LVS check.

Floorplan
---------

The macro is a rectangle with the vdd rail along its top edge and the vss rail
along its bottom edge, both on Metal1 and doubled on Metal2. The two Miller
capacitors fill the right-hand part, the transistors the left-hand part, and the
signal runs from left to right::

     vdd ───────────────────────────────────────────────────────────────
    │ enable │ PMOS bias array │ top mirror  │ output PMOS │           │
    │        │ (tail, refs)    │ + PMOS cas  │ + PMOS stack│   Cc_p    │
    │  inp   │ input pair      │ NMOS cas    │ output NMOS │  (ring)   │
    │  inn   │ (common centroid│             │ + NMOS stack│           │
    │ ibias  │  with dummies)  │             │             │   Cc_n    │
    │  en    │ NMOS array (sinks, references, stack source)│  (ring)   │
     vss ───────────────────────────────────────────────────────────────
                                                             out ──►

The ports inp, inn, ibias and en enter on the left edge, and out leaves on the
right edge on Metal3, between the two capacitors, so that en and the inputs never
cross the output wire.

=====  ========  ==========  ===================================================
Port   Layer     Edge        Note
=====  ========  ==========  ===================================================
vdd    Metal2    top         rail 3 um wide, Metal1 under it
vss    Metal2    bottom      rail 3 um wide, Metal1 under it
inp    Metal2    left
inn    Metal2    left
ibias  Metal2    left        100 nA into the NMOS reference
en     Metal2    left        static level, high for active
out    Metal3    right       at least 1 um wide, up to 0.85 mA of sink current
=====  ========  ==========  ===================================================

The macro is a routing blockage on every metal up to TopMetal2. The capacitors'
top plates (fp2 and fn2) are exposed on TopMetal1, and a chip wire crossing one
would couple about 12 fF into a cascode source.

.. list-table::
   :header-rows: 1
   :widths: 14 66 20

   * - Region
     - Devices
     - Well
   * - enable
     - MP_inv1, MN_inv1, MP_inv2, MN_inv2, MP_bpc, and the bias block's switches (MP_ref_sw, MN_bpc_sw) and clamps
     - own n-well and substrate
   * - PMOS bias
     - MP_tail (12 fingers), MP_ref, MP_bnc, MP_nstack (2), all 0.5 um by 2 um fingers, dummies at both ends
     - n-well shared with the pair
   * - input pair
     - MP_in1 and MP_in2, 8 fingers each of 5 um by 0.8 um
     - n-well
   * - fold
     - MP_mir1 and MP_mir2 (6 fingers each, two rows), MP_cas1, MN_cas1, MN_bnc, MN_bnc_foot, MN_ref_cas, MN_refc, MP_d1_clamp
     - n-well and substrate
   * - NMOS array
     - MN_sink1 and MN_sink2 (16 fingers each), MN_ref, MN_ref_mir, MN_bpc, MN_pstack (2), all 1 um by 10 um fingers, in four rows, each with equal counts of sink1 and sink2
     - substrate
   * - output
     - MP_out, MP_ab, MP_d1, MP_d2, MP_cas2, MP_gp_clamp and MP_vabp_clamp in one n-well; MN_out, MN_ab, MN_ab_sw, MN_d1, MN_d2, MN_cas2, MN_gn_clamp, MN_vabn_clamp and MN_pstack_sw below it
     - n-well and substrate
   * - capacitors
     - Cc_p and Cc_n, 57.7 um square cap_cmim each
     - tie rings

The output column holds everything that touches gp and gn: the output pair, the
floating pair and its switch, the two cascodes that drive the gates (MP_cas2 and
MN_cas2) and the gate clamps. gp and gn then stay inside one column, at the
boundary between its PMOS and NMOS halves.

Matching
--------

Input pair
    The 16 fingers of MP_in1 (A) and MP_in2 (B) sit in one row as
    ``D ABBA ABBA BAAB BAAB D``, so the centroids of A and B coincide in x and
    a linear gradient cancels (the sums of squared positions match too, so a
    quadratic one cancels as well). Each ``AB`` or ``BA`` pair of fingers shares
    its source, and the diffusion is broken between pairs, because the drains at
    a boundary belong to different nets. The common source (tail) runs on Metal1
    under the row, and fn1 and fn2 leave on Metal2 above it.

NMOS array
    The sinks set the fold current from vbn, so they are interleaved with the
    fingers that make vbn and mirror it (MN_ref, MN_ref_mir, MN_bpc and the two
    of MN_pstack). The reference fingers sit at the centre of the array, sink
    fingers alternate ``1 2 2 1`` around them, and a dummy at each end of every
    row has its gate on vss. Every finger is 1 um by 10 um, so the ratio of 16 is
    a count of identical units.

Top mirror
    MP_mir1 and MP_mir2 sit in two rows of six, ``1 2 2 1 1 2`` over
    ``2 1 1 2 2 1``, with a dummy at each end of each row, so the offset from the
    mirror's mismatch is that of the 12 fingers and not of two blocks, and the
    fold is 45 um wide rather than 90 um.

PMOS bias array
    The tail's 12 fingers are set by MP_ref through vbp, and MP_bnc and
    MP_nstack copy the same gate. All 16 fingers of 0.5 um by 2 um share one row
    with MP_ref at its centre, so the tail current of 12 times the reference
    holds to the mismatch of the units.

Class-AB stacks
    Each translinear stack sits at the centre of the output devices it copies,
    with the same finger, orientation and distance from the n-well edge. MP_out
    and MP_ab are four fingers each of 2 um by 0.5 um, the unit of MP_d1 and
    MP_d2, so MP_d1 sits between two pairs of MP_out fingers and MP_d2 between
    two pairs of MP_ab fingers;
    MN_ab is eight fingers of 1 um by 1 um around MN_d2, and MN_d1 sits between
    the two fingers of MN_out. The quiescent current is the output device's copy
    of the stack current, so a gradient between them shows up directly in Iq,
    and the common centroid cancels its linear part.

Dummies and diffusion breaks
    Every dummy has its own diffusion with gate, source and drain on its rail
    (vss for NMOS, vdd for PMOS). A dummy that shares a row's end diffusion
    would be an off transistor on a live node: at ff_1p32V_70C one 1 um by
    10 um finger leaks 1.1 nA at 0.16 V, and eight of them on fn1 would shift
    the offset by about 0.5 mV. The diffusion is also broken beside each
    one-finger device of the arrays (MN_ref, MN_ref_mir, MN_bpc, MP_ref,
    MP_bnc).

Capacitors
----------

Cc_p and Cc_n are one cap_cmim device each, 57.7 um by 57.7 um (3,329 um²,
5.0 pF), under the 5,625 um² that one MIM device may have. Each sits inside its
own ring of substrate tie (p+ active on Metal1, tied to vss) with 1 um of clear
space, so the substrate under the plate is held at vss and the capacitor's
substrate current does not reach the input pair or the sinks.

The top plate (TopMetal1) goes on fp2 and fn2, and the bottom plate (Metal5) on
out. The bottom plate carries the larger parasitic capacitance to the substrate,
and out is driven by the output stage and already loaded by 20 pF, so it costs
nothing there. On fp2 or fn2 it would add to the capacitance of the cascode's
source and lower the non-dominant pole that the cascode's gm sets. The netlist
names the top plate first, as LVS expects.

The two bottom plates are joined in the gap between the rings and taken to the
out port on Metal3 at the right edge. Each top plate comes down to fp2 or fn2 by
a via stack beside its Metal5 bottom plate, at least 0.6 um from it (M5.f). No
other wire crosses a capacitor, so the plates see only the substrate below.

Sensitive nets
--------------

gp and gn are the high-impedance gates of the output pair, and fp2 and fn2 are
where the compensation returns. The gate nodes are the ones that cost margin:
on the schematic, 60 fF on each lowers the gain margin at tt with 5 pF from 18.3
to 12.2 dB, while 110 fF on fn2 changes nothing. Each of gp and gn therefore has
a budget of 30 fF of wiring and coupling. They stay inside the output column,
on Metal1 and Metal2, at least 1 um from out and from en; no shield wire is run
beside them, because a shield adds its own capacitance to the node. fp2 and fn2
run from the fold to the capacitors' via stacks. The extraction's capacitance
on gp, gn, fp2, fn2 and out is read against these budgets before any margin is
trusted.

en and its two inverted copies (en_i, enb_i) run along the bottom of the
transistor area beside vss. The clamps and switches in the output column take
them on one short branch, which enters the column away from gp and gn.

Widths
------

out and the output pair's source and drain straps carry up to 0.85 mA (sink
current at ff_1p32V_70C with out 150 mV above vss). They are at least 1 um wide
on Metal1 or 0.5 um on Metal2 (1 mA/um and 2 mA/um in the kit's LEF), and
MN_out's drains are strapped on Metal2. The 3 um rails drop under 10 mV at that
current.

Wells and ties
--------------

Every PMOS has its bulk on vdd, so the PMOS regions share n-wells tied to vdd by
ntap rows along the vdd rail. The substrate is tied to vss by ptap rows along
the vss rail, by the two capacitor rings, and by a tie beside each NMOS group,
so that no N+ active outside an n-well is more than 20 um from a tie (LU.b).
``layout/rules.py`` measures that distance and the spacing beside wide lines on
the drawn GDS.
