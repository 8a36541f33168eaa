Design review
=============

The plan was reviewed before any circuit was drawn, and again later against the
specification alone. Each row below is a case that held for the plan, what was
changed, and the test or run that now covers it. Figures are from
``signoff run signoff/bomac.toml -j 5 --out build/lead/final`` of 2026-12-25,
with every row on the extracted core, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 30 10 32 28

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - The cascode compensation resonates with the load at a few MHz. At the
       first plan's 0.5 uA cascode branches, gm_c was under 2 gm1 and the gain
       margin near 0 dB, while the phase margin at the first unity crossing
       still read about 88 deg.
     - serious
     - gm_c at least 3 gm1: tail 1.16 uA, cascode branches 0.99 uA, Cc 10 pF.
       At tt gm_c / gm1 is 3.19 (doc/operating_point.rst). The loop bench
       reports the worst phase margin over every unity crossing and the worst
       gain margin over every -180 deg crossing.
     - Rows gain_margin and phase_margin (loop bench, 5 to 30 pF, every
       corner): worst 19.7 dB and 79.7 deg. With 20 mismatch samples at tt
       the gain margin at 5 pF stays at 18.9 dB or more (``signoff sim
       signoff/bomac.toml loop --corner tt --samples 20 --at cload=5e-12 --out
       build/lead/loopmc5``). The planted fault compensation
       (Cc_n returned to gn in the schematic and the layout script alike) is
       caught by phase_margin: 46.6 deg at ss_1p08V_0C, 30 pF, in the same
       run.
   * - The input pair leaves saturation with the inputs at 0 V at
       ff_1p32V_70C, and the bandwidth falls while the DC error stays small.
     - serious
     - Pair n-well on vdd, so the body effect lifts abs(Vgs) at 0 V. The fold
       nodes sit at the Vgs of a long foot diode (0.19 to 0.21 V at tt), with
       the sinks at gm/ID 18. The pair runs at L = 0.8 um in weak inversion
       rather than short L, for flicker noise.
     - Row input_range_ugb (icmr bench, UGB at 0 V and VDD - 0.65 V, every
       corner): worst 227.8 kHz at ss_1p08V_70C. doc/crossings.rst has the
       same row at the crossings.
   * - The budgets used gm/ID above the weak-inversion limit, and an output
       pair sized for it leaks 30 to 70 nA at ff_1p32V_70C.
     - serious
     - Every size is read from the kit sweep. The output pair runs at gm/ID 22
       to 23 at Iq (inversion coefficient above 0.1). MN_out is at
       L = 0.13 um, where this kit's NMOS leaks least (1.65 nA/um at
       ff_1p32V_70C and 1.32 V, against 11 nA/um at 0.5 um), and PMOS
       switches keep vdd off the long NMOS mirrors.
     - sizing/gmid.py writes the off-current per um at Vgs = 0 and
       abs(Vds) = 1.32 V for every L and corner. Row idd_powerdown (pd bench,
       out swept from 0 V to VDD, every corner): worst 13.5 nA at
       ff_1p32V_70C.
   * - A sink smaller than the tail cuts one cascode branch off during slewing
       and starves the slew current.
     - minor, serious with the first case
     - Sinks at 1.56 uA against a 1.16 uA tail, 0.40 uA above it.
     - Row wake_up (wake bench, every corner): worst 8.15 us at ss_1p08V_70C
       against 20 us.
   * - The follower driving 20 kOhm at the low end of its range sinks 22 uA,
       which raises gm_out and the resonance frequency, and no margin row
       looked at that state. With 2 um NMOS cascodes, kept for a while to
       raise the DC gain, it had a gain margin of 2.2 dB at tt with 5 pF.
     - serious
     - The loop bench also opens the loop with 20 kOhm to VDD/2 and the
       output at 0.15 V and at VDD - 0.65 V, and the margin rows take the
       worst of the three states. The cascodes went back to L = 0.5 um.
     - Rows gain_margin and phase_margin, and the project rows
       gain_margin_20k and phase_margin_20k: worst loaded gain margin 19.7 dB
       (tt, 5 pF, out at 0.15 V).
   * - An AC loop gain cannot show a right-half-plane pole, so an unstable
       inner compensation loop could still report good margins.
     - serious
     - In every state the loop bench also steps the follower by 10 mV with a
       5 ns time step. The post step fails the run when the ringing in the
       last quarter of the record is not under half that in the second quarter
       (or under 10 uV).
     - Loop bench at every corner and load; tests/test_benches.py
       (a growing step in any state fails the run) and tests/test_transient.py.

Review of the first cut
-----------------------

The first cut met every binding row at the four corners. A later review ran its
testbenches at the crossings and with mismatch at tt, and found the faults below.

.. list-table::
   :header-rows: 1
   :widths: 30 10 32 28

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - ``signoff sim signoff/bomac.toml iq --corner tt --samples 50`` gave 4.53
       to 10.38 uA (sigma 1.02 uA), so some samples broke the 8 uA limit. The
       class-AB loop was set by four minimum-length devices (MN_d1, MN_d2 at
       0.26/0.13 um, MN_ab at 0.52/0.13 um, MN_out at 2.08/0.13 um).
     - serious
     - Each device of the NMOS loop now tracks its partner at one L with more
       area: MN_d1 2.08/0.13 um against MN_out 4.16/0.13 um, MN_d2 1/1 um
       against MN_ab 8/1 um. A switch on the gn side of MN_ab opens it in
       power-down, because the long device leaks.
     - Project row idd_active_mismatch (iq bench, 50 samples at tt, every
       sample at most 8 uA): 4.77 to 6.46 uA. Row idd_powerdown: worst
       13.5 nA at ff_1p32V_70C.
   * - MP_ref, MP_bnc and the tail used a 0.4167 um finger and MP_nstack
       0.8333 um, off the drawing grid, where the PCells draw a finger without
       contacts. The tail ran 16% above its design current because the PMOS
       reference's NMOS mirror sat at 0.77 V against its diode's 0.25 V.
     - serious
     - Every W and L is on the grid, with fingers in whole 10 nm. The NMOS
       reference is cascoded (MN_refc over MN_ref, MN_ref_cas over
       MN_ref_mir), so the mirror's drain follows its diode. The PMOS units
       are 0.5 um by 2 um: MP_tail 12 of them, MP_nstack 2.
     - doc/operating_point.rst (``python3 sizing/operating_point.py``): tail
       1.205 uA at tt against 12 times the 100 nA reference. Rows wake_up and
       bias_startup: 8.15 and 8.22 us.
   * - The fold nodes sit at the sinks' Vdsat at ff_1p32V_70C, which cost
       about 2 mV of systematic offset (follower error 3.0 mV against 1.2 mV
       at tt) and 11 dB of DC gain.
     - serious
     - The foot diode that sets the NMOS cascode bias was shortened in W to
       1.2/6 um, so the fold nodes rise at the fast corner. The window at
       ff_1p32V_70C is too narrow for every device to keep 50 mV above Vdsat
       (doc/failures.rst, "Fold-node margins at ff_1p32V_70C"), so this item
       stays open in signoff/pending with the worst margins.
     - doc/operating_point.rst at the four locked corners: every signal-path
       device at least 50 mV above Vdsat at ss_1p08V_0C, and at least 48 mV at
       tt (MN_cas2). Follower error at ff_1p32V_70C 2.76 mV and DC gain
       72.4 dB. Open in signoff/pending (fold_margin); now judged by the row
       vds_margin_mv (Room for the signal path, below).
   * - ``make check`` in a fresh clone stopped with "No module named pytest".
     - serious
     - ``make check`` builds build/venv from requirements.txt itself, and
       .ci/run only installs the system packages and calls it.
     - .ci/run on a clean clone with an empty HOME.

Review of the floorplan
-----------------------

Before the core was drawn, the specification, the architecture and the
floorplan (doc/layout.rst) went to a reviewer who had no part in them. The
reviewer read those, the six SPICE files and the operating-point table, and ran
the loop testbench at tt on copies of the schematic with changed wire loads.
Ten faults were reported, two of them serious.

.. list-table::
   :header-rows: 1
   :widths: 30 10 32 28

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - Capacitance on gp and gn costs about 0.14 dB of gain margin per fF:
       60 fF on each took the gain margin at tt with 5 pF from 18.3 to
       12.2 dB, while 110 fF on fn2 changed nothing. The floorplan gave the
       gate nodes no budget, and its shield wires would have added to them.
     - serious
     - A budget of 30 fF on each gate node. Everything that touches gp and gn
       (output pair, floating pair and switch, MP_cas2, MN_cas2, gate clamps)
       sits in the output column, with 1 um spacing instead of shields.
     - Extracted capacitance (doc/layout.rst): gp 13.2 fF, gn 12.0 fF. Rows
       gain_margin and gain_margin_20k on the extracted core: worst 19.7 dB,
       against 19.9 dB on the schematic. The first drawn core had 10.7 dB;
       doc/failures.rst tells how.
   * - The matched rows were drawn as one diffusion. In the pair row the
       boundary between an A and a B finger is a drain of two nets, and a
       dummy at a row's end shares a live drain, where it leaks 1.1 nA at
       ff_1p32V_70C (eight of them on fn1: about 0.5 mV of offset) and LVS
       sees a device the schematic does not have.
     - serious
     - The diffusion is broken between finger pairs and beside every
       one-finger device, and every dummy has its own diffusion with gate,
       source and drain on its rail.
     - LVS of bomac_core (``signoff run signoff/bomac_core.toml -j 5 --out
       build/lead/finalcore``): match, with the dummies dropped as shorted.
       Row offset_sigma on the extracted core: 0.82 mV.
   * - The out port was both on the right edge and on Metal2 at the bottom,
       where it would meet the vss rail; vdd and vss had no pins.
     - minor
     - A port table in doc/layout.rst: out on Metal3 at the right edge, the
       supplies on their Metal2 rails.
     - LVS of bomac_core (port labels).
   * - Strap widths were not given, and MN_out sinks up to 0.85 mA, five
       times what a minimum Metal1 wire may carry.
     - minor
     - out and the output pair's straps at least 1 um on Metal1 or 0.5 um on
       Metal2, rails 3 um.
     - Drawn in layout/bomac.py; no current-density check is run.
   * - The capacitors' top plates (fp2, fn2) are exposed on TopMetal1; a chip
       wire crossing one couples about 12 fF into a cascode source.
     - minor
     - The macro is a routing blockage on every metal (doc/layout.rst).
     - None; a rule for the chip's integration.
   * - The top row as planned was about 204 um wide, and the sink array's row
       count was not given.
     - minor
     - The mirror in two rows of six, the NMOS array in four rows with equal
       counts of each sink.
     - The drawn core's area (bomac.area_um2): 23,448 um², 178.6 um by
       131.3 um, with the NMOS array as one row of upright fingers; 27,787
       um², 178.6 um by 155.6 um, since the ready block and the Schmitt
       enable were drawn (``signoff run signoff/bomac_core.toml -j 6 --out
       build/lead/core4``).
   * - Nine devices (switches and clamps) had no place, and several of them
       sit on gp and gn.
     - minor
     - Each is placed beside the node it clamps, and en_i and enb_i enter the
       output column on one branch away from the gate nodes.
     - LVS of bomac_core.
   * - The class-AB loop's units differed in finger width (MP_d1 2 um against
       4 um fingers of MP_out), and a stack beside its output device puts a
       gradient straight into Iq.
     - minor
     - MP_out and MP_ab in 2 um fingers, MN_ab in 1 um fingers, each stack
       device at the centre of the device it copies.
     - Row idd_active_mismatch on the extracted core: 4.77 to 6.46 uA.
   * - The wire-load cards in bomac.spice would have been seven extra devices
       for LVS.
     - minor
     - Removed; the extraction carries the wiring.
     - LVS of bomac_core.
   * - fp2 and fn2 cannot stay on Metal1 and Metal2, because the top plates
       are on TopMetal1.
     - minor
     - Each top plate comes down by a via stack beside its bottom plate, at
       least 0.6 um from it (M5.f).
     - DRC of bomac_core.

Review of the circuit's edges
-----------------------------

A review of the drawn core ran testbenches of its own at the four corners and
found the faults at the circuit's edges below (the first four rows). The new
enable input, bias-ready detector and soft start then went, as schematics, to a
reviewer who had no part in them, with the specification and the architecture.
That reviewer ran the schematic at the four corners, with mismatch at
ss_1p08V_0C and at the sf and fs crossings, and reported the remaining rows (runs
under build/review/, not kept). Extracted figures are from ``make check`` of
2026-12-25, whose sign-off run is in build/signoff/bomac.

.. list-table::
   :header-rows: 1
   :widths: 30 10 32 28

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - ``make`` in a fresh clone stopped on a missing build/model/bomac.osdi,
       because the follower target did not build the model that
       signoff/bomac.toml loads.
     - serious
     - The follower target depends on the model, as every other target that
       runs signoff already did.
     - ``make`` and ``make check`` in a fresh clone with an empty HOME, and
       .ci/run on a clean clone.
   * - en held at 0.6 V drew 10.96 uA at ff_1p32V_70C and a slow ramp 21.3 uA,
       because the first inverter of the enable conducted through both devices
       and left the part half on.
     - serious
     - A Schmitt trigger in which every path from vdd to vss runs through a
       long device gated by en (spice/bomac_enable.spice).
     - Row idd_en_level (en_level bench, 15 levels up and down and slow ramps):
       worst 7.42 uA at ff_1p32V_70C. VIH 0.73 to 0.82 V and VIL 0.31 to
       0.46 V, hysteresis 363 to 442 mV over the corners.
   * - From an output held at 0.41 V the gate clamps let go while the bias was
       still coming up, and out reached 0.44 V 4 us after en rose at
       ss_1p08V_70C.
     - serious
     - The clamps release on ready, from a current comparator between a vbn
       copy and a vbp copy, and the floating pair turns on slowly through 0.5 pF
       on vabp and vabn. fp2 and fn2 are held at the rails while disabled.
     - Row wake_held_excursion: 10.6 mV at tt and 8.7 to 20.5 mV elsewhere on
       the extracted core, 97 mV before the change, and 3.6 mV at tt, 5.6 mV at
       ss_1p08V_0C, 3.7 mV at ss_1p08V_70C and 0 at ff_1p32V_70C since the
       fold-node bias tracks the sinks' Vdsat (``make check`` of 2026-12-25).
       Those figures start from an output that the entry kick has left 25 to
       29 mV low; with the entry cured the wake alone dips 6.0, 6.1, 5.2 and 0
       mV (build/dev/ext_pab, 2026-12-26). Open in signoff/pending after the
       attempts recorded in doc/failures.rst, which also give its causes.
       Fault wake_sequence.
   * - Making the release wait for the bias puts bias start-up and slewing in
       series, and the bias took 7.0 to 8.2 us against its 6 us budget.
     - minor
     - ibias enters one small diode, so vbp comes up first, and MP_up drives
       400 nA into four fingers of the sinks' reference, four times the old
       charging current on vbn.
     - wake bench at every corner: bias_us 4.2 to 5.8 us, wake_us 6.4 to 8.1 us
       (``make check`` of 2026-12-25).
   * - Reviewer: the held-output wake misses 4 mV at three corners (24.8 mV at
       ss_1p08V_0C on the schematic), and no row judged it.
     - serious
     - The row wake_held_excursion was added with the bench. Not cured. Its
       two causes, found since (doc/failures.rst): fp2 and fn2, held at the
       rails, return through Cc by amounts that differ by V(fn2) -
       Vsd(MP_mir2), -47 to +95 mV over the corners, which the fold-node bias
       sets; and with that charge balanced by an ideal source, gn overshoots
       as the floating pair turns on (15 mV at tt). The NMOS cascode bias now
       tracks the sinks' Vdsat, which brings V(fn2) - Vsd(MP_mir2) to +15 to
       +26 mV and cures the first cause (Room for the signal path, below).
     - Row wake_held_excursion, open in signoff/pending at ss_1p08V_0C.
   * - Reviewer: ready rises with the sinks at 73 to 76% of their final
       current, below the tail's 1.2 uA.
     - serious
     - None yet. A later trip point asks for a closer ratio than 6 sigma of
       the comparator's matching allows, and a part that never wakes is worse.
     - Row wake_held_excursion (open).
   * - Reviewer: a power-down of 20 ns to 5 us moves the output by about 30 mV
       at ff_1p32V_70C.
     - serious
     - Since measured by the power_cycle testbench and cut from 36 to 43 mV to
       6 to 11 mV (Power transitions, below).
     - Row power_cycle_excursion; open in signoff/pending.
   * - Reviewer: holding fp2 and fn2 at the rails moves the held output on
       entering power-down, by -17 mV at ss_1p08V_0C.
     - minor
     - Measured since on the extracted core, the held output falls 25 to 29 mV
       at the three slow corners, and most of it is not fp2 and fn2: MP_ab
       drives gn to 1 V while the gp clamp closes (doc/failures.rst, Entering
       power-down, and the wake dip again). A switch in MP_ab's drain path cuts
       it to 2.9 to 4.4 mV, but every form of it tipped the enabled operating
       point at ss_1p08V_0C into a transient operating point until case 25 was
       cured. A transmission gate in MP_ab's drain now cuts the step to -3.6 to
       +0.7 mV (Power transitions, below).
     - wake_held prints entry_kick_mv and entry_step_mv at every corner
       (``signoff sim signoff/bomac.toml wake_held --out build/dev/ext_head``:
       -28.6, -25.3, -29.1 and -7.2 mV at ss_1p08V_0C, tt, ss_1p08V_70C and
       ff_1p32V_70C, then); now 0.7, -1.6, -1.0 and -3.6 mV (build/dev/full3),
       and row power_cycle_excursion.
   * - Reviewer: the en_level bench stops at the turn-on on the schematic at tt
       and ss_1p08V_0C, with too small a time step on ibias.
     - minor
     - None on the schematic. The step collapses as the comparator's output
       crosses its inverter's threshold at the en_i edge (build/dev/base). On
       the extracted core, whose wiring loads ibias, it runs at every corner.
     - ``signoff sim signoff/bomac.toml en_level --schematic --corner
       tt,ss_1p08V_0C --out build/dev/enl``; open in signoff/pending.
   * - Reviewer: the release is a live comparison, so a 1 us dip of the bench
       reference clamped the gates again and moved out by 63 mV.
     - minor now
     - Since the bench start of case 25, a latch: once the switch-over timer has
       run, MN_det_hold holds bias_low low until en falls and the detector
       stops (Power transitions, below). Every latch tried before stopped the
       enabled operating point converging at ss_1p08V_0C (doc/failures.rst).
     - No testbench yet dips the reference after the release; open in
       signoff/pending (wake_release_hold).
   * - Reviewer: VIL is 0.285 VDD at fs, 1.08 V, 0 C, and the power-down
       current at ff_1p32V_70C rises with en to 78 nA at 0.33 V.
     - minor
     - None yet. The pd bench holds en at 0 V.
     - Open in signoff/pending.
   * - Reviewer: the follower's systematic offset at ff_1p32V_70C is -2.4 mV.
     - minor
     - None. It was there before these changes, and the follower rows hold
       (2.94 mV worst against 5 mV).
     - Rows follower and input_range.

Power transitions
-----------------

A review of the extracted core for duty-cycled use reported the cases below
(design review, cases 25 to 27, 30 and 33). Extracted figures are from ``signoff run
signoff/bomac.toml -j 8 --out build/dev/full3`` of 2026-12-26 unless a row names
another run; doc/failures.rst (The wake's current and short power-downs) gives the
attempts behind each fix.

.. list-table::
   :header-rows: 1
   :widths: 30 10 32 28

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - Case 25: at ss_1p08V_0C, mismatch samples lost the enabled operating point
       and fell back to a transient operating point (3 of 16 in wake_held, 3 of
       20 in iq, 6 of 20 in the loop at 30 pF), so the loop's margins under
       mismatch could not be shown at the cold corner.
     - serious
     - The stepping paths pass through states with no bias, where the bias-ready
       comparator and its clamps sit between their levels and the solution folds
       (doc/failures.rst, The enabled operating point at ss_1p08V_0C under
       mismatch, with the circuit changes tried). The benches that need the
       enabled operating point (iq, loop) first settle the same circuit, sample
       and corner for 30 us from rest with en low for its first microsecond, and
       start the operating point from nodesets of every node
       (benches/start.spice); it then converges by itself as a DC solution. The
       decks that start with en low take the same file's nodesets at their
       defaults, the power-down levels, since the switch-over and latch below made the
       power-down operating point at ss_1p08V_0C fall back as well.
     - Row idd_active_mismatch_cold (iq, 50 samples at ss_1p08V_0C): every sample
       gives a value, 4.28 to 5.57 uA. ``signoff sim signoff/bomac.toml loop
       --corner ss_1p08V_0C --samples 20 --at cload=30p -j 8 --out
       build/dev/loop_cold20b``: every sample gives its margins, phase margin
       78.7 deg and gain margin 19.5 dB at worst, 81.8 deg and 29.7 dB with 20
       kOhm, UGB 269 to 302 kHz. The other benches with an enabled operating
       point (iout, offset, follower, icmr, noise, wake_held, power_cycle,
       model, vds_margin) do not use the start and are not run under mismatch at
       ss_1p08V_0C.
   * - Cases 26 and 30: the detector draws 300 nA at all times and the NMOS
       reference runs at 400 nA, so idd_active at tt rose from 5.33 to 6.00 uA.
     - serious
     - A timer (50 nA into 32 um2 of NMOS gate) runs once the clamps release and
       then switches three of the reference's four PMOS units and three of its
       four NMOS fingers out together: the fingers, a diode of their own, leave
       vbn through a switch that carries only their mismatch with the units,
       and then the units' gate goes from vbp to vdd. The detector latches its
       release and stops: MN_det's gate leaves vbn, MN_det_hold holds bias_low,
       and MP_det's gate goes from vbp to vdd. No channel changes its charge on
       vbn or vbp, which a first form on the extracted core did.
     - Row idd_active_budget: 5.40 uA at tt (5.33 uA before the detector, 6.00
       uA with it); idd_active_mismatch 4.78 to 6.33 uA over 50 samples at tt.
       The detector's current after the release is MP_det's leakage with its
       gate at vdd. Reported at every corner: bias start-up 7.3, 6.9, 7.8 and
       7.7 us, above the 6 us budget (open in signoff/pending); wake-up 7.3,
       8.3, 8.4 and 6.6 us; loop margins at every corner and load 79.6 deg and
       19.5 dB at worst, against 79.7 deg and 20.2 dB before (``make check`` of
       2026-12-25). With the
       switch-over held off in copies of the extracted netlist, wake_held gave
       8.9, 9.9, 9.5 and 3.5 mV against 8.9, 9.4, 9.5 and 3.5 mV with it, and
       the bias start-up 5.2 to 6.2 us.
   * - Cases 27 and 33: short power-downs of 0.2, 1 and 5 us move a held output
       by 36 to 43 mV, and at the end of a 5 us off window it sits 25 to 28 mV
       low.
     - serious
     - The power_cycle testbench measures it. On entry, MP_ab's drain reaches gn
       through a transmission gate that opens as en_i falls, before the gp clamp
       closes, and MN_fn2_hold at L = 0.5 um moves fn2 at fp2's pace. The
       release's dip is not cured.
     - Row power_cycle_excursion: 10.5, 10.1, 11.0 and 6.4 mV at tt,
       ss_1p08V_0C, ss_1p08V_70C and ff_1p32V_70C, the same for each off time;
       at the end of the 5 us window out sits -3.6 to +0.9 mV off. Missed after
       four recorded attempts; open in signoff/pending.
   * - Waking under mismatch at ss_1p08V_0C: 3 of 50 samples never released.
     - serious
     - MP_det_pass and MP_upx_pass at 0.5/0.5 um, with 0.11 V of drive at least.
     - Row wake_up_mismatch_cold: 10.9 to 12.6 us with 0.5 pF on ibias
       (build/dev/full5).
   * - Reviewer: the datasheet's en high level of 0.85 V lies below VIH at 1.32 V,
       0 C, and no ibias capacitance is given.
     - minor
     - 0.7 VDD; at most 0.5 pF on ibias.
     - Wake rows at 0.5 pF on ibias (build/dev/full5).

Room for the signal path
------------------------

The design review's cases on the fold nodes (the sinks in triode at
ff_1p32V_70C) and on the PMOS cascodes were taken up with a row that measures
every signal-path device. The command testbench vds_margin takes the operating
point of the follower at 0.4 V on the extracted core at each corner and prints
the least Vds - Vdsat over the input pair, sinks, cascodes, top mirror, floating
pair and output pair, and the row vds_margin_mv asks for 50 mV. Extracted figures
are from ``make check`` of 2026-12-25 (build/signoff/bomac), the schematic ones
from doc/operating_point.rst, which comes from the same code.

.. list-table::
   :header-rows: 1
   :widths: 30 10 32 28

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - At ff_1p32V_70C the fold nodes sat at the foot diode's Vgs, 0.13 to
       0.16 V, against the sinks' Vdsat of 0.15 V: MN_sink2 was 18 to 20 mV
       into triode, and the DC gain fell to 71.5 dB there.
     - minor
     - The NMOS cascodes are biased from one long diode at about 60 times
       their current density, so the fold nodes sit at a difference of two
       Vgs, 0.16 to 0.22 V at every corner and 20 to 70 mV above the sinks'
       Vdsat. MN_out went from W/L 32 to 18 to give MN_cas2 room above them.
     - Row vds_margin_mv, with the NMOS side at 15 mV or more (MN_cas2 at
       ff_1p32V_70C). DC gain at ff_1p32V_70C 77.8 dB against 71.5 dB, and
       follower error there 1.84 mV against 2.94 mV, both before from the
       previous ``make check`` (72.4 dB and 2.76 mV in earlier sign-off runs).
       Open in signoff/pending.
   * - The PMOS cascodes cannot keep 50 mV while gp sits one Vsg(MP_out)
       below vdd: Vsd(MP_cas2) = Vsg(MP_out) - Vsd(MP_mir2), and Vsd(MP_cas1)
       = Vsg(MP_mir) - Vsd(MP_mir), 0.111 and 0.119 V at ff_1p32V_70C.
     - serious
     - MP_bpc at 2.5 um splits the room evenly between the top mirror and
       the cascodes. Raising Vsg(MP_out) with a shorter or narrower device
       took the floating pair into triode at ss_1p08V_0C, where the 1.08 V
       supply carries both output Vgs and the floating pair's Vds, and the
       mirror at a higher density gained nothing (doc/failures.rst, three
       attempts).
     - Row vds_margin_mv: 10.1 mV at ff_1p32V_70C, 32 mV at tt, 43 mV at
       ss_1p08V_0C and 49 mV at ss_1p08V_70C, each on MP_mir2, and 20.7 to
       34.6 mV over 20 mismatch samples at tt (build/dev/vdsmc). Open in
       signoff/pending.
   * - With MN_out at W/L 9, sinking 20 uA into 20 kOhm at ss_1p08V_0C left
       the floating pair 15 mV of Vds, and the operating point of the loop
       testbench there fell back to a transient operating point.
     - serious
     - MN_out at W/L 18, where the floating pair keeps 51 mV in that state.
       The vbnc diode is 0.15/21 um, at which every testbench converges at
       ss_1p08V_0C (doc/failures.rst).
     - Rows ugb, phase_margin and gain_margin at ss_1p08V_0C, and
       input_range there.

Planted faults
--------------

Each planted fault is a patch under tests/faults/ that signoff applies to a copy of
the tree, builds with ``make gds``, and runs against the row it names. Every one of
them changes the schematic and the layout script alike, except layout_pair, which
must be caught by LVS.

.. list-table::
   :header-rows: 1
   :widths: 22 30 16 32

   * - Fault
     - Slip
     - Caught by
     - Figure with and without the slip
   * - compensation
     - Cc_n returned to gn, the gate of MN_out, instead of fn2
     - phase_margin
     - 46.6 deg at ss_1p08V_0C, 30 pF, against 79.7 deg worst without it.
   * - tail
     - MP_tail, the first stage's tail mirror, with six of its twelve fingers
     - ugb
     - Transistors: 118.2 kHz at ss_1p08V_70C against 228.3 kHz, and 150.7
       against 289.7 kHz at tt. The model follows: 117.9 against 228.0 kHz at
       ss_1p08V_70C, 150.5 against 290.6 kHz at tt, and 147.0 against 282.7 kHz
       at ss_1p08V_0C.
   * - layout_pair
     - the last finger of the input pair drawn as MP_in1 instead of MP_in2,
       in the layout script alone
     - lvs
     - LVS mismatch (bomac_core.toml).
   * - wake_sequence
     - the gate clamps of gp and gn released by en_i and enb_i again, before
       the bias is up
     - wake_held_excursion
     - Not yet shown: the row already misses at three corners without it, so
       the fault stands in signoff/pending.

The faults' transistor figures come from ``signoff run signoff/bomac.toml -j 3 --out
build/lead/final9``, which reports both caught (the tail fault's figures at every
corner are in its folder build/lead/final9/faults/tail), and the unfaulted figures
from the same run. The model's figures come from ``signoff sim signoff/bomac.toml
model -j 3 --out build/lead/tailmodel`` in a patched copy of the tree
(build/lead/tailcopy, at commit cf60a42 with the patch applied) and from the model
testbench of final9. In copies of the tree with each patch applied
(build/lead/lvs_compensation and build/lead/lvs_tail), the layout script and
``signoff extract signoff/bomac_core.toml`` matched the patched layout to the
patched schematic, so LVS passes and the extracted core carries the slip (X7 on gn,
and six tail fingers against twelve). All of these runs are of 2026-12-25. At
ff_1p32V_70C the patched transistors did not wake up within the wake testbench's 45
us record (0.394 V at its end, against 0.4 V +- 4 mV), so the model testbench
stopped there and printed nothing at that corner. The slip also cuts the DC gain by
6 to 9 dB and halves the slew rate (0.054 against 0.109 V/us at tt).
