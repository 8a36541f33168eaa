Verilog-A model
===============

model/bomac.va is a behavioural model of BOMAC for OpenVAF, with the same seven
pins as the drawn cell. We use it for records too long to run on the transistors
(doc/records.rst) and as the view a system designer simulates. It is continuous in
time, with no events, because OpenVAF compiles cross, timer, transition, idtmod and
absdelay but gives wrong results with them. `make model` compiles it into
build/model/bomac.osdi, and signoff loads that file through the ``osdi`` key of
signoff/bomac.toml. model/bomac.spice wraps it as a subcircuit named bomac, so any
testbench of the amplifier runs on the model once the card is included.

Equations
---------

The model is the amplifier reduced to its two gain nodes. The input pair drives the
gate node with

    i1 = b · Islew · tanh(gm1 · (V(inp) − V(inn)) / Islew)

so it gives gm1 for small signals and the tail current when it slews, with separate
Islew for rising and falling steps. The gate node has the first stage's resistance
r1 and capacitance c1. The compensation current cc · dV(out)/dt is drawn from out
and returned to the gate node, as the cascodes return it from fp2 and fn2, so there
is no feedforward zero. The output stage is a class-AB pair, whose two currents
keep their product while their difference drives the load, so it turns the gate
voltage into

    iout = b · (2 · Iqo · sinh(−gmo · V(gate) / (2 · Iqo)) − (V(out) − VDD/2) / ro)

Its gm is gmo at rest and rises as sqrt(1 + (iout / 2·Iqo)²) with the load current,
which is the model's main nonlinearity in the follower. The current is limited
softly, through a tanh, on each side to b · Imax · (1 − exp(−headroom / Vknee)),
where the headroom is the distance from out to the rail it drives towards. That one
expression gives both the current limits and the output swing. In the unity-gain
loop with a load CL this is a two-pole loop gain

    T(s) = gm1 · r1 · gmo · ro / (1 + s·b1 + s²·b2)
    b1 = r1 · ro · (gmo · cc + (CL + cc) / r1 + c1 / ro)
    b2 = r1 · ro · (CL + cc) · c1

with the gain-bandwidth gm1/cc and the second pole near gmo · cc / ((CL + cc) · c1).

The supply draws b · Iq + (1 − b) · Ipd, and the output current comes from vdd when
it is sourced and returns to vss when it is sunk. The bias state b follows en
through a first-order lag, tau · db/dt + b = on(en), where on(en) is a smooth step
at VDD/2 and tau is tau_wake while en is high. While en is low, tau is tau_sleep,
0.1 us, because the enable clamps every bias gate at once. In the eight enable
cycles that doc/records.rst runs on the transistors, they take 4.5 to 6 us to wake
whatever the length of the power-down before, and the model wakes 0.1 to 2.5 us
sooner than they do after a power-down. The tail current, gm1, the output stage and
the quiescent current all scale with b, so the model wakes up as the bias network
comes up, and with b at zero the output floats on its capacitance and a 1 TOhm leak.
The inputs carry the pair's input capacitance cin, and ibias is a resistor that
draws the 100 nA reference at its measured voltage.

The model has no offset, no noise and no temperature term. Its parameters are taken
at each corner instead, and the records add the transistors' noise with a seeded
source at the input.

Parameters from the transistors
-------------------------------

The model testbench (``model`` in signoff/bomac.toml, bomac_meas/model.py) runs the
transistor circuit at each corner, on the extracted core, and reads every parameter
from those runs, and nothing is kept between runs. A few values are typed into
model/bomac.va instead, because no block run shows them or they only keep the
equations well behaved: tau_sleep (0.1 us), the 20 mV width of the enable's step
(ven_width), the 1 TOhm leak on the floating output (gfloat), and a bound of 20 on
the sinh argument of the output stage, which only an overdriven gate node reaches.
The MIM capacitors' fringe, 40 aF per um of edge, is the kit's constant.

=================  ==========================================  =====================================
Parameter          Run                                         Reading
=================  ==========================================  =====================================
A0, p1, p2         loop testbench, unity-gain loop, 20 pF      DC gain, the 3 dB frequency and the
                                                               -135 deg frequency of T(f), solved
                                                               exactly for two poles
gmo, ro            model_stage, v(out)/v(gp) in the loop       the stage gain at 0.01 Hz and at
                                                               A0 · p1 with CL + cc on out
gm1, r1, c1        from A0, p1, p2, gmo, ro, CL and cc         the loop-gain equations above
Iqo                loop testbench, out at 0.15 V sinking       the rise of gmo that the DC gain
                   into 20 kOhm to VDD/2                       with the load implies
cc                 the netlist's two MIM capacitors on out     the corner's area density and the
                                                               kit's fringe
cin                model_stage, current into inn               susceptance at 10 kHz
Islew up, down     model_tran, 0.25 V steps                    20 to 80 % slope times cc
Imax, Vknee        model_stage, out held 0.15 V and 0.3 V      the exponential knee through both
                   from each rail, 50 mV overdrive             currents
Iq, Ipd, rbias     model_tran                                  supply current awake and asleep,
                                                               reference voltage
tau_wake           wake testbench, 0.5 pF on ibias             area above the slowest bias gate's
                                                               normalised rise after the en edge
=================  ==========================================  =====================================

The readings agree with the transistors' operating point at tt (doc/operating_point.rst,
schematic). The model's gm1 is 18.6 uS against 18.5 and 18.9 uS for the two input
devices, and its gmo is 71.5 uS against 72.6 uS for MP_out and MN_out together.

The card is written into the run folder as bomac_model.spice, with every value in
parameters.json beside it. The bench then runs the model in the loop testbench and
in model_tran, and prints its figures beside the transistors'.

Agreement
---------

From the model testbench in ``signoff run signoff/bomac.toml -j 8 --out
build/dev/full5`` of 2026-12-26, on the extracted core. The row model_ugb holds
the model's unity-gain bandwidth within 15 % of the transistors' at every corner.

The close agreement on UGB is partly built in. A0 and p1 are carried over from the
transistors, so the gain-bandwidth A0 · p1 is too, and the row mainly checks the
fit, the Verilog-A and how much the poles lumped into p2 move the unity crossing.

Each cell gives the model's figure, then the transistors'. The unloaded DC gain,
Iq and the power-down current are parameters taken over unchanged, so they agree
by construction (82.0 dB, 5.40 uA and 1.18 nA at tt). The others come out of the model's own runs. A0 sink and A0 source
are the loop testbench's DC gains with 20 kOhm to VDD/2 and the output at 0.15 V
and at VDD - 0.65 V.

============  =============  =========  ===========  =============  =============  ============  ==============
Corner        UGB (kHz)      Error (%)  PM (deg)     Slew (V/us)    Wake (us)      A0 sink (dB)  A0 source (dB)
============  =============  =========  ===========  =============  =============  ============  ==============
tt            290.9 / 290.1  0.26       81.9 / 80.8  0.102 / 0.109  9.42 / 10.02   65.7 / 65.5   55.9 / 57.5
ss_1p08V_0C   282.7 / 283.9  0.44       80.6 / 80.7  0.094 / 0.099  10.54 / 11.63  67.9 / 67.8   58.7 / 63.2
ss_1p08V_70C  228.0 / 228.5  0.22       81.9 / 81.7  0.087 / 0.095  10.83 / 11.36  63.5 / 63.3   55.2 / 59.1
ff_1p32V_70C  286.4 / 284.8  0.56       81.9 / 80.3  0.108 / 0.117  8.47 / 8.58    62.4 / 62.1   52.9 / 57.4
============  =============  =========  ===========  =============  =============  ============  ==============

The two-pole fit puts every pole above p2 into p2, so the model's phase margin is up
to 2 deg high, and it has no gain margin (its phase never reaches -180 deg). Its slew
rate is 5 to 8 % low. Islew is read from the transistors' slope between 20 and 80 %
of a 0.25 V step, where their pair has not fully switched either, and the model's
tanh then slows the same span a second time. The model's gain with the load follows the transistors' within
0.3 dB at 0.15 V, where Iqo is read, but is 1.6 to 4.5 dB low at VDD - 0.65 V. The
model has no term for the input level, and the cause of that difference has not been
traced. The lag reproduces the wake-up within 1.1 us, with 0.5 pF on ibias, although the transistors'
output waits about 3 us for the bias network before it moves, while
the model's starts at once and slews more slowly at first.

The knee is read at 0.15 V and 0.3 V from each rail, so away from the rails the
model's current limit is too high. At tt it gives 607 uA of full source current,
where the transistors' output current sweep (doc/datasheet.rst) levels off near
400 uA. No record drives the output that hard.

The tail fault moves the model with the transistors (doc/design_review.rst, planted
faults): at ss_1p08V_70C the model gives 117.9 kHz against the transistors' 118.2 kHz.
