# BOMAC

BOMAC is a micropower class-AB buffer, a hard macro on IHP SG13G2 for the
biopotential front end of a wearable chip. It drives a 20 pF on-chip load and any
resistive load of 20 kOhm or more to mid-supply, with a unity-gain bandwidth above
150 kHz from under 8 uA, over 1.08 to 1.32 V and 0 to 70 C. A low enable powers it
down and leaves the output floating, and it wakes up within 20 us.

A PMOS-input folded cascode drives the gates of a common-source output pair, and a
floating class-AB pair with two translinear stacks sets the quiescent current. The
two Miller capacitors return from the output to the sources of the output
branch's cascodes (fp2 and fn2), never to a gate, so there is no feedforward zero
and the second pole moves up by about gm_c times the gate node's resistance. A
wide-swing cascode bias network mirrors the 100 nA bench reference to every stage.
On waking, the gate clamps of gp and gn let go only once a current comparator sees
the sinks' bias near its final value (bomac_ready), and 0.5 pF on the floating
pair's gates turns that pair on over about a microsecond. About 3 us later a timer
latches the release, stops the comparator and switches the NMOS reference from the
400 nA that charged the sinks' gates down to 100 nA.

```
 ibias ──► bias ──vbp vbpc vbn vbnc──┬──────────────► classab (floating pair, translinear stacks)
 en ─────► enable ──en_i enb_i──► every block       │ ready ready_b   │ vabp vabn
 inp, inn ──► stage1 (PMOS pair, folded cascode) ──gp, gn──► output (MP_out, MN_out) ──► out
                    fp2 (PMOS cascode source) ◄── Cc_p ──┤
                    fn2 (NMOS cascode source) ◄── Cc_n ──┘
```

## Results

Every row is simulated on the core as drawn by layout/bomac.py and extracted by
Magic (wiring capacitance), with the figures taken, rounded, from spec/table.md
of `signoff run signoff/bomac.toml -j 8 --out build/dev/full5` of 2026-12-26.
Worst is the worst value over the four corners (tt; ss at 1.08 V, 0 C and 70 C;
ff at 1.32 V, 70 C) and, where a row names them, the loads. The drawn core
passes the kit's KLayout DRC deck with no error and matches its schematic in LVS,
and its UGB and own layout-rule rows hold: `signoff run signoff/bomac_core.toml -j 3
--out build/dev/core1` ends SIGNOFF PASS. Its area is 32,387 um²
(bomac.area_um2, 198.6 um by 163.1 um). The bomac configuration is open, because
the held-output wake row, the short power-down row, the fault that needs the first
and the signal-path margin row are missed (signoff/pending).

| Row | Limit | Worst | Unit | Where | From |
|---|---|---|---|---|---|
| Active supply current, follower at 0.4 V, 20 pF | at most 8 | 5.40 | uA | tt | extracted layout |
| Active supply current at tt (own row, the wake's currents switched down) | at most 5.5 | 5.40 | uA | tt | extracted layout |
| Active supply current, every one of 50 mismatch samples | at most 8 | 7.13 | uA | tt, sample 45 | extracted layout |
| Active supply current, every one of 50 mismatch samples at ss_1p08V_0C (own row) | at most 8 | 6.20 | uA | ss_1p08V_0C, sample 45 | extracted layout |
| Power-down supply current, output held anywhere between the rails | at most 50 | 19.0 | nA | ff_1p32V_70C | extracted layout |
| Unity-gain bandwidth, unity-gain loop, 20 pF | at least 150 | 228.5 | kHz | ss_1p08V_70C | extracted layout |
| Phase margin in unity-gain feedback, 5 to 30 pF | at least 55 | 79.6 | deg | ff_1p32V_70C, 30 pF | extracted layout |
| Gain margin, 5 to 30 pF, at the worst phase crossing | at least 10 | 19.6 | dB | tt, 5 pF | extracted layout |
| Output current sourced, 150 mV below VDD, 50 mV overdrive | at least 50 | 106 | uA | ss_1p08V_70C | extracted layout |
| Output current sunk, 150 mV above VSS, 50 mV overdrive | at least 50 | 255 | uA | ss_1p08V_70C | extracted layout |
| Wake-up to within 1% of 0.4 V, 20 pF, output from 0 V, 0.5 pF on ibias | at most 20 | 11.63 | us | ss_1p08V_0C | extracted layout |
| Wake-up, the same, every one of 50 mismatch samples at ss_1p08V_0C (own row) | at most 20 | 12.56 | us | ss_1p08V_0C, sample 28 | extracted layout |
| Bias start-up from power-down, 0.5 pF on ibias | at most 20 | 11.07 | us | ss_1p08V_70C | extracted layout |
| Input offset sigma, 50 fixed-seed mismatch samples | at most 4 | 0.94 | mV | tt | extracted layout |
| Follower error, 1 kHz, 0.15 V to VDD - 0.65 V, 20 pF and 20 kOhm, tt | at most 5 | 1.11 | mV | tt | extracted layout |
| Follower error, the same at every corner | at most 5 | 1.73 | mV | ff_1p32V_70C | extracted layout |
| Largest input error over 0 V to VDD - 0.65 V | at most 5 | 1.27 | mV | ff_1p32V_70C | extracted layout |
| Unity-gain bandwidth at both ends of the input range | at least 150 | 228.0 | kHz | ss_1p08V_70C | extracted layout |
| Phase margin with 20 kOhm at 0.15 V and VDD - 0.65 V (own row) | at least 55 | 80.8 | deg | ff_1p32V_70C, 30 pF | extracted layout |
| Gain margin with 20 kOhm at 0.15 V and VDD - 0.65 V (own row) | at least 10 | 19.6 | dB | tt, 5 pF | extracted layout |
| Supply current with en held at any level from 0 V to VDD (own row) | at most 8 | 7.31 | uA | ff_1p32V_70C | extracted layout |
| Held-output wake, excursion beyond the span from the held value to 0.4 V (own row) | at most 4 | 9.34 (8.91 at tt) | mV | ss_1p08V_70C, missed | extracted layout |
| Short power-downs of 0.2, 1 and 5 us, largest deviation of a held output (own row) | at most 4 | 10.66 (10.50 at tt) | mV | ss_1p08V_70C, missed | extracted layout |
| Least Vds - Vdsat over the signal path, follower at 0.4 V (own row) | at least 50 | 10.0 (31.5 at tt) | mV | ff_1p32V_70C, MP_mir2, missed | extracted layout |
| Open-loop DC gain, 20 pF (stretch) | at least 90 | 77.9 (82.0 at tt) | dB | ff_1p32V_70C, missed | extracted layout |
| Input noise at 1 kHz (stretch) | at most 250 | 259 (229 at tt) | nV/rtHz | ss_1p08V_70C, missed | extracted layout |
| Verilog-A model against the transistors, UGB error | at most 15 | 0.56 | % | ff_1p32V_70C | model against extracted layout |
| Farthest N+ active from a substrate tie (LU.b, own measurement) | at most 20 | 15.7 | um | | drawn layout (bomac_core run) |
| Least spacing beside wide lines less the rule (own measurement) | at least 0 | 0.060 | um | Metal2 | drawn layout (bomac_core run) |

The same run's wake testbench, with 0.5 pF from ibias to vss, the most that the
datasheet allows, gives the bias start-up as 10.4, 11.0, 11.1 and 10.3 us and the
wake-up as 10.0, 11.6, 11.4 and 8.6 us at tt, ss_1p08V_0C, ss_1p08V_70C and
ff_1p32V_70C. With the bare pin they were 7.7, 7.6, 8.1 and 8.3 us and 7.3, 8.2, 8.5
and 6.7 us (build/dev/full4), since the reference must first charge the pin. The
bias start-up misses its 6 us budget even with the bare pin: three microseconds
after the release, the NMOS reference switches from 400 nA down to 100 nA, and vbn
settles within 1 mV only microseconds later (5.2 to 6.2 us with that switch-over
held off in copies of the netlist of build/dev/full3, the drawing before the last).
Its en_level testbench gives VIH of 0.79, 0.75, 0.72 and 0.82 V and VIL of 0.38,
0.31, 0.33 and 0.46 V. On entering power-down the held output now
moves by a spike of 5 to 11 mV that returns within about 0.1 us, and rests -1.6,
+0.9, -1.1 and -3.7 mV off (wake_held's entry_step_mv; 25 to 29 mV low before); on
waking after 1 ms it comes back within 1% of 0.4 V in 3.9 to 5.1 us, with the
excursions of the table, which the release's dip sets (doc/failures.rst, The wake's
current and short power-downs). The power_cycle testbench gives the same deviation
for off times of 0.2, 1 and 5 us. The vds_margin testbench finds the top mirror
(MP_mir2) closest to its Vdsat at every corner: 31.5, 43.2, 49.5 and 10.0 mV.

The rows idd_active_mismatch_cold and the loop under mismatch at ss_1p08V_0C come
from this repository's benches with the bench start (benches/start.spice), which
settles each sample from rest and starts the operating point from there, because
from the solver's default start a quarter of the samples there fell back to a
transient operating point (design review, case 25). In the run above every one of
the 50 samples gives a value, 4.28 to 6.20 uA, and `signoff sim signoff/bomac.toml
loop --corner ss_1p08V_0C --samples 20 --at cload=30p -j 8 --out
build/dev/loop_cold20c` of 2026-12-26 gives every sample its margins: at least 78.1
deg and 18.5 dB, and 82.0 deg and 30.7 dB with 20 kOhm.

The row wake_up_mismatch_cold wakes the core under 50 fixed-seed mismatch samples at
ss_1p08V_0C, where the switches that pass vbp to the bias-ready detector and the NMOS
reference have least drive; every sample wakes, in 10.90 to 12.56 us in the run above
with 0.5 pF on ibias (7.44 to 8.88 us with the bare pin, build/dev/full4).
The power_up testbench ramps the supply and the reference up in 1 us with en tied to
vdd and nothing on ibias. It is not a row: `signoff sim signoff/bomac.toml power_up --corner ss_1p08V_0C
--samples 20 -j 5 --out build/dev/pu_fix1` of 2026-12-26 brings out within 1% of
0.4 V 5.59 to 6.38 us after the supply's midpoint in each of the 20 samples
(doc/failures.rst, Waking under mismatch at ss_1p08V_0C).

With 20 fixed-seed mismatch samples at tt on the extracted core, the gain margin
at 5 pF stays between 18.7 and 21.3 dB and the phase margin between 81.0 and
82.4 deg (`signoff sim signoff/bomac.toml loop --corner tt --samples 20 --at
cload=5e-12 -j 8 --out build/dev/loopmc5d` of 2026-12-26; 19.6 to 20.9 dB and 81.4 to
82.4 deg before the power-transition work, build/lead/loopmc5b).

Of the planted faults of the bomac configuration, tail is caught by ugb and
compensation by phase_margin in the run above. wake_sequence needs the held-output
wake row to pass without it, which it does at one corner of four, so it stands open
with that row. The two stretch rows are printed as missed and gate nothing. They and
the project's other open items are listed in signoff/pending with their reasons.

The datasheet (doc/datasheet.rst) gives the pins, the operating conditions, every
figure as min, typ and max over the four corners with the crossings kept apart,
the spread over 50 mismatch samples, the power-down current against the output
voltage and the main curves, all made by `make datasheet`. The Verilog-A model,
its equations and its agreement with the transistors are in doc/model.rst, and the
records too long for the transistors (THD over 2^16 points, noise down to 0.1 Hz,
500 enable cycles at each corner) run on it by `make records` into
doc/records.rst. The operating-point table
(doc/operating_point.rst) and the crossings (doc/crossings.rst) name their own
runs. The layout, its floorplan and the extracted capacitance of the sensitive
nets are in doc/layout.rst.

![BOMAC core layout](doc/layout.png)

## Use

| Command | What it does |
|---|---|
| `make` | runs the follower testbench at tt and prints its figures |
| `make check` | runs pytest, draws the core, compiles the model, prints signoff/pending, then `signoff run` on each configuration in signoff/ |
| `make gds` | draws the core into build/gds/bomac.gds (layout/bomac.py) |
| `make rules` | our own LU.b and wide-line spacing measurements on the drawn core (layout/rules.py) |
| `make layout-plot` | writes doc/layout.png from the drawn core |
| `make model` | compiles model/bomac.va with OpenVAF into build/model/bomac.osdi |
| `make datasheet` | runs the datasheet's testbenches at the four corners, 50 mismatch samples at tt and the output current sweep into build/datasheet/ (about 7 minutes), then writes doc/datasheet_*.png and the generated tables of doc/datasheet.rst (outside CI) |
| `make records` | runs the long records on the Verilog-A model (linearity, noise, enable cycles) with their checks on the transistors at tt and writes doc/records.rst (outside CI, about 15 minutes); it exits non-zero on a missed limit or a failed record |
| `make crossings` | runs the rows at the seven crossings of the specification's ranges and writes doc/crossings.rst (outside CI); it exits with signoff's status |
| `make gmid` | sweeps the kit's MOS models into build/gmid/ and writes doc/gmid.png |
| `python3 sizing/operating_point.py` | writes doc/operating_point.rst from the operating points at the four corners, on the schematic netlists |

`make check` is the test command that CI runs (.ci/run).

## Tools

- ngspice 45 with OSDI, and the IHP SG13G2 PDK under `PDK_ROOT`.
- OpenVAF (openvaf-reloaded) for the Verilog-A model.
- Python 3.11 with numpy 2, pytest, matplotlib, gdstk and klayout; `make` and
  `make check` install them into build/venv from requirements.txt.
- `signoff`, the project's sign-off command, which runs the kit's KLayout DRC
  deck, Magic and netgen for LVS and extraction, and ngspice on the extracted
  core. Only a run whose last line is SIGNOFF PASS is signed off.

The IP has no logic. The enable is a Schmitt trigger of transistors followed by
two inverters, so there is no RTL, logic testbench or digital flow.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd | supply | 1.08 to 1.32 V |
| vss | ground | ground and substrate |
| inp, inn | input | 0 V to VDD - 0.65 V |
| out | output | within 150 mV of each rail at 50 uA; floating when en is low |
| ibias | input | 100 nA sunk into the pin from the bench reference, at most 0.5 pF on the pin |
| en | input | active high on vdd, Schmitt input: VIH 0.62 to 0.70 VDD, VIL 0.28 to 0.35 VDD (en_level bench, extracted layout, make check of 2026-12-25) |

## Layout of the tree

| Path | Contents |
|---|---|
| spice/ | bomac.spice wires the six blocks: bomac_bias, bomac_stage1, bomac_classab, bomac_output, bomac_enable, bomac_ready |
| benches/ | one ngspice deck per testbench, and parts.spice with the kit loads sized for each corner |
| bomac_meas/ | the measurement package that the testbenches' post step runs (`python3 -m bomac_meas BENCH`), the model testbench (`python3 -m bomac_meas.model`) with the fit of the model's parameters, and the saturation-margin testbench (`python3 -m bomac_meas.vds_margin`) |
| tests/ | pytest for bomac_meas; test inputs in tests/cases/ |
| sizing/ | gm/ID sweep (gmid.py) and the operating-point table (operating_point.py) |
| layout/ | bomac.py draws the core from the kit's PCells, rules.py measures LU.b and the wide-line spacing, plot.py plots it |
| signoff/ | bomac.toml (every row on the extracted core), bomac_core.toml (DRC, LVS, extraction, UGB), the locked limits and the pending list |
| model/ | bomac.va, the Verilog-A model, and bomac.spice, which wraps it as the cell bomac (doc/model.rst) |
| crossings/ | the configuration and report script of `make crossings` |
| records/ | the long records on the model, run by `make records` (run.py, analysis.py and one deck per record), outside CI |
| datasheet/ | plots.py and table.py, which write the datasheet's plots and tables from the runs of `make datasheet`, and the output current sweep (bomac_datasheet.toml, iout_sweep.sp), outside CI |
| tests/faults/ | the planted faults, each a patch applied to a copy of the tree |
| doc/ | datasheet and its plots, the model, floorplan and layout, design review, design failures, operating point, crossings, gm/ID and layout plots |

Every signal-path device is in saturation at every corner, with its Vds at least
10 mV above the model's Vdsat on the extracted core (MP_mir2 at ff_1p32V_70C, row
vds_margin_mv, build/dev/full5), and 32 mV at tt, 17.1 mV in the worst of 20 mismatch
samples there, on MN_sink2 (`signoff sim signoff/bomac.toml vds_margin --corner tt
--samples 20 -j 4 --out build/dev/vdsmc2` of 2026-12-26). That is less than the 50 mV that the design review asks for, and
signoff/pending gives the reason. doc/design_review.rst lists the plan's faults and the
rows that cover them, and doc/failures.rst the failures met on the way.
