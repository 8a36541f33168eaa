Design review
=============

The plan was reviewed before any circuit was drawn, and again later against the
specification alone. Each row below is a case that held for the plan, what was
changed, and the test or run that now covers it. Figures are from
``signoff run signoff/bomac.toml`` of 2026-12-25 on the schematic.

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
       corner): worst 19.5 dB and 80.7 deg. The planted fault compensation is
       not built yet.
   * - The input pair leaves saturation with the inputs at 0 V at
       ff_1p32V_70C, and the bandwidth falls while the DC error stays small.
     - serious
     - Pair n-well on vdd, so the body effect lifts abs(Vgs) at 0 V. The fold
       nodes sit at the Vgs of a long foot diode (0.19 to 0.21 V at tt), with
       the sinks at gm/ID 18. The pair runs at L = 0.8 um in weak inversion
       rather than short L, for flicker noise.
     - Row input_range_ugb (icmr bench, UGB at 0 V and VDD - 0.65 V, every
       corner): worst 211 kHz at ss_1p08V_70C. The crossing run at 0 V input
       is still open.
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
       out swept from 0 V to VDD, every corner): worst 12.5 nA at
       ff_1p32V_70C.
   * - A sink smaller than the tail cuts one cascode branch off during slewing
       and starves the slew current.
     - minor, serious with the first case
     - Sinks at 1.56 uA against a 1.16 uA tail, 0.40 uA above it.
     - Row wake_up (wake bench, every corner): worst 8.7 us at ss_1p08V_70C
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
       gain_margin_20k and phase_margin_20k: worst loaded gain margin 19.5 dB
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
       sample at most 8 uA): 4.95 to 6.76 uA in ``signoff run
       signoff/bomac.toml -j 4 --out build/lead/full`` of 2026-12-25. Row
       idd_powerdown: worst 13.4 nA at ff_1p32V_70C in the same run.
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
       bias_startup in the full run above: 7.83 and 7.71 us.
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
       device at least 50 mV above Vdsat at tt and ss_1p08V_0C. Follower error
       at ff_1p32V_70C 2.76 mV and DC gain 74.3 dB in the full run above.
   * - ``make check`` in a fresh clone stopped with "No module named pytest".
     - serious
     - ``make check`` builds build/venv from requirements.txt itself, and
       .ci/run only installs the system packages and calls it.
     - .ci/run on a clean clone with an empty HOME.
