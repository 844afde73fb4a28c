# toprailbias

toprailbias is a start-up-free bias current reference for a power-management
chip in SKY130. It runs straight from the unregulated input rail (2.7 to 5.5 V,
-40 to 125 C) and delivers four trimmed 5.00 uA outputs before any internal
supply exists. It uses the g5v0d10v5 5 V devices and the res_high_po resistor
only.

The core is a multi-peak Nagata current mirror, after "Improved Nagata Current
Mirror Insensitive to Temperature as well as Supply Voltage" (sections 2 and
5). A resistor R_IN from the rail feeds the input device M1. Four branches of
one W/L unit take their gates from taps of a resistor chain below M1's gate,
so each branch peaks at its own input current and their sum stays flat while
the rail moves I_IN by a factor of three. The sum rises with heat, so it is
mixed with a VGS/R_V branch (ctat) that falls with heat. The branch counts,
the taps and the mix were fitted together over the rail, temperature and both
sheet-resistance extremes. Because I_IN is forced by the rail through R_IN,
the circuit has no zero-current state and needs no start-up circuit.

```
                 vdd (2.7 to 5.5 V)
                  |
 +----------------+---------------+  is  +-------------+ itrim +-------------+
 | core                           |----->| trim_mirror |------>| output_legs |--> out0..out3
 |  nagata --sum--> summing_mirror|      | NMOS, 5 bit |       | PMOS,       |    (5 uA each)
 |                  | feed, copy  |      +------^------+       | cascoded    |--+
 |                  v             |             |              +-------------+  | sense
 |                 ctat ----------+      trim4..trim0                           | (1 uA)
 +---+-----------+-----------+----+                                             |
     | refa      | knee      | hdrm                                             |
     +---------->+---------->+----------> biasgood <----------------------------+
                                            +--> bg
```

No block has a feedback amplifier, so no stability row applies. Each mirror
biases its own cascodes from its own input current through a resistor. The
zerostate bench forces every node to its zero-current value at 2.7 V and
shows that the outputs leave it by themselves.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd | supply | input rail, 2.7 to 5.5 V |
| vss | supply | ground |
| trim4..trim0 | input | static trim code at rail levels, untrimmed code 01110 (14) |
| out0..out3 | output | 5.00 uA sourced into the NMOS diode of the stage fed |
| bg | output | bias-good, high once every output is valid, rail to rail |

Code c sets the output to (28 + c)/43 of the core current, from 0.65 to 1.37
of nominal. The untrimmed code is 14. bg is asserted when three comparators
agree: the summing stack has headroom (a replica of it conducts), the nagata
sum has passed its knee, and the sense leg carries current.

## Results

Every figure below is from the schematic (no layout is drawn yet), from the
run `make results`, which is `signoff run signoff/toprailbias.toml` over the
corners tt (3.6 V, 27 C), slow_cold (ss, high sheet resistance, 2.7 V, -40 C)
and fast_hot (ff, low sheet resistance, 5.5 V, 125 C). A row with its own
supply or temperature states it.

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| Output after trim at 3.6 V, 27 C (uA) | 4.8 to 5.2 | 5.034 | 4.996 | 5.068 |
| Whole circuit at the corner's own rail and temperature (uA) | 4.17 to 5.83 | 5.034 | 5.028 | 5.525 |
| Untrimmed output, code 14, 3.6 V (uA) | 3.5 to 6.5 | 4.919 | 4.335 | 5.812 |
| Supply spread, 2.7 to 5.5 V, 27 C (%) | 6 | 3.01 | 2.25 | 3.91 |
| Drift, -40 to 125 C, 3.6 V, box method (ppm/C) | 400 | 70 | 60 | 157 |
| Start-up, 90% of final, 10 us ramp to 2.7 V (us) | 20 | 6.2 | 6.7 | 6.8 |
| Bias-good asserted, same ramp (us) | 20 | 7.8 | 8.7 | 6.5 |
| Least output while bg is high (share of final) | 0.8 | 1.00 | 1.00 | 0.88 |
| From a forced zero state at 2.7 V, 90% of final (us) | 20 | 1.8 | 2.7 | 1.2 |
| Supply current, 3.6 V, 27 C (uA) | 120 | 70.7 | | |
| Mismatch of out0, 40 seeds, code 14 (sigma/mean) | 0.04 | 0.023 | | |

The plots in doc/plots come from `make plots` on the schematic at tt (the
core against the rail and temperature) and at the three corners (the outputs
against the rail at code 14).

![Outputs against the rail](doc/plots/output_rail.png)

The model row (model against transistors within 2%) is not built yet. The
supply spread at tt misses its 3% stretch goal by 0.01%. What is still open is
listed in signoff/pending, which CI prints.

## Use

You need the machine's `ngspice` (45), the SKY130 PDK under $PDK_ROOT, make,
Python 3 with venv, and `signoff`, the project's sign-off command. signoff
judges every row of the specification at every corner. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that
failed is on the pending list.

| Command | What it does |
|---|---|
| `make results` | sets up the Python environment, runs the whole circuit at every corner and prints the results table |
| `make test` | sets up the Python environment, runs the unit tests, then `signoff run` on every configuration in signoff/ |
| `make core-sweep` | sweeps the core alone at tt over temperature and rail |
| `make crossings` | runs the crossings that CI leaves out (sheet against process, 1 ms ramp, rail sweep of bg, ripple, branch tracking) |
| `make plots` | redraws the plots in doc/plots |

`make test` is what CI (`.ci/run`) calls. A whole CI run took 25 s on 8 cores
from a clean clone, setting up the Python environment included.

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block |
| benches/ | ngspice decks and Python command benches |
| toprailbias/ | trim search, measurements and the bench harness |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests, test inputs (tests/cases) and planted faults (tests/faults) |
| scripts/ | the core sweep and the plots |
| doc/ | design review, design notes and plots |
