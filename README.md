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

```
 ibias ──► bias ──vbp vbpc vbn vbnc──┬──────────────► classab (floating pair, translinear stacks)
 en ─────► enable ──en_i enb_i──► every block       │                 │ vabp vabn
 inp, inn ──► stage1 (PMOS pair, folded cascode) ──gp, gn──► output (MP_out, MN_out) ──► out
                    fp2 (PMOS cascode source) ◄── Cc_p ──┤
                    fn2 (NMOS cascode source) ◄── Cc_n ──┘
```

## Results

The table is taken, rounded, from spec/table.md of `signoff run signoff/bomac.toml` of 2026-12-25, on
the schematic netlists with estimated wire loads (no layout yet). Worst is the
worst value over the four corners (tt; ss at 1.08 V, 0 C and 70 C; ff at 1.32 V,
70 C) and, where a row names them, the loads.

| Row | Limit | Worst | Unit | Where |
|---|---|---|---|---|
| Active supply current, follower at 0.4 V, 20 pF | at most 8 | 5.94 | uA | tt |
| Power-down supply current, output held anywhere between the rails | at most 50 | 12.5 | nA | ff_1p32V_70C |
| Unity-gain bandwidth, unity-gain loop, 20 pF | at least 150 | 211.9 | kHz | ss_1p08V_70C |
| Phase margin in unity-gain feedback, 5 to 30 pF | at least 55 | 80.7 | deg | ff_1p32V_70C, 30 pF |
| Gain margin, 5 to 30 pF, at the worst phase crossing | at least 10 | 19.5 | dB | tt, 5 pF |
| Output current sourced, 150 mV below VDD, 50 mV overdrive | at least 50 | 102 | uA | ss_1p08V_70C |
| Output current sunk, 150 mV above VSS, 50 mV overdrive | at least 50 | 245 | uA | ss_1p08V_70C |
| Wake-up to within 1% of 0.4 V, 20 pF, output from 0 V | at most 20 | 8.18 | us | ss_1p08V_70C |
| Bias start-up from power-down | at most 20 | 7.79 | us | ss_1p08V_70C |
| Input offset sigma, 50 fixed-seed mismatch samples | at most 4 | 1.06 | mV | tt |
| Follower error, 1 kHz, 0.15 V to VDD - 0.65 V, 20 pF and 20 kOhm, tt | at most 5 | 1.16 | mV | tt |
| Follower error, the same at every corner | at most 5 | 3.02 | mV | ff_1p32V_70C |
| Largest input error over 0 V to VDD - 0.65 V | at most 5 | 2.57 | mV | ff_1p32V_70C |
| Unity-gain bandwidth at both ends of the input range | at least 150 | 211.3 | kHz | ss_1p08V_70C |
| Phase margin with 20 kOhm at 0.15 V and VDD - 0.65 V (own row) | at least 55 | 81.5 | deg | ff_1p32V_70C, 30 pF |
| Gain margin with 20 kOhm at 0.15 V and VDD - 0.65 V (own row) | at least 10 | 19.5 | dB | tt, 5 pF |
| Open-loop DC gain, 20 pF (stretch) | at least 90 | 73.7 (84.9 at tt) | dB | ff_1p32V_70C, missed |
| Input noise at 1 kHz (stretch) | at most 250 | 288 (232 at tt) | nV/rtHz | ff_1p32V_70C, missed |
| Verilog-A model against the transistors, UGB error | at most 15 | | % | not built |

The run ends SIGNOFF OPEN. The open items, the two stretch rows among them, are
listed in signoff/pending with their reasons.

## Use

| Command | What it does |
|---|---|
| `make` | runs the follower testbench at tt and prints its figures |
| `make check` | runs pytest, draws the core, measures its LU.b and wide-line spacing, prints signoff/pending, then `signoff run` on each configuration in signoff/ |
| `make gds` | draws the core into build/gds/bomac.gds (layout/bomac.py) |
| `make rules` | our own LU.b and wide-line spacing measurements on the drawn core (layout/rules.py) |
| `make layout-plot` | writes doc/layout.png from the drawn core |
| `make crossings` | runs the rows at the seven crossings of the specification's ranges and writes doc/crossings.rst (outside CI) |
| `make gmid` | sweeps the kit's MOS models into build/gmid/ and writes doc/gmid.png |
| `python3 sizing/operating_point.py` | writes doc/operating_point.rst from a tt operating point |

`make check` is the test command that CI runs (.ci/run).

## Tools

- ngspice 45 with OSDI, and the IHP SG13G2 PDK under `PDK_ROOT`.
- Python 3.11 with numpy 2, pytest, matplotlib, gdstk and klayout; `make` and
  `make check` install them into build/venv from requirements.txt.
- `signoff`, the project's sign-off command, which runs the kit's KLayout DRC
  deck, Magic and netgen for LVS and extraction, and ngspice on the extracted
  core. Only a run whose last line is SIGNOFF PASS is signed off.

The IP has no logic. The enable is a static level inverted by two transistor
inverters, so there is no RTL, logic testbench or digital flow.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd | supply | 1.08 to 1.32 V |
| vss | ground | ground and substrate |
| inp, inn | input | 0 V to VDD - 0.65 V |
| out | output | within 150 mV of each rail at 50 uA; floating when en is low |
| ibias | input | 100 nA sunk into the pin from the bench reference |
| en | input | active high, static CMOS level on vdd |

## Layout of the tree

| Path | Contents |
|---|---|
| spice/ | bomac.spice wires the five blocks: bomac_bias, bomac_stage1, bomac_classab, bomac_output, bomac_enable |
| benches/ | one ngspice deck per testbench, and parts.spice with the kit loads sized for each corner |
| bomac_meas/ | the measurement package that the testbenches' post step runs (`python3 -m bomac_meas BENCH`) |
| tests/ | pytest for bomac_meas; test inputs in tests/cases/ |
| sizing/ | gm/ID sweep (gmid.py) and the operating-point table (operating_point.py) |
| layout/ | bomac.py draws the core from the kit's PCells, rules.py measures LU.b and the wide-line spacing, plot.py plots it |
| signoff/ | bomac.toml (every row on the extracted core), bomac_core.toml (DRC, LVS, extraction, UGB), the locked limits and the pending list |
| crossings/ | the configuration and report script of `make crossings` |
| tests/faults/ | the planted faults, each a patch applied to a copy of the tree |
| doc/ | floorplan and layout, design review, design failures, operating point, crossings, gm/ID and layout plots |

At tt every signal-path device is in saturation with its Vds at least 58 mV above
the model's Vdsat, the fold nodes sit at 0.19 and 0.21 V, and gm_c / gm1 is 3.19
(doc/operating_point.rst). doc/design_review.rst lists the plan's faults and the
rows that cover them, and doc/failures.rst the failures met on the way.
