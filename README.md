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

Every nagata branch rises with heat (at 3.6 V, tt, B1 by 1.40 times and B4
by 55 times from -40 to 125 C, `make core-sweep` on the schematic), so the
ctat share, which carries 70 to 86% of the output, compensates the drift,
and the branches do not cancel each other as in the paper's section 5. With
one resistor material the sum is G(x)/(K1·R²) with x = R·sqrt(K1·I_IN)
(from equation (8) of its section 2), and the humps keep G flat over the
span of x that the rail sweeps. Heat moves x inside that span, so the
branches' opposite slopes cancel the motion of x and nothing more, and the
sum keeps the coefficient of 1/(K1·R²) (+4590 ppm/C here). Cancelling that inside the mirror would take a sum that rises with
the rail, or a resistor of about +2800 ppm/C, against the +514 ppm/C
(+0.514e-3/C) of res_high_po. The design notes give the branch table and the
cases where a branch does fall with heat.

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

| Port | Direction | Default when open | Function |
|---|---|---|---|
| vdd | supply | | input rail, 2.7 to 5.5 V |
| vss | supply | | ground |
| pd | input | low (on) | power-down at rail levels, high turns the reference off |
| rng1 rng0 | input | 01 | static output range at rail levels, every output is (r + 1) x 2.5 uA |
| trim4..trim0 | input | 01110 (14) | static trim code at rail levels |
| out0..out3 | output | | 5.00 uA at range 01, sourced into the NMOS diode of the stage fed |
| bg | output | | bias-good, high once every output is valid, rail to rail |

Code c sets the output to (28 + c)/43 of the core current, from 0.65 to 1.37
of nominal. The untrimmed code is 14. bg is asserted when three comparators
agree: the summing stack has headroom (a replica of it conducts), the nagata
sum has passed its knee, and the sense leg has carried current for about a
microsecond (it charges 1 pF), so that bg waits for the legs on a fast rail
ramp.

Whatever drives the digital pins (fuses or a controller) is not alive when the
rail first ramps, so every digital pin has a weak pull to its default that
needs no current of the core. Each pull is a stack of long thick-oxide
devices with its gates on the rails, and a pin driven against its pull draws
at most 1.55 uA at 5.5 V (row pin_pull). The trim and range pulls are released in
power-down, where the pins are driven, and the pull-down of pd is always on,
so an open pd leaves the reference running.

### Output range

The range code r scales every output, and the sense leg with it, by
(r + 1)/2: 2.5, 5, 7.5 and 10 uA at codes 00, 01, 10 and 11. The range is
switched in the output legs, after the trim, so the trim is searched once at
range 01 and holds at every range, and a trim step stays 1/43 of the output.
Each leg is a base group of five units with groups of five and ten units
switched at their cascode gates, all of one W=4 L=8 unit at one current
density, so every range moves with process and temperature alike.

### Power-down

pd high opens a PMOS switch at the head of R_IN, clamps every mirror gate to
its off rail (NMOS gates to vss, PMOS gates to vdd), and clamps bias-good's
decision nodes to "not good". bg is the NOR of bias-good's comparator and pd,
so it falls within nanoseconds of pd, ahead of the outputs. When pd falls the
circuit leaves the all-off state as it does on a rail ramp, and every part of
bias-good must qualify again from its own current before bg rises.

### Rail detector

The comparators of bias-good keep their state when every current of the core
collapses, so on a fast dip of the rail they would go on saying "good". A
detector keyed to the rail's level, not to its fall, stands beside them. Ten
res_high_po units feed about 1 uA at 2.7 V into a diode of M1's unit, and a
PMOS sensor from the rail to that diode's node reads "rail low" when the rail
is less than about an NMOS and a PMOS gate voltage above ground, the rail that
the headroom replica needs. Below it the detector clamps the comparators'
decision nodes to "not good", as pd does, so bg falls and the 1 pF presence
delay runs again when the rail comes back. In the run below the detector
releases at 2.246 V at tt, 2.451 V at slow_cold and 1.954 V at fast_hot
(row rail_trip, DC sweep, the run named under Results), and over the process and
sheet crossings of `make crossings` (schematic blocks) its trip lies between
1.83 V (ff, high R, 125 C) and 2.53 V (ss, low R, -40 C), below 2.7 V less
50 mV of ripple, so no allowed rail trips it. pd cuts the diode, so the
detector draws nothing in power-down.

## Results

Every figure below is from `signoff run signoff/toprailbias.toml` in
`.ci/run` on a clean clone (2026-12-25, the run of `make test`), whose table
`make results` prints, over the corners tt
(3.6 V, 27 C), slow_cold (ss, high sheet resistance, 2.7 V, -40 C) and
fast_hot (ff, low sheet resistance, 5.5 V, 125 C). The core is simulated from
its extracted layout (capacitance only), and the trim mirror, the output legs
and bias-good from their schematics, which are not drawn yet. Because of those
three blocks signoff's own table reads "met on the schematic" for every row. A
row with its own supply or temperature states it. Every bench drives pd low
and range 01 through 1 kohm unless its row says otherwise.

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| Output after trim at 3.6 V, 27 C (uA) | 4.8 to 5.2 | 5.035 | 4.997 | 5.066 |
| Whole circuit at the corner's own rail and temperature (uA) | 4.17 to 5.83 | 5.035 | 5.027 | 5.509 |
| Whole circuit at 5.5 V and -40 C (uA) | 4.17 to 5.83 | 4.979 | 4.873 | 5.067 |
| Untrimmed output, code 14, 3.6 V (uA) | 3.5 to 6.5 | 4.919 | 4.334 | 5.814 |
| Supply spread, 2.7 to 5.5 V, 27 C (%) | 6 | 2.74 | 1.98 | 3.63 |
| Drift, -40 to 125 C, 3.6 V, box method (ppm/C) | 400 | 74 | 61 | 163 |
| Start-up, 90% of final, 10 us ramp to 2.7 V (us) | 20 | 6.9 | 7.9 | 6.8 |
| Bias-good asserted, same ramp (us) | 20 | 9.4 | 10.5 | 8.0 |
| Least output while bg is high (share of final) | 0.8 | 0.995 | 0.995 | 0.976 |
| From a forced zero state at 2.7 V, 90% of final (us) | 20 | 2.7 | 4.0 | 1.9 |
| Supply current, 3.6 V, 27 C (uA) | 120 | 74.0 | | |
| Mismatch of out0, 40 seeds, code 14 (sigma/mean) | 0.04 | 0.022 | | |
| Drift over 20 seeds, each trimmed, 3.6 V (ppm/C) | 400 | 173 | | |
| Mismatch of out0 at 125 C, 20 seeds, code 14 (sigma/mean) | 0.04 | 0.029 | | |
| Least output while bg is high, 20 seeds, 2.7 V | 0.8 | | 0.995 | 0.968 |
| Bias-good asserted, 20 seeds, 2.7 V (us) | 20 | | 10.5 | 8.1 |
| Each leg's deviation from the mean of the four, 40 seeds, code 14 (sigma) | 0.01 | 0.0047 to 0.0054 | | |

The rows of the modes and of the rail detector are the project's own. Where
a row runs at 2.7 and 5.5 V, or after a long power-down and a 1 us pd
pulse, the worst of them is given.

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| Every pin open: settled outputs against code 14, range 01 driven (%) | 0.1 | 2.3e-6 | 1.0e-6 | 1.2e-5 |
| Every pin open: 90% of final, 10 us ramp to 2.7 V (us) | 20 | 6.9 | 8.6 | 7.2 |
| Every pin open: bg asserted, same ramp (us) | 20 | 9.4 | 10.5 | 7.9 |
| Every pin open: least output while bg is high | 0.8 | 0.995 | 0.995 | 1.000 |
| Pin driven against its pull, 5.5 V (uA) | 2 | 1.30 | 1.55 | 1.09 |
| Supply current with pd high, from a transient (nA) | 100 (1000 at fast_hot) | 6.5 | 5.1 | 15.2 |
| Every output in power-down (nA) | 1 | 0.44 | 0.37 | 0.54 |
| Wake-up after pd falls, 90% of final (us) | 20 | 2.9 | 4.7 | 2.1 |
| Wake-up, bg asserted (us) | 20 | 4.7 | 7.2 | 3.1 |
| Wake-up, least output while bg is high | 0.8 | 0.993 | 0.993 | 0.993 |
| Wake-up, greatest output while bg is high | 1.2 | 1.002 | 1.003 | 1.003 |
| bg low after pd rises (ns) | 200 | 0.98 | 1.97 | 1.27 |
| bg low ahead of the first output below 80% (ns) | at least 0 | 7.7 | 7.0 | 7.6 |
| pd open: 90% of final, 10 us ramp to 2.7 V (us) | 20 | 7.3 | 8.8 | 6.8 |
| pd open: bg asserted (us) | 20 | 9.4 | 10.5 | 8.0 |
| pd open: least output while bg is high | 0.8 | 0.995 | 0.995 | 0.976 |
| pd released from a driver that held it high: 90% (us) | 20 | 6.0 | 7.2 | 5.6 |
| pd released: bg asserted (us) | 20 | 7.0 | 8.5 | 6.2 |
| Every range after the range-01 trim, against nominal, worst range (%) | 4 | 0.70 | 0.06 | 1.32 |
| Supply spread, every range, 27 C (%) | 6 | 2.77 | 2.02 | 3.66 |
| Drift, every range, 3.6 V (ppm/C) | 400 | 74 | 61 | 163 |
| Range 00: 90% of final, ramp to 2.7 and 5.5 V (us) | 20 | 6.9 | 7.9 | 6.8 |
| Range 00: bg asserted (us) | 20 | 10.7 | 12.05 | 8.9 |
| Range 00: least output while bg is high | 0.8 | 0.998 | 0.998 | 0.957 |
| Range 00: mismatch of out0, 40 seeds (sigma/mean) | 0.04 | 0.023 | | |
| Range 11: supply current, 3.6 V, 27 C (uA) | 120 | 93.6 | | |
| Range 11: output held at 2.2 V against the diode load, 2.7 V (%) | 1 | | 0.059 | |
| Rail dips to 1.6 and 1.2 V, 0.1 us edges: least output while bg is high | 0.8 | 0.855 | 0.827 | 0.840 |
| bg back after the rail returns from a dip (us) | 20 | 1.18 | 1.53 | 0.91 |
| Greatest output while bg is high, ramp and dips | 1.2 | 1.025 | 1.010 | 1.013 |
| Rail at which the rail detector releases, DC sweep (V) | 2.65 | 2.246 | 2.451 | 1.954 |
| Least output at that rail, share of its value at 2.7 V | 0.8 | 1.001 | 1.007 | 0.944 |
| bg low while every output is within 10%, steps to 2.7 V (us) | 0 | 0 | 0 | 0 |

Every row of that run is met and it ends SIGNOFF PASS, with both planted
circuit faults of that configuration caught (a trim switch fixed on, which
moves model_untrimmed, and a pd pull-down biased from refa, which fails
pd_release). `signoff run signoff/core.toml` in the same CI run ends SIGNOFF
PASS. Against the run before power-down and the range were added, the start-up
at slow_cold moved from 7.1 to 7.9 us and bias-good from 9.1 to 10.5 us (the
pulls and the presence sink), and the supply current from 70.9 to 74.0 uA
(the rail detector and the pulls). The supply spread at tt (2.74%) meets its
3% stretch goal and the drift at tt (74 ppm/C) its 150 ppm/C stretch goal.
What is still open (the undrawn blocks and the listed crossing misses) is in
signoff/pending, which CI prints.

The same run holds the model and the noise rows. The model follows the whole
circuit within the figures below, and its own figures (the model's rows
below the line) hold the same limits as the transistors' rows.

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| Model against the circuit, 2.7 to 5.5 V at the corner's temperature (%) | 2 | 0.039 | 0.131 | 0.034 |
| Model's untrimmed output, code 14, 3.6 V (uA) | 3.5 to 6.5 | 4.919 | 4.334 | 5.814 |
| Model's supply spread, 2.7 to 5.5 V, 27 C (%) | 6 | 2.70 | 1.93 | 3.61 |
| Model's drift, -40 to 125 C on a 15 C grid, 3.6 V (ppm/C) | 400 | 75 | 63 | 158 |
| Model's mismatch of an output, one sigma | 0.04 | 0.021 | | |
| Noise model against `.noise`, out0 rms 0.1 Hz to 10 kHz (%) | 20 | 1.9 | | |

The datasheet (doc/datasheet.rst) gives the electrical table over the
corners and the crossings, the error budget, the noise and the curves.

## The model

model/toprailbias.py is the circuit's equations. I_IN flows through R_IN
from the rail into M1, each nagata branch is its count of W=1 L=4 units at
V_refa less its tap drop, and the branches share one cascode. The ctat share
is the summing mirror's feed less the diode's law through R_V, the summing
mirror gives 0.8 and 6.4 of the sum, the trim mirror (28 + c)/43 and the
legs one to one, each times its stage's own simulated error and output
conductance. The unit law is an EKV fit, weak to strong inversion, with its
residual kept on the sweep grid.

The model bench (benches/model.py, `model` in signoff/toprailbias.toml)
fits every parameter from block runs that it makes at its corner through
signoff's header, at the corner's own temperature, at 27 C and on a 15 C
grid for the drift. The drawn core is flat in the netlist that signoff
gives, so the bench rebuilds the core's blocks from kit devices at their
drawn sizes (the nagata unit and cascode, the ctat device, the resistor
units and the summing mirror, in model/blocks.py). It takes trim_mirror and
output_legs from signoff's netlist, where they are subcircuits. It probes
nothing inside the extracted core. It then ramps the rail of the whole
circuit, with the extracted core, slowly from 2.7 to 5.5 V at code 14, reads
the outputs at every 0.1 V and prints the worst difference as
model.error_pct. Mismatch comes from the kit's matching
coefficients carried through the same equations. The noise bench
(benches/noise.py) composes the blocks' `.noise` densities through the
mirror ratios in model/noise.py and compares them with `.noise` of the
whole circuit. `make records` runs what is too long for CI from the model.

The IP has no logic. The trim pins are static and bg is a comparator
output, so no Verilog model, Icarus reset test or OpenROAD flow applies.

The plots in doc/plots come from `make plots` on the schematic with the
combined continuous models. The core is plotted against the rail and
temperature at tt. At the processes of the three corners the outputs are
plotted against the rail at code 14, against temperature at 3.6 V once
trimmed at 3.6 V and 27 C, and through a 10 us ramp to 2.7 V at code 14 and
the corner's own temperature, and out0 is plotted over all 32 trim codes at
3.6 V and 27 C. The figures that these plots show are written to
build/plots/figures.txt.

![Outputs against the rail](doc/plots/output_rail.png)

![Trimmed outputs against temperature](doc/plots/output_temperature.png)

![Start-up](doc/plots/startup.png)

![Trim transfer](doc/plots/trim_transfer.png)

On the kit's classic ngspice library (`make classic-shift`, tt, 3.6 V, 27 C,
code 14, schematic) every output reads 4.593 uA against 4.919 uA, 6.6% low,
and the supply current 6.1% low. With that library's fixed-width res_high_po
models replaced by its generic res_high_po of the same width and length, the
outputs read 2.6% high. The fixed-width models alone therefore move the outputs
by -9.0%, and the rest of the library by +2.6%.

## The drawn core

The core (nagata, ctat, summing_mirror, the headroom replica, and the
power-down switch at the head of R_IN with its gate clamps) is drawn by
layout/core.py, which `make layout` runs to write build/layout/core.gds. It
measures 111.7 by 297.6 um (33,240 um², the figure core.area_um2 of
`signoff run signoff/core.toml` on the drawn layout). The resistors form one array of
unit rows with a dummy at each end, in which every group is split into
halves that are point-symmetric about the array's centre. M1 and the four
branches share one row of the W=1 L=4 unit, symmetric about its centre. The
ctat diode and its mirror are interdigitated in two mirrored rows, and the
summing mirror's 74 units and the replica's 5 form a common-centroid array
in one n-well with its tap ring. A substrate ring encloses the cell.

signoff/core.toml judges the cell alone: zero DRC errors in the kit's
KLayout deck and in Magic, an LVS match in netgen (97 devices, 8 ports), the
core's current into a copy of the trim mirror's input from 2.7 to 5.5 V at
27 C, at most 4.5% spread, and the row headroom_share. That row sweeps the
rail from 0.8 to 2.7 V into the same copy and bias-good's headroom copy, and
reads the core current, as a share of its value at 2.7 V, at the rail where
the headroom copy trips, and must be at least 0.8. It holds the replica on
the core alone, because on the whole circuit the rail detector now trips
above the replica and would mask a fault in it. `signoff run
signoff/core.toml` (2026-12-25, extracted layout) ends SIGNOFF PASS, with
the spread 1.92% at tt, 1.72% at slow_cold and 2.87% at fast_hot, the
headroom share 1.000, 1.008 and 0.904, and 2,436 fF of extracted wiring.
Both planted faults of that configuration are caught: a strap moved along
the tap chain by one unit fails LVS, and the replica's gate moved onto refa
fails headroom_share.

![The drawn core](doc/plots/core_layout.png)

The top netlist keeps its estimated wire loads on the nets between blocks
(is, refa, knee and hdrm among them) until the top is drawn. The extracted
core carries the capacitance of its own wiring up to its ports, so no load
inside the core is estimated any more.

## Use

You need the machine's `ngspice` (45), Magic, netgen and KLayout, the SKY130
PDK under $PDK_ROOT, make, Python 3 with venv (numpy, scipy, matplotlib, pytest and the klayout
module come from requirements.txt), and `signoff`, the project's sign-off command. signoff
judges every row of the specification at every corner. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that
failed is on the pending list.

| Command | What it does |
|---|---|
| `make layout` | draws the core into build/layout/core.gds |
| `make results` | sets up the Python environment, runs the whole circuit at every corner and prints the results table |
| `make test` | sets up the Python environment, runs the unit tests, then `signoff run` on every configuration in signoff/ |
| `make core-sweep` | sweeps the core alone at tt over temperature and rail |
| `make crossings` | runs the crossings that CI leaves out (sheet against process, 1 us and 1 ms rail ramps, rail sweep of bg, ripple, branch tracking) |
| `make plots` | redraws the plots in doc/plots, the drawn core among them |
| `make records` | writes the model's trim transfer, trimmed drift at 2.7 and 5.5 V and supply spread at -40 and 125 C at the three corners, each spot-checked on the schematic, to build/records/records.txt |
| `make resistor-noise` | checks that res_high_po makes thermal noise in ngspice |
| `make classic-shift` | runs the whole circuit at tt on the combined models and on the classic ngspice library and writes the shift to build/classic_shift.txt |

`make test` is what CI (`.ci/run`) calls. Two whole CI runs on 8 cores from
a clean clone with an empty HOME (2026-12-25), the Python environment and
the layout included, took 13 minutes 16 s and 14 minutes 32 s. The
whole-circuit rows took 500 and 595 s of them and the planted faults about
200 s. Note that signoff runs ngspice in its HSPICE compatibility mode, in
which a `.dc` sweep runs the whole operating-point search at every point,
so a rail sweep takes six to fifteen times as long as the same deck run by
hand (the supply and detector decks at tt). The supply, range and model
benches therefore ramp the rail slowly in a transient and read the outputs
at the sweep's rails, the detector bench sweeps only a window that a fast
ramp places around its trip, and the range bench judges its drift on a 15 C
grid. The design notes (Bench run time) show that each of these keeps its
figures.

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block |
| layout/ | the script that draws the core |
| benches/ | ngspice decks and Python command benches |
| toprailbias/ | trim search, measurements, noise runs and the bench harness |
| model/ | the model's equations, its block runs and its noise composition |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests, test inputs (tests/cases) and planted faults (tests/faults) |
| scripts/ | the core sweep, the crossings and the plots |
| doc/ | datasheet, design review, design notes, records and plots |
