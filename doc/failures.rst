Design failures
===============

Each failure met while bringing the amplifier up at tt, with its cause and fix.
Unless a bench is named, the figures come from one-off ngspice operating points of
the follower at 0.4 V (ideal 20 pF, no source resistor), which are not kept in the tree.

Bias and operating point
------------------------

**The sinks ran from a floating gate.** The first netlist had vbn as a port of
bomac_bias apart from the reference diode's node, so nothing drove it. The ibias
pin is now the reference diode's node and is wired as vbn.

**The fold nodes sat at 40 mV and the sinks were in triode.** vbnc came from one
diode-connected 4 um NMOS at 100 nA, which gave 0.29 V against the 0.43 V needed.
vbnc now comes from a replica of the cascodes at their current density, stacked on
a long foot diode, so the fold nodes sit at the foot's Vgs (0.19 to 0.21 V).

**The top mirror sat at the edge of triode** (Vsd 0.124 V against a Vdsat of
0.131 V). vbpc was too high. The vbpc diode was made narrower and longer, and the
mirror wider, which moved it to gm/ID 21 and 0.17 V of Vsd.

**Mirrored currents were 10% off.** A 0.31 um reference finger against a 5 um
sink showed the narrow-width effect (1.75 uA instead of 1.6 uA). Each sink is now
sixteen fingers of the reference's own width and length.

**The tail ran 16% high** (1.33 uA). The PMOS reference diode is fed by a long
NMOS mirror at 0.77 V of Vds against the reference diode's 0.25 V, and that NMOS
has an intrinsic gain of only 40 to 80. The tail was cut from twelve fingers to
ten (1.16 uA), which keeps the sinks 0.4 uA above it.

**Iq was 3.0 uA.** The class-AB pair at three times its stack diodes gave 50% more
than the weak-inversion estimate, because the loop runs in moderate inversion. At
twice the stack diodes Iq is 2.0 uA.

**Iq under mismatch reached 10.4 uA.** The NMOS half of the class-AB loop was four
minimum-length devices of 0.03 to 0.27 um2, so each carried 7 to 20 mV of Vt sigma
and the loop's error set Iq. Pairing them at one L with more area (MN_d1 with MN_out
at 0.13 um, MN_d2 with MN_ab at 1 um) took 50 samples at tt to 5.1 to 7.0 uA.

**MN_ab at L = 1 um leaked 83 nA in power-down at ff_1p32V_70C.** With gp clamped to
vdd and gn to vss it sees the whole supply. A PMOS switch on its gp side stopped the
leak, but at ss_1p08V_0C its gate drive vanished when gp fell to source current, and
the source current fell from 102 to 7.3 uA (iout bench). An NMOS switch on the gn
side, gate on en_i, keeps 0.6 V of drive in both states.

Measurement
-----------

**The DC gain read 2 dB low.** The loop sweep began at 10 Hz, which is above the
dominant pole (about 18 Hz at 84 dB and 280 kHz). The loop and icmr sweeps now
begin at 0.01 Hz.

**Every offset sample needed gmin or source stepping, and one read as failed.**
The log check treated any failed gmin step as a failed operating point, even when
source stepping then converged. It now fails only when no stepping method
completes, or on a transient operating point.

Stretch rows
------------

The figures in this section come from the loop and noise testbenches on the
schematic netlists of the time. The extracted core's present figures, and the
run that made them, are in signoff/pending.

**Open-loop DC gain (stretch, 90 dB).** The first cut gave 85.6 dB at tt
(loop bench, 20 pF, measured from 0.01 Hz). Three attempts followed:

1. NMOS cascodes from L = 0.5 um to 1 um, with a larger pair, mirror and sinks:
   85.4 dB.
2. NMOS cascodes at 2 um and MN_out at 0.18 um: 87.3 dB. The shorter MN_out Vgs
   then left the NMOS cascode 2 mV above Vdsat, and the power-down current at
   ff_1p32V_70C doubled (9.8 to 19.4 nA), so MN_out went back to 0.13 um.
3. Sinks at L = 10 um and mirrors at 6 um: 88.5 dB. The 2 um cascodes had an fT
   of a few tens of MHz, and in the loaded state at 0.15 V with 5 pF the gain
   margin fell to 2.2 dB at tt. The cascodes went back to 0.5 um, which gives
   84.9 dB at tt.

The gain is set by the fold node (the sinks' intrinsic gain is about 44 in this
kit) and by the 0.13 um output NMOS, whose gain of 14 is fixed by its leakage.
The row stays open with 84.9 dB at tt.

**Input noise at 1 kHz (stretch, 250 nV/rtHz).** Flicker noise of the pair,
mirror and sinks set the first cut's 484 nV/rtHz at tt. Three attempts:

1. Pair to 32 um2 a side, mirror to 126 um2, sinks to 84 um2: 268 nV/rtHz.
2. The cascode and output changes of the gain attempts above: 268 nV/rtHz.
3. Sinks to 160 um2 at L = 10 um, mirror to 252 um2 at L = 6 um: 232 nV/rtHz.

The row is met at tt and ss_1p08V_0C, and missed at ss_1p08V_70C (268 nV/rtHz)
and ff_1p32V_70C (289 nV/rtHz). The noise contributions at 70 C have not been
broken down yet.

Seen at other corners
---------------------

**The sinks reach the edge of triode at ff_1p32V_70C.** The fold nodes follow the
long foot diode's Vgs, which falls to 0.12 to 0.15 V there, while the sinks' Vdsat
stays near 0.15 V, so their gain drops to 10 to 23 (a one-off operating point of the
icmr circuit with the inputs at 0 V, not kept in the tree). Every binding row still holds
at that corner, but the DC gain falls to 73.7 dB. The fold-node bias now tracks the
sinks' Vdsat (Fold-node margins at ff_1p32V_70C, below).

Bias network
------------

**A cascode on the vbn mirror deadlocked start-up.** To put the PMOS reference's
NMOS mirror at its diode's drain voltage, we first cascoded MN_ref_mir with a
device driven from vbnc. vbnc itself comes from the PMOS reference, so with the
enable raised nothing conducted and the bias network stayed off (bias start-up
bench, every corner). The cascode's gate now comes from ibias through MN_ref_cas,
matched to MN_refc over the diode, which needs nothing but the reference.

**Clamping vbnc high drew 14 uA in power-down.** The first vbnc clamp pulled it to
vdd, which turned on the NMOS cascodes with their sinks' gates at vss and left a
path through the folded branch. The clamp now takes vbnc to vss, and ibias and
vbn are held at vss by their own clamps (pd bench, 13.4 nA at ff_1p32V_70C).

Fold-node margins at ff_1p32V_70C
---------------------------------

At ff_1p32V_70C gn is the Vgs of MN_out, about 0.29 V, and vdd minus gp is about
0.30 V. Below gn the sink and its cascode need 0.147 + 0.132 V of Vdsat, and with
50 mV each that is 0.38 V; above gp the mirror and its cascode need 0.36 V. The
window is empty, so some device must sit below 50 mV. Raising the output devices'
Vgs would need output devices about six times narrower, which breaks the source
current and the class-AB matching, and this kit's NMOS has its highest threshold
at L = 0.13 um already (Vgs for 1.72 uA at W/L 16 at that corner: 0.318 V at
0.13 um, 0.140 V at 0.5 um). Three attempts, each with
``python3 sizing/operating_point.py --corner ff_1p32V_70C``:

1. A sweep of the foot diode from 0.15/0.13 um to 2/6 um. 1.2/6 um was kept: at
   ff_1p32V_70C MN_sink2 went from -42 to -18 mV, and every device kept 50 mV at
   tt and ss_1p08V_0C.
2. A sweep of MP_bpc from 0.15 to 0.3 um, which trades the top mirror against the
   PMOS cascodes. The two together have 43 mV of room at ff_1p32V_70C, so
   0.15 um was kept.
3. Sinks at 32/10 um with 4 um cascodes and the reference scaled with them. The
   NMOS side came out positive at ff_1p32V_70C (+10 and +5 mV), but MN_cas2 fell
   to +34 mV at tt and the PMOS side stayed at -20 mV, so this was reverted.

After the attempts, the margins at ff_1p32V_70C were MN_sink1 +10, MN_sink2 -18,
MN_cas2 +28, MP_cas1 -18, MP_cas2 -3, MP_mir1 +43 and MP_mir2 +44 mV, and at
ss_1p08V_70C MP_cas1 and MP_cas2 +44 and +41 mV. Splitting the output and
class-AB devices into the stacks' finger, after the floorplan review, lowered
the quiescent current from 5.57 to 5.33 uA at tt and moved gp and gn with it:
MN_cas2 is now at +48 mV at tt, MP_cas2 at +31 mV at ss_1p08V_70C and -9 mV at
ff_1p32V_70C (``python3 sizing/operating_point.py``). Every binding row still
holds on the extracted core (follower error 2.76 mV, DC gain 72.4 dB at
ff_1p32V_70C in ``signoff run signoff/bomac.toml -j 5 --out build/lead/final``).

**The fold-node cure could not reach 50 mV on every device.** The row
vds_margin_mv now holds the least Vds - Vdsat of the input pair, sinks,
cascodes, top mirror, floating pair and output pair on the extracted core. It
started at -20 mV (MN_sink2 at ff_1p32V_70C). The supply sets the limit at
ss_1p08V_0C, where VDD = 1.08 V has to carry Vsg(MP_out), the floating pair's
Vds and Vgs(MN_out) in series, while at ff_1p32V_70C each output Vgs must exceed
two Vdsat and 100 mV, about 0.35 V, for the sinks, the cascodes and the mirror
below and above it. The output devices' Vgs is 0.12 to 0.15 V higher at
ss_1p08V_0C than at ff_1p32V_70C, so the floating pair is left with about 40 mV
less than its own 0.15 V there. Three attempts, each on the schematic with
``python3 sizing/operating_point.py --corner`` at the four locked corners on an
edited copy of the netlists and the iout testbench at ss_1p08V_70C (runs not
kept):

1. The NMOS cascodes biased from one long diode at about 60 times their
   current density (0.15/21 um) instead of a diode on a foot, MN_out from W/L
   32 to 18, and MP_bpc from 3.5 to 2.5 um. The fold nodes now sit 20 to 70 mV
   above the sinks' Vdsat at every corner, the NMOS side keeps at least 15 mV,
   and the least margin rose to +10 mV (the top mirror at ff_1p32V_70C, with
   both PMOS cascodes at +17 mV). Kept. MN_out at W/L 9 first gave the NMOS
   side 28 mV, but when sinking 20 uA into 20 kOhm at ss_1p08V_0C gn then rose
   to 0.71 V, 15 mV under gp, and on the extracted core one operating point of
   the loop testbench there fell back to a transient operating point
   (an earlier ``make check`` of 2026-12-25, whose build/signoff/bomac was
   overwritten by the next). At W/L 18 the floating pair
   keeps 51 mV in that state and every loop run converges.
2. Sinks and every vbn mirror on a 1/2 um finger instead of 1/10 um, so their
   Vdsat falls by 15 mV. The least margin rose to +15 mV, but the DC gain at tt
   fell from 82.4 to 75.5 dB and the noise at 1 kHz rose from 230 to
   328 nV/rtHz, because the sinks' output resistance and area fell five times.
   Reverted.
3. Raising Vsg(MP_out) with a shorter or narrower output PMOS, and the top
   mirror's Vsg with a higher current density. MP_out at 2/0.13 um, 2/0.18 um
   and 3/0.25 um took the floating pair to -51, -33 and -9 mV at ss_1p08V_0C
   (and the source current at ss_1p08V_70C from 106 to 89, 68 and 77 uA). The
   mirror at 21/6, 14/6 and 42/12 um gave +4, -6 and +3 mV, and 14 um PMOS
   cascodes 0 mV. Reverted.

**The operating point at ss_1p08V_0C sits on a knife edge.** With the vbnc
diode at 0.15/20 um, the icmr testbench's operating point at the top of the input
range fell back to a transient operating point at ss_1p08V_0C on the extracted
core, while 0.15/19 and 0.15/21 um converged there. A direct Newton solve of that deck
runs into NaN (ngspice names ibias), so every enabled deck at that corner needs
gmin or source stepping, and which of them completes changes with any small
edit. reltol=1e-3 made every deck converge, but it moved the held-output wake
from 4.0 to 12.3 mV at tt (0.15/20 um), while 1e-5 agreed with 1e-4 within 0.6 mV, so the
transients need 1e-4 and it stays. A nodeset on ready made more decks fail, and
the model's decks have no such node. The diode is 0.15/21 um, at which every deck
converges at the four corners (build/dev/l21, then build/dev/w115 with the final
MN_out at ss_1p08V_0C and ff_1p32V_70C, and ``make check``). The cause is not
removed, so a later size change must be checked at ss_1p08V_0C first.

With attempt 1 the extracted core keeps +10.1 mV at ff_1p32V_70C, +31.6 mV at
tt, +43.2 mV at ss_1p08V_0C and +49.5 mV at ss_1p08V_70C, each on MP_mir2
(``make check`` of 2026-12-25). Over 20 fixed-seed mismatch samples at tt the
least margin ranges from 20.7 to 34.6 mV, sigma 4.0 mV, and the worst device is
then MN_sink2 (``signoff sim signoff/bomac.toml vds_margin --corner tt --samples
20 -j 6 --out build/dev/vdsmc``). The row stays in signoff/pending with these
figures.

Drawing the core
----------------

Each of these was found by ``signoff extract signoff/bomac_core.toml`` or by the
DRC of ``signoff run signoff/bomac_core.toml`` while the core was drawn.

**NBL.a on the kit's n-well tie.** The ntap1 PCell, drawn 1 um by 1 um, brings
nBuLay, and the KLayout deck flagged its width in the bias and mirror rows. We
did not find the cause. The n-well ties are now drawn by the script as active,
contacts and Metal1, without nBuLay.

**LU.a in the long PMOS rows.** Rows over 40 um long had ties only at their ends.
Ties now sit in the middle of the bias array, the input pair, each mirror row and
between groups of the PMOS row.

**pSD.b between PMOS units.** PCells placed 0.4 um apart left their pSD 0.04 um
apart. The units are now 0.7 um apart.

**M2.d on a one-via stack.** The kit's 1 by 1 via_stack from Metal1 to Metal3
leaves a Metal2 pad under 0.144 um². The script draws its own Via1, a 0.6 by
0.3 um Metal2 pad and Via2 there.

**M3.c1 and V2.c1 at the ends of risers.** Via arrays at the ends of risers and
tracks lacked the end enclosure. Risers now run 0.5 um and tracks 0.6 um past
their last via.

**vdd and vss open in LVS.** The rail risers had no Via2 at the rails, so the
supplies, and the n-well and substrate with them, were open. Via2s were added at
each rail.

**The compensation slip went from caught to uncaught and back.** Returning Cc_n
to gn met every row on the circuit of commit 5584195 (worst 56.8 deg and 12.8 dB
at ss_1p08V_0C, 30 pF), and missed phase_margin on the next (47.1 deg there),
after the output and class-AB devices were split into smaller fingers and the
wire loads were left to the extraction. The catch hangs on one corner, so it is
rerun on the extracted core whenever the core changes.

**A crossings report named the wrong circuit.** The first ``make crossings`` run
simulated one commit while the next was made, and its report named the checkout
at the time it was written. crossings/report.py now reads the run's own netlist
copies and checks them against the commit that last changed spice/, and the run
was repeated.

**The first extracted core lost 9 dB of gain margin.** With every row moved onto
the extraction, the worst gain margin fell from 19.9 dB on the schematic to
10.7 dB (tt, 5 pF, follower at 0.15 V sinking into 20 kOhm), just above the
10 dB limit, with the crossing at ff_1p32V_0C expected to miss. We reran the tt
loop deck with groups of extracted capacitors removed. The fold node fn1 looked
like the cause (its 97 fF removed gave 17.2 dB), but a first redraw of the NMOS
array that cut 22 fF from it gained nothing. Removing single capacitors then
showed that 2.9 fF from fn1 into vbnc, the gate of both NMOS cascodes, was worth
3.5 dB on its own, from the fn1 riser running 1 um beside the vbnc riser for
57 um. The minimum-spaced vss shields beside fn1 and fn2, the inn to vbp
coupling and the gp and gn stubs made up most of the rest. The NMOS array is now
one row of upright fingers, vbnc's riser is placed first and no fold-node riser
crosses its tracks, the sensitive tracks keep 1 to 8 um from their neighbours
instead of a shield, and gp and gn take the tracks nearest their devices. The
gain margin on the extraction is back to 19.7 dB, and the wiring now costs
about 0.3 dB against a deck with none.

**signoff extract read a stale GDS.** When ``make gds`` failed part-way, the
extraction quietly used the previous build/gds/bomac.gds. We check that ``make
gds`` succeeded before reading an extraction.

**The rules testbench gave no figures.** Our first rules testbench read the GDS
alone, and signoff refused its figures, because a command that never reads the
netlist it is given cannot show that they belong to that circuit. layout/rules.py
now takes the extracted netlist, measures the cell that its subcircuit names and
fails when a port of the netlist has no pin label there.

Model
-----

**The model's loop gain divided by zero.** The loop testbench's current injection
needs some current into inn, and the first model's inputs drew none, so ngspice
stopped on (1 - ib) / ib. The model now carries the pair's input capacitance, read
from the transistors' input current at 10 kHz (106 fF at tt).

**The model's loop had no gain margin to read.** A two-pole loop never reaches
-180 deg, and loop_figures refused it. The model testbench now asks for the unity
crossing alone, and the model's gain margin is not reported.

**The first fit agreed with itself.** The first card placed both poles so that the
model crossed unity exactly where the transistors did, which made the UGB error
0.01 % by construction. The poles now come from the 3 dB and -135 deg points of the
open-loop response, and the unity crossing is left to the model (0.28 % at tt in
build/lead/model2).

**Block probes failed on the extracted core.** The wake testbench probes
v(xdut.xclassab.vabp), which extraction flattens to v(xdut.xclassab_vabp). signoff
renames them in its own decks, and the model testbench now does the same when its
netlist has no block subcircuits.

**A fault's build failed on a missing temp file.** signoff builds the planted
faults at the same time, and the kit's PCell library writes and deletes fixed file
names in the temp folder, so one build deleted a file that the other was reading
(``/tmp/ptap1_code_pre.py``, build/lead/final8). layout/bomac.py now gives each
build a temp folder of its own.

Enable input
------------

**A mid-level en drew up to 13.8 uA.** The first enable was two plain inverters,
so with en near mid-supply the first one conducted through both devices and left
en_i and enb_i part way, which turned the amplifier partly on. The en_level bench
on that enable read 9.77 uA with en held at 0.66 V at ff_1p32V_70C, 7.05 uA at
0.6 V at tt and 13.8 uA on the slow ramps at ff_1p32V_70C (build/enable/old_design),
and at ss_1p08V_0C the transient stopped on a too small time step with en at 0.54 V
(build/enable/old_design_ss). The input is now a Schmitt trigger in which every path
from vdd to vss runs through a long device gated by en, followed by two small
inverters (spice/bomac_enable.spice).

The three entries below come from DC sweeps of the enable alone, up and down, with
8 fF on each output, which are not kept in the tree.

**Starving devices outside the Schmitt trigger sagged its supply.** A first cut put
an en-gated PMOS of 0.3/1 um above an ordinary Schmitt trigger and an en-gated NMOS
below it. The feedback current then ran through that PMOS, whose drain fell to
1.1 V with en at 0.6 V, so VIH fell to 0.48 VDD and the enable drew 4.5 uA at
ff_1p32V_70C. The outer devices of the two stacks (MP_top, MN_bot) now do the
starving themselves.

**Feedback returned inside the stack let the Schmitt output sag.** To make the
feedback current pass through both starving devices, we first ran the two feedback
devices between the inner nodes of the PMOS and NMOS stacks. The output then
followed the inner PMOS node down as en rose, the hysteresis shrank to 6 mV and
the enable drew up to 25 uA at ff_1p32V_70C. The feedback devices now go
to the rails as in the usual six-transistor Schmitt trigger, and the worst crowbar
current is bounded by MN_bot below VIH and by MP_top above VIL.

**A 10 um NMOS starved too little.** With MN_bot and MN_fb at 0.15/10 um the
current just below VIH was 0.91 uA at ff_1p32V_70C, because this kit's long NMOS
has a threshold of 0.15 V there and carries 6e-5 A per square at 0.8 V. MN_bot
went to 24 um and MN_fb to 16 um, which gives 0.44 uA there, and MP_top and MP_fb
went from 4 um to 10 and 5 um (0.25 uA just above VIL).

Wake from a held output
-----------------------

These runs are of 2026-12-25. Folders under build/dev/ hold the runs that were made
with ``signoff sim``, and the single-deck experiments were copies of those run
folders with one change each, which are not kept.

**The gate clamps let go while the bias was still coming up.** With gp and gn
released by en_i, the follower held at 0.36 V was kicked to 0.49 V on waking (97 mV
outside the span at tt on the extracted core, ``signoff sim signoff/bomac.toml
wake_held --corner tt,ss_1p08V_70C --out build/dev/held_ext0``). The clamps now
release on ready, from a current comparator on the bias (spice/bomac_ready.spice).

**A release at three quarters of the sink current still kicked 30 mV** (tt,
schematic, build/dev/s1). Moving the trip point later helped (16.5 mV at 86%,
6.2 mV at 97%), but even a release from an ideal source 8 us after the edge dipped
the output by 19 mV, because gp and gn left the rails in about 100 ns while the
loop answers in microseconds. Holding the fold nodes at their operating points
through replica cascodes, or steering the output branch into the mirror's diode
before the release, made it worse (13 to 60 mV): fp2 and fn2 then moved while out
was floating. What cured it at tt was a slow start of the floating pair, 0.5 pF
on vabp and vabn (0.3 mV, build/dev/s8). A MOS capacitor of each node's own type
depleted near the rail and let the pair on at once (15 mV at tt, build/dev/s2); one
of the opposite type stayed linear (0.04 mV) but leaked 210 nA in power-down at
ff_1p32V_70C through its gate (build/dev/s3). The capacitors are MIM.

**The held output still moves at three corners.** At ss_1p08V_0C gp stays at vdd
until the floating pair turns on and then falls by 0.5 V in 0.2 us, and at
ff_1p32V_70C gn rises ahead of gp, so the output moves 25 mV and 9 mV on the
schematic (build/dev/s8). The fold nodes are held at the rails while disabled,
because nothing is biased then, and the holds move the output by up to 17 mV on
entering power-down at ss_1p08V_0C. These are the three recorded attempts; the row
stands in signoff/pending.

**Every bias-ready latch stopped the operating point converging.** A latch that
holds the release until en falls (the comparator's pull-up cut and a keeper on its
output, then a separate set-reset latch ORed with the comparator) made the
enabled operating point fail at ss_1p08V_0C, with gmin and source stepping both
failing and a transient operating point taking over. Tying ready to en_i, or taking
the feedback out, converged. The comparator is now unlatched, and the hold stands
in signoff/pending.

**The unlatched comparator still left ss_1p08V_0C on a knife edge.** On the
extracted core the enabled operating point failed there in the iq, follower and
model testbenches, and adding any one resistor anywhere could flip it. vntol of
10 uV and 1 TOhm from every node to ground (rshunt) made every testbench converge
(build/dev/e3), except the model's output-stage deck, which held a follower and
an open-loop copy in one circuit. Those two now solve their operating points in
separate decks (benches/model_stage.sp and benches/model_drive.sp, build/dev/m2).

**Anti-windup and steering did not cure the held-output wake.** These were
single-deck schematic experiments on copies of the wake_held run folders, at the four
locked corners. An NMOS clamp from fn2 (gate on vbnc) that kept it off the rail
while gp and gn were clamped took ss_1p08V_0C to 0.01 to 2.8 mV but left 9 to 12 mV
of offset in the loop. Balanced clamps on fn1 and fn2 (0.15/4 um) gave 0.01 mV at
ss_1p08V_0C but 12.8 mV at tt and 26.7 mV at ss_1p08V_70C. Steering the drains of
MP_cas2 and MN_cas2 to d1 until ready gave 5.6 to 52 mV. With no holds on fp2 and
fn2 at all the output moved 1.4 mV at tt, 8.5 mV at ss_1p08V_70C, 9.1 mV at
ff_1p32V_70C and 51 mV at ss_1p08V_0C.

**Two causes remain, and they cancel only at tt.** The holds put fp2 at vdd and
fn2 at vss, so on release fp2 falls by Vsd(MP_mir2) and fn2 rises to its operating
level, and the net charge through the two 5 pF capacitors moves out by about
Cc (V(fn2) - Vsd(MP_mir2)) / 30 pF. The schematic operating points give V(fn2) -
Vsd(MP_mir2) of +28 mV at tt, +95 mV at ss_1p08V_0C, +5 mV at ss_1p08V_70C and
-47 mV at ff_1p32V_70C (``signoff sim signoff/bomac.toml wake_held en_level --corner
tt,ss_1p08V_0C,ss_1p08V_70C,ff_1p32V_70C --schematic -j 8 --out build/dev/base``:
24.9, 16.9 and 9.6 mV at the last three, 0.6 mV at tt). An ideal source in the
foot of the NMOS cascode bias that set V(fn2) equal to Vsd(MP_mir2) at each corner,
a test of the cause and not a design, took ss_1p08V_0C to 1.1 mV, and the entry
kick with it, but gave 15.1 mV at tt, 19.5 mV at ss_1p08V_70C and 8.9 mV at
ff_1p32V_70C: once the charge balances, gn overshoots its operating level as the
floating pair turns on and the NMOS output pulls out down. The fold-node bias is
therefore one cause, and its cure belongs with the replica bias that holds the
sinks at a fixed margin over their Vdsat. Retiming the floating pair's soft start
moved the second cause about but did not remove it: 0.5 pF on vabn against 1 pF on
vabp gave 2.9 mV at tt but 16.2 mV at ss_1p08V_0C, 0.25 pF gave 16.8 mV at tt, and
1 pF or 2 pF on both left 21 to 25 mV at ss_1p08V_0C. With that ideal source in
place, an NMOS gate of 3.5 or 7 um² on gn, to give gn the gate capacitance that gp
has, left tt at 14.7 and 14.9 mV; holding the gate clamps 6 us past the edge, so
that they let go after the soft start, gave 77 mV at tt and 618 mV at
ss_1p08V_0C, because the biased floating pair then ran between the clamps.

**The fold-node bias removed the first cause, and a dip remains.** With the
NMOS cascodes biased from one long diode (Fold-node margins at ff_1p32V_70C,
above), V(fn2) - Vsd(MP_mir2) is +15 to +26 mV at every corner instead of -47
to +95 mV, and the held-output wake on the extracted core fell to 3.6 mV at tt,
5.6 mV at ss_1p08V_0C, 3.7 mV at ss_1p08V_70C and 0 at ff_1p32V_70C (``make
check`` of 2026-12-25). What is left is a dip below the held value while the
floating pair turns on: gp falls and takes fp2 with it about 0.5 us before gn
and fn2 rise (at ss_1p08V_0C fp2 moves -0.13 V while fn2 moves +0.06 V). A MIM
capacitor from gp to vdd, tried in copies of the extracted wake_held decks (with
the vbnc diode at 0.15/20 um),
slows gp and moves the worst corner about: 0.05 pF left 3.9 mV at ss_1p08V_0C,
0.1 pF left 2.3 mV, and 0.12 pF gave 7.2 mV at tt, so the cure sits on a steep
edge, and at 0.1 pF the gain margin at 5 pF fell from 20 to 12 dB (copies of the
loop decks at the four corners). A capacitor from gp to gn, which the loop does
not see, gave 6.1 mV at ss_1p08V_0C. Neither was kept.

**Latches still fail the operating point under mismatch.** With the solver
options above, the latch that cuts the comparator's pull-up and adds a keeper
converged at the four corners without mismatch (``signoff sim signoff/bomac.toml
wake_held wake iq en_level --corner tt,ss_1p08V_0C,ss_1p08V_70C,ff_1p32V_70C
--schematic -j 8 --out build/dev/latch1``) but fell back to a transient operating
point in 1 of 50 mismatch samples at ss_1p08V_0C. The pull-up cut alone failed 3 of
50 (build/dev/iq_cut), the keeper alone 10 of 50 (build/dev/iq_keep), and a
comparator with hysteresis, two of its three pull-up units cut by ready, 7 of 50 at
ss_1p08V_0C and 2 of 50 at ss_1p08V_70C (build/dev/iq_hys). The unlatched
comparator converged in all 50 (build/dev/base_iq). The hold until en falls stays
in signoff/pending.

**The bias start-up took 6.6 us on the extracted core.** With 200 nA from two PMOS
units into the sinks' reference the bias settled in 5.6 to 6.6 us (build/dev/e1),
against the 6 us budget. MP_up now has four units, 400 nA into four fingers of
MN_ref, which gives 4.0 to 5.7 us (build/dev/e2) for 0.2 uA more supply current.

Entering power-down, and the wake dip again
-------------------------------------------

These runs are of 2026-12-26. Runs named by a folder under build/dev/ were made with
``signoff sim``; the single-deck experiments were copies of those run folders with one
change each, in the netlist or the deck, run with ngspice alone, and are not kept.
Figures are excursion_mv at ss_1p08V_0C, tt, ss_1p08V_70C and ff_1p32V_70C, in that
order.

**The held output fell 25 to 29 mV on entering power-down.** The wake_held bench now
prints it: entry_kick_mv is the largest move of out in the first 20 us after en
falls, entry_step_mv where out rests at their end. On the extracted core they are
41.9, 36.1, 43.1 and 11.7 mV, and -28.6, -25.3, -29.1 and -7.2 mV (``signoff sim
signoff/bomac.toml wake_held --corner ss_1p08V_0C,tt,ss_1p08V_70C,ff_1p32V_70C --out
build/dev/ext_head``), and over 8 mismatch samples at tt the step is -22.5 to -27.2 mV
while the wake's excursion spreads from 2.9 to 4.4 mV (``signoff sim signoff/bomac.toml
wake_held --corner tt --samples 8 --out build/dev/wh_mc``). The cause, read from a 1 ns record of the extracted deck at
ss_1p08V_0C: when ready falls, the gp clamp pulls gp to vdd within 3 ns while vabp
still sits near 0.2 V on its 0.5 pF, so MP_ab conducts from gp into gn and drives gn
to 1.05 V before the gn clamp acts, and MN_out discharges the output by 35 mV in a
few nanoseconds. Holding the bias on until ready falls (the bias clamps gated by
ready as well as en_i) changed nothing (start 0.370 V against 0.371 V). A switch in
MP_ab's drain path that opens before the gp clamp cures it: the held output then
rests 2.9 to 4.4 mV low 20 us after en falls (entry_step_mv on the extracted core,
build/dev/ext_pab). The switch has to carry MP_ab's current at every output current,
and none of the forms tried could be kept:

- MP_ab's drain on MN_ab's switch (one NMOS, gate ready): on the schematic the loop
  never crossed unity and the sink current fell to 4.4 uA at ss_1p08V_0C, because
  an NMOS switch opens when gn rises to sink (build/dev/sch_nab).
- A 1/0.13 um PMOS switch gated by ready_b: it opens one inverter after the gp clamp
  closes, so out still fell 19 mV on entry (start 0.381 V). The wake excursion was
  then 2.6, 1.7, 0.7 and 0 mV, but only because the wake's dip landed inside a span
  that the entry kick had widened; it was not adopted for that figure.
- The same switch gated by bias_low or enb_i: entry cured (start 0.396 V), but the
  loop testbench's operating point at ss_1p08V_0C fell back to a transient operating
  point after source stepping failed, in the compensation fault's copy with bias_low
  (build/dev/full_pab) and at 5 and 20 pF with enb_i, where MP_ab also sat 14.6 mV
  in triode (vds_margin, build/dev/full_enb).
- A transmission gate (NMOS on en_i, PMOS on enb_i): DRC and LVS clean, but the
  loop's operating point at ss_1p08V_0C still failed at 20 pF (``signoff run
  signoff/bomac_core.toml --out build/dev/core_tg``). More source or gmin steps, and a larger iteration limit, did
  not rescue that deck.

So the cure is known and drawn, and it waits on the enabled operating point at
ss_1p08V_0C, which any change to the circuit can tip over (design review, case 25).
The circuit is unchanged; powerdown_entry_kick stays in signoff/pending with the
bench's figures.

**What tips that operating point is the bias-ready comparator.** In a copy of the
transmission gate's failing loop deck (ss_1p08V_0C, 20 pF, three states, nine
operating points), every operating point needed source stepping and two fell back
to a transient operating point. With bias_low, or ready and ready_b, driven by a
voltage source in place of their drivers (a test of the cause, not a design), all
nine converged by plain gmin stepping; with en_i and enb_i driven instead, four
still fell back. A nodeset on bias_low left one, and a nodeset on bias_low, ready
and ready_b three. So the homotopy loses its way where the comparator flips: the
stepping takes the bias currents down and back, ready falls and rises with them,
and each flip moves the clamps of gp, gn, vabp, vabn, fp2 and fn2 and with them the
whole amplifier's state in one step. This is for the power-transitions work (case
25); it was not taken further here.

**With the entry kick cured, the wake itself dips 5 to 6 mV.** The row's earlier
figures started from an output that the entry kick had already pulled 25 to 29 mV
low, so most of the wake's dip fell inside the span. With the PMOS switch gated by
bias_low the excursion was 6.0, 6.1, 5.2 and 0 mV on the extracted core
(build/dev/ext_pab), and 6.7, 4.7, 4.7 and 2.6 mV on the schematic
(build/dev/sch_pab). A record of the currents on the schematic at tt shows why: with gp, fp2 at vdd and gn, fn2 at the
rail, MN_ab turns on first and carries Cc's charge from the P side to the N side,
while out floats up 3 to 4 mV; once each cascode saturates, gn, on 0.3 um² of
MN_out, reaches its operating level before gp, on 4 um² of MP_out, and MN_out
conducts 1.5 to 2 uA for 0.1 to 0.3 us before MP_out does, which pulls out 9 to 12 mV
down. At ff_1p32V_70C MP_out leads instead. What was tried, each on copies of the
schematic decks with MP_ab's drain on MN_ab's switch (the entry cured; that switch's
failure at high gn does not arise in this bench, whose output rests at 0.4 V with no
resistive load) unless named:

- A capacitor from gn to vss, to match gp: 30, 60 and 100 fF gave 6.0, 3.9, 0.8 and
  4.2; 5.1, 3.0, 0.4 and 4.9; 3.7, 1.6, 0 and 5.9 mV. Slowing gn moves the miss to
  ff_1p32V_70C, where out then overshoots 0.4 V.
- Soft-start capacitors of two and four times the area, on copies of the extracted
  decks with the same switch and the bias clamps gated by ready: 7.2, 7.1, 3.8 and
  0; 9.6, 8.3, 6.9 and 0.1 mV. A slower start lets out float further while the
  charge moves, because the sink and the mirror leave triode along different curves.
- The class-AB stacks' currents ramped instead of their diodes' nodes (an ideal RC
  on the current sources' gates, no capacitor on vabp and vabn), time constants 0.5,
  1 and 2 us: 6.9 to 12.8 mV at ss_1p08V_0C and 6.1 to 9.2 mV at tt. vabp's diodes
  follow their current at once, so MP_ab turns on first and snaps gn up.
- The floating pair biased to conduct at the rails before the release (the stacks'
  first diodes shorted until ready, the soft-start capacitors moved onto them): 24
  to 26 mV at every corner, because the pair then carries 2.4 uA against the
  branch's 0.97 uA and snaps both gate nodes.
- The output branch's cascodes steered into the mirror's diode until ready, with
  fp2 and fn2 released when en rises: 28 to 42 mV, because fn2 overshoots while the
  tail leads the sinks and out floats. Released in two steps (fp2 and fn2 at ready,
  the gate nodes 0.5 us later from an ideal delay, a test of the cause and not a
  design): 17 to 19 mV with the cascodes steered into the mirror's diode, 5.5 to
  14.4 mV with them joined to each other and to the diode through 1 MOhm; fp2 and fn2
  still move apart while out floats.

Every cure that acts on one side's timing trades the slow corners against the fast
one. What the record points to is a wake in which fp2 and fn2 never leave their
operating levels, which needs them held there through power-down with no bias, and
no form of that was found. The row stays in signoff/pending.

The enabled operating point at ss_1p08V_0C under mismatch
----------------------------------------------------------

These runs are of 2026-12-26, on the extracted core. The folders under build/op/ hold
copies of signoff's run folders rerun with ``op`` alone and the changes named; they
are not committed.

**Failing case (design review, case 25).** ``signoff sim signoff/bomac.toml iq
--corner ss_1p08V_0C --samples 50`` (build/dev/iq_cold50): 13 of 50 samples gave no
value, and the operating point of the same circuits found alone (build/op/b50) came
by dynamic gmin stepping in 17 of 51 runs (nominal and 50 samples), by source
stepping in 22 and as a transient operating point in 12. The loop at 30 pF fell back
to a transient operating point in 6 of 20 samples (build/dev/loop_cold20). The
schematic converged by dynamic gmin stepping in all 21 of its runs at the same corner
(build/dev/iq_cold20s).

**Cause.** With ngspice's stepping traced (``set ngdebug``), sample 9's dynamic gmin
stepping stalls at 2.914e-8 S and its source stepping at 26.12% of the supplies,
each at one point that ever smaller steps cannot pass.
A sweep of the supplies from 0 to 100% (B sources on one control voltage, the
reference current with them) shows the solution jumping between "ready" and "not
ready" from one 0.05% step to the next near 28% of the supplies, where vbn sits at
14 to 17 mV and the bias currents are far below their operating values.
With bias_low driven by a source (a test of the cause, not a design) all 21 runs
converged by dynamic gmin stepping. So the stepping paths pass through states with
no bias, where the comparator and the clamps that it drives sit between their levels
and the solution folds; the transient of the same sample reaches the state that
the operating point then converges to from a close start.

**What was tried in the circuit** (operating points of the iq deck, nominal and 50
samples, counted as dynamic gmin / source stepping / transient operating point; the
unchanged circuit gives 10/8/3 of the first 21 and 17/22/12 of all 51):

- Each group of clamps held released in turn (its gate tied to the released level):
  gp and gn 0/13/8, vabp and vabn 1/8/12, fp2 and fn2 3/12/6, MN_ab's switch 0/8/13,
  of 21; vabn's clamp alone 20/1/0 of 21.
- vabn's clamp on enb_i, so the NMOS stack is biased as soon as en rises: 47/3/1 of
  51. But the floating pair then turns on at once on release, with no soft start on
  its N side, and the held-output wake moved 25.6, 17.5, 17.7 and 6.7 mV at
  ss_1p08V_0C, tt, ss_1p08V_70C and ff_1p32V_70C (wake_held on copies of
  build/dev/ext_head, build/exp/c2).
- The same with a switch in the NMOS stack's current source gated by ready_b (the P
  side's form): 11/6/4 of 21. With the soft start moved onto MN_ab's switch (its gate
  charged by 100 nA onto 0.5 pF from ready_b): 0/36/15 of 51.
- vabn's clamp at 0.15/4 um: 22/22/7 of 51; at 2/0.13 um: 17/21/13.
- Gate tunnelling and GIDL switched off in a copy of the model cards (swigate and
  swgidl at 0, a test of the cause): every count and node voltage came out the same,
  so either those currents play no part or the switches do not reach the compiled
  model; not taken further.

None kept both the wake and the operating point, so the circuit is unchanged.

**Fix, in the benches.** benches/start.spice: a deck that needs the enabled
operating point first wakes the same circuit, sample and corner from power-down,
lets it settle for 30 us, copies every node of the bomac instance into nodesets and
resets. The operating point then converges by itself as a DC solution. iq and loop
use it. Subsets of the nodes did not do (the bias and ready nodes alone left 14 of
51 on a transient operating point), and a start from rest (``tran ... uic``) stopped
on too small a time step at ibias in 2 of 20 loop samples. With it,
``signoff sim signoff/bomac.toml iq --corner ss_1p08V_0C --samples 50``
(build/dev/iq_ns50) gives every sample a value, 4.97 to 6.20 uA, with 38 operating
points found by dynamic and 13 by true gmin stepping, and ``signoff sim
signoff/bomac.toml loop --corner ss_1p08V_0C --samples 20 --at cload=30p``
(build/dev/loop_ns20) gives every sample its margins: phase margin 79.1 to 81.3 deg,
gain margin 21.3 to 24.7 dB, 82.1 deg and 33.7 dB at least with 20 kOhm, UGB 265 to
316 kHz. Row idd_active_mismatch_cold holds it.

The wake's current and short power-downs
----------------------------------------

These runs are of 2026-12-26. Runs named by a folder under build/dev/ were made with
``signoff sim`` or ``signoff run``; the single-deck trials were copies of those run
folders with one change each in the netlist (a test of the cause unless named as a
design), run with ngspice alone, and are not kept. Held-output figures are
wake_held's excursion_mv, and short power-down figures power_cycle's excursion_mv, at
tt, ss_1p08V_0C, ss_1p08V_70C and ff_1p32V_70C, in that order. Before this work the
schematic gave 4.52, 6.61, 4.61 and 2.87 mV for the held-output wake.

**Switching the NMOS reference down to 100 nA.** The reference ran at 400 nA (four
MP_up units into four MN_ref fingers) only to charge vbn fast, and the detector drew
300 nA at all times, which took idd_active at tt from 5.33 to 6.00 uA. Cutting three
of MP_up's units alone dropped vbn 47 mV and the sinks below the pair's current
(design review). Three units and three fingers now leave together. What did not do:

- Both switches in the sources (a PMOS above the units, an NMOS under the fingers):
  the units' capacitance kept feeding vbn once open and held it 7 mV high for
  microseconds (schematic).
- Switching over at the release itself: at ff_1p32V_70C the release comes at half
  the final current, the 100 nA left vbn 26 mV low for microseconds, and the held
  output moved 15 mV on waking (schematic). Fix: a timer, about 3 us of 50 nA into
  32 um2 of NMOS gate, switches over once gp and gn have settled.
- The timer on one slow inverter: on its slow edge one path opened before the other
  and vbn dipped 5 mV (schematic). Fix: two more inverters make the edges a few
  nanoseconds long.
- A switch in the timer's current source: it left a node between two open PMOS in
  power-down, and the power-down operating point at ss_1p08V_0C lost its way in 15
  of 50 mismatch samples. Fix: MN_dly_rst holds the timer's capacitor empty until
  the release, and the timer's current stops once the capacitor reaches vdd.
- Both switches in the drains, opened together: clean on the schematic, but on the
  extracted core vbp rose 21 mV and vbn fell 7 mV at the switch-over, the bias
  start-up took 8.1 to 9.7 us (build/dev/full1), and with the entry kick cured the
  held-output wake at ff_1p32V_70C went from 1.0 mV with the switch-over held off to
  9.4 mV. Taking the wiring capacitance between the switched nets and vbp or vbn out
  of the netlist moved the start-up at ff_1p32V_70C only from 9.7 to 9.2 us, and a
  dummy NMOS on vbn driven by the opposite edge not at all.
- The fingers' drain switch opened first, so that it carries only the mismatch of
  the units' and fingers' currents, and then a switch in the units' source: the
  source fell 0.3 V and pulled vbp down 13 mV through the units' gate-source
  capacitance, and the held output moved 13 mV at tt (schematic, build/dev/c_wh).
- The units' gate switched from vbp to vdd instead, with the fingers' gates on vbn:
  vbn still fell 6 mV on the extracted core (build/dev/full2, the bias start-up 8.3 to
  9.6 us). The fingers are 10 um long and hold about 17 fC of channel charge at
  300 nA; as refx_d fell to vss under them, their drain ends filled with charge drawn
  through their gates from vbn.

Fix: the fingers are a diode of their own on refx_d, joined to vbn through
MN_refx_sw, which opens first; then MP_upx_pass and MP_upx_off move the units' gate
from vbp to vdd, one inverter apart, and every channel that changes its charge does
it on a gate that is no longer on vbp or vbn. On the extracted core the bias start-up
is then 7.3, 6.9, 7.8 and 7.7 us (build/dev/full3), against 5.2, 6.2, 5.9 and 5.9 us
with the switch-over held off in copies of the same netlist: still above the 6 us
budget, and listed in signoff/pending. The held-output wake is the same with and
without it: 8.9, 9.4, 9.5 and 3.5 mV against 8.9, 9.9, 9.5 and 3.5 mV.

**The detector's current.** The detector drew 300 nA against 400 nA so that bias_low
falls fast enough for the release. A detector at 25 nA against 33 nA released 0.5 us
later and the held output moved 8.8 mV instead of 2.2 mV at tt (schematic). Instead
the detector keeps its current until the timer has run, then latches and stops. What
did not do:

- The latch closed at ready itself: the comparator snapped, the clamps let go on a
  sharper edge, and the held output moved 4.8 mV at ff_1p32V_70C against 2.9 mV.
- A switch in MP_det's source (MP_det_off), at 0.3/0.5 um: its drop took 15% off
  MP_det's current and moved the release. At 1/0.13 um, vbp fell 6 mV at tt as it
  opened, the source falling under MP_det's gate-source capacitance, and the held
  output moved 6.8 mV; with MP_det's gate switched instead, 4.6 mV (schematic,
  build/dev/e_wh, f_wh).
- MN_det_sw above MN_det and MN_det_hold: det_d, kept low through a 0.2 us
  power-down, pulled bias_low through its threshold by charge sharing as en rose,
  and the latch closed with vbn at 0. MN_det_sw now sits at the bottom of the stack.
- MN_det's gate left on vbn while bias_low fell under it at the latch: with the latch
  held off in a copy of the extracted netlist the bias start-up at ff_1p32V_70C went
  from 9.6 to 8.9 us (build/dev/full2), the same 10 um channel charge as the
  reference's fingers. MN_det's gate is now switched off vbn before MN_det_hold
  closes.
- MP_ready and MP_ready_b at L = 3 and 6 um, for a slower release edge: better at
  ff_1p32V_70C, worse at the slow corners, and too small a time step in the settling
  transients.

**The timer's first inverter.** At 0.3/1 um it conducted through both devices while
the timer's ramp crossed its threshold for about a microsecond, 3 uA at
ff_1p32V_70C, and idd_en_level rose to 10.3 uA there on the enable's slow ramp
(build/dev/full2). At 0.15/8 um: 7.59 uA (single-deck trial), 7.34 uA in
build/dev/full3.

**Operating points.** With the switched reference, the latch and the timer, the
power-down operating point failed every kind of stepping and fell back to a transient
operating point in 16 of 50 mismatch samples of the iq deck's settling transient at
ss_1p08V_0C (build/dev/p2k); the circuit before them gave none (build/dev/base_iq in
a worktree of the previous commit). In trials on those 16: no nodesets at all, 10
still failed; an NMOS holding det_d low in power-down, 9; a NOR gate that forced the
latch open from enb_i, 11; 10 MOhm from each group of leakage-defined nodes to
ground, 9 to 11; rshunt of 10 GOhm to 100 MOhm on every node, 12 to 5. Taking out the
timer's current source, or the switch-over, left none, so no one node is the cause:
the solver's path through the leakage-defined nodes is fragile, as it was for the
enabled operating point. Nodesets at the power-down levels (the rails for the nodes
that the enable's switches set, 0 for the rest) left none of the 50 failing
(build/dev/p2m), but a later circuit's loop deck at ss_1p08V_0C without mismatch
failed there again (build/dev/c_loop). Fixes, in the benches: the settling transient
of iq and loop starts from rest (``tran ... uic``), which every run since has passed
with 10 ns steps (build/dev/c_loop_uic, d_iq_ss0, d_iq_tt, full3, loop_cold20b) and
with the 20 ns steps it now takes (build/dev/i20, 100 samples of iq); and
the decks that start with en low (wake, pd, en_level, model_tran) include
benches/start.spice too and keep its nodesets at their defaults, the power-down
levels, after the wake, pd and
en_level decks at ss_1p08V_0C fell back to a transient operating point on the
extracted core (build/dev/g_ext, h_ext) and converged with them.

**Short power-downs: the entry kick.** The power_cycle bench (0.2, 1 and 5 us off
windows) gave 11.0, 12.4, 15.7 and 9.3 mV on the schematic (build/dev/b1_pc), and the
largest move came within 30 ns of each entry. A 1 ns record at ss_1p08V_70C showed
out floating once the gate clamps closed, while MN_fn2_hold emptied fn2 in 50 ns and
MP_fp2_hold filled fp2 over 200 ns: through Cc_n out fell 15.6 mV before fp2 caught
up and left it 4.7 mV low. On the extracted core the held output fell 57 to 59 mV
at the three slow corners instead (build/dev/full1), because MP_ab, with vabp still
low on its 0.5 pF, drove gn to 0.7 V for a few nanoseconds as the gp clamp closed.
Attempts:

1. A transmission gate in MP_ab's drain, opened by en_i before ready falls: on the
   schematic 11.0, 12.3, 15.6 and 9.3 mV (build/dev/a1_pc), no change; on copies of
   the extracted decks the entry step fell from -57 to -59 mV to -2.1 to -3.8 mV.
   Kept, with an NMOS that holds MP_ab's drain at vss in power-down.
2. fp2 and fn2 shorted to each other in power-down instead of held at the rails, so
   that charge only moves between the two equal Cc: the entry moved out 0.4 to 0.6 mV
   at the three slow corners, but on release both output devices turned on hard from
   the middle level and out moved 500 to 640 mV at every corner (schematic,
   build/dev/a2_pc, a2_wh). Not kept.
3. Both holds at the same pace, MN_fn2_hold at 0.3/0.5 um: on the schematic the entry
   spike went and power_cycle gave 7.3, 8.5, 4.8 and 4.6 mV, now set at tt and
   ss_1p08V_0C by the release's dip (single-deck trials on copies of build/dev/b1_pc);
   on the extracted core it made no difference to the entry, which MP_ab set there.
   Kept.
4. The gate clamps also closed by en_i and enb_i, ahead of ready, since on the
   extracted core gp and gn still moved 0.1 to 0.2 V as the bias collapsed before the
   clamps closed and out rose 10 mV for 0.1 us: 9.0, 8.4, 7.1 and 15.1 mV, the entry
   at ff_1p32V_70C now 15 mV (copies of build/dev/g_ext). Not kept.

With 1 and 3 and the switch-over above, the extracted core gives 10.5, 10.1, 11.0 and
6.4 mV for power_cycle and 8.9, 9.4, 9.5 and 3.5 mV for wake_held (build/dev/full3).
The entry leaves out -1.6, +0.7, -1.0 and -3.6 mV off after a spike of 5 to 11 mV
that returns within 0.1 us; the largest deviation is now the release's dip, the one
recorded under Entering power-down, and the wake dip again, in which gn reaches its
level before gp and MN_out conducts first. power_cycle_excursion stays in
signoff/pending with these figures.

Waking under mismatch at ss_1p08V_0C
------------------------------------

**The bias-ready comparator oscillated instead of releasing.** The wake testbench
over 50 fixed-seed mismatch samples at ss_1p08V_0C on the extracted core (row
wake_up_mismatch_cold, ``signoff sim signoff/bomac.toml wake --corner ss_1p08V_0C
--samples 50 -j 8 --out build/dev/wmc_base``) never woke samples 1, 2 and 47: out
was still at 0.2 mV 40 us after the edge. In sample 1, bias_low sat at the ready
inverter's threshold and ready swung between 0.4 and 0.6 V at about 8 MHz, so the
gate clamps stayed half on and the timer never ran. MP_det's gate swung between
0.54 and 0.64 V while vbp stayed within a few millivolts of 0.61 V. The power_up
testbench (supply and reference ramped up in 1 us, en tied to vdd) hung the same
way in samples 1 and 2 of 20 (``signoff sim signoff/bomac.toml power_up --corner
ss_1p08V_0C --samples 20 -j 8 --out build/dev/pu_base``).

The cause was MP_det_pass, a 0.15/0.13 um PMOS that holds MP_det's gate at vbp
until the release. Its only gate drive is vbp itself, 0.61 V at ss_1p08V_0C, and
with its bulk on vdd the model gives it a threshold of 0.62 V there (one-off
operating points of the device alone, with 16 mV of threshold sigma from its
area). It barely conducted, so MP_det's gate followed bias_low through the gate-drain
capacitance and the comparator never decided. MP_upx_pass, which passes vbp to the
NMOS reference's switched units, was the same device. The wake rows ran without
mismatch, and the mismatch rows at this corner take the enabled operating point,
which a hanging sample still has, so no row had shown it.

The fix makes both pass devices 0.5/0.5 um. This kit's PMOS threshold falls with
length: with the bulk on vdd at ss_1p08V_0C it is 0.62 V at 0.15/0.13 um, 0.53 V at
0.15/0.5 um and 0.50 V at 0.5/0.5 um. Over tt, ss, ff, sf and fs at 1.08 and
1.32 V and 0, 27 and 70 C, with vbp from a lone 0.5/2 um diode at 100 nA (one-off
operating points), vbp now clears the threshold by 0.11 V at least (at
ss, 1.08 V, 0 C), against 15 mV short before, and the threshold sigma is 4.4 mV.
In the wake testbench itself at ss_1p08V_0C, with the model's threshold saved from
the transient until the release, vbp clears it by 109 mV for MP_det_pass and MP_upx_pass
without mismatch, and by at least 98.6 and 95.5 mV over the 50 samples of the row
(copies of the wake decks of build/dev/full5 with the saves added, one-off runs not
kept). The device's resistance at that point is about 100 kOhm. Off, it leaks 0.10 nA
into vbp at ff, 1.32 V, 70 C, against 0.19 nA before. A body tie (the pass device
in its own n-well on MP_det's gate) would have lowered the threshold by about 70 mV more,
and was not needed.

In a copy of the extracted netlist with only the two devices resized, every one
of the 50 samples woke, samples 1, 2 and 47 included, within 8.9 us (one-off runs
of the wake deck, not kept). The other devices keep their draws in that copy, but
not across a new drawing: the extraction numbers the devices afresh, and each seed
draws for them in that order, so sample N of the drawn fix is another sample than
sample N before it. On the drawn and extracted fix the row gives 7.44 to 8.88 us
over its 50 samples (``signoff run signoff/bomac.toml -j 8 --out
build/dev/full4``), and the power_up testbench 5.59 to 6.38 us over samples 1 to
20 (``signoff sim signoff/bomac.toml power_up --corner ss_1p08V_0C --samples 20
-j 5 --out build/dev/pu_fix1``). The bias start-up at ss_1p08V_0C moved from 6.9
to 7.6 us. With the two devices set back to 0.15/0.13 um in a copy of the new
extraction (a one-off run, not kept) it was 7.6 us as well, so the redrawn wiring moved it and not the
devices. It sets the 1 mV settling of vbpc after the switch-over, which a small
change of the step moves by a fraction of a microsecond.

Datasheet
---------

**The least en high level lay below VIH at 1.32 V and 0 C.** The datasheet gave
0.85 V, 30 mV above the largest VIH at the four locked corners. VIH rises with the
supply and falls with temperature, and no locked corner sits at 1.32 V and 0 C. A
review of the datasheet found VIH of 0.855 to 0.875 V at 1.32 V with ss and tt at
0 C and ss at 70 C, and a buffer that never woke with en brought slowly to 0.85 V
there (not rerun here). The datasheet now gives 0.7 VDD, the upper end of VIH in
the pin table.

**No capacitance was allowed for on ibias.** The pin is pulled to vss in
power-down, so the 100 nA reference recharges whatever hangs on it at every wake,
while the wake testbench drove the bare pin. With 0.5 pF from ibias to vss the
wake-up is 1.9 to 3.4 us longer at the four locked corners (10.0, 11.6, 11.4 and
8.6 us in ``signoff run signoff/bomac.toml -j 8 --out build/dev/full5``, against
7.3, 8.2, 8.5 and 6.7 us in build/dev/full4). The datasheet now allows at most
0.5 pF on ibias, and the wake testbench carries that much, so the wake-up, bias
start-up and wake_up_mismatch_cold rows are judged at it.
