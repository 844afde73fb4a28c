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
the taps, R_IN and the mix were fitted together with `make fit` over the
whole rail, -40 to 125 C, and tt, ss and ff with both sheet-resistance
extremes. Because I_IN is forced by the rail through R_IN,
the circuit has no zero-current state and needs no start-up circuit.

Every nagata branch rises with heat (at 3.6 V, tt, B1 by 1.30 times and B4
by 17 times from -40 to 125 C, `make core-sweep` on the schematic), so the
ctat share, which carries 70 to 86% of the output, compensates the drift,
and the branches do not cancel each other as in the paper's section 5. With
one resistor material the sum is G(x)/(K1·R²) with x = R·sqrt(K1·I_IN)
(from equation (8) of its section 2), and the humps keep G flat over the
span of x that the rail sweeps. Heat moves x inside that span, so the
branches' opposite slopes cancel the motion of x and nothing more, and the
sum keeps the coefficient of 1/(K1·R²) (+4410 ppm/C here). Cancelling that inside the mirror would take a sum that rises with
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

Code c sets the output to (28 + c)/43 of the core current, from 0.65 (code
0) to 1.37 (code 31) of nominal. The untrimmed code is 14. bg is asserted
when three comparators agree: the summing stack has headroom (a replica of it
conducts), the nagata sum has passed its knee, and the sense leg has carried
current for some microseconds (an I_IN/64 sink discharges the 0.29 pF
presence delay), so that bg waits for the legs on a fast rail ramp. The
presence delay is reset whenever the sense current goes, pd or a range pin
changes, pd is high or the rail is low, so bg falls with the legs and
qualifies again from their current. One reset takes the delay to 90% of
the rail in about 90 ns at tt and 0.15 us at slow_cold, and a change of pd
or a range pin holds the change line low for longer than that on either
edge, 0.12 to 0.14 us at tt and 0.21 to 0.22 us at slow_cold. Every such
change therefore resets the delay to 97 to 99% of the rail before bg can
rise (scratch decks of the range changes on signoff's headers, schematic
blocks with the extracted core, recorded in doc/design_notes.rst). The
trim pins are static and have no input block, so bg does not flag a change
of the trim code.

### Pins

Whatever drives the digital pins (fuses or a controller) is not alive when the
rail first ramps, so every digital pin has a weak pull to its default that
needs no current of the core (circuits/pull_down.spice and pull_up.spice,
one a pin). pd and the range pins each go through one input block
(circuits/pin_input.spice): a Schmitt trigger whose delayed, buffered output
and its complement drive every switch, clamp and gate that the pin controls,
so a pin anywhere between the rails switches each of them once. While the
block's output differs from the pin's level it pulls a shared line low,
which holds bg low and resets the presence delay. The trim pins drive one
switch gate each and take no input block.

| Pin | Open default | Pull | Pull current, 2.7 / 5.5 V (uA) | Rising threshold, 2.7 / 5.5 V (V) | Falling threshold, 2.7 / 5.5 V (V) | Hysteresis, 2.7 / 5.5 V (V) |
|---|---|---|---|---|---|---|
| pd | low (on) | to vss, always on | 0.11-0.14 / 0.49-0.77 | 1.59-1.70 / 3.06-3.14 | 1.07-1.23 / 2.49-2.62 | 0.36-0.64 / 0.43-0.65 |
| rng1 | low | to vss, released in power-down | 0.11-0.14 / 0.49-0.77 | 1.59-1.70 / 3.06-3.14 | 1.07-1.23 / 2.49-2.62 | 0.36-0.64 / 0.43-0.65 |
| rng0 | high | to vdd, released in power-down | 0.21-0.24 / 1.07-1.43 | 1.59-1.70 / 3.06-3.14 | 1.07-1.23 / 2.49-2.62 | 0.36-0.64 / 0.43-0.65 |
| trim4, trim0 | low | to vss, released in power-down | 0.10-0.13 / 0.50-0.77 | no input block: drive rail to rail | | |
| trim3, trim2, trim1 | high | to vdd, released in power-down | 0.21-0.24 / 1.07-1.43 | no input block: drive rail to rail | | |

Each range is the least and greatest over tt, slow_cold and fast_hot.

Thresholds and hysteresis are read from the pin bench, which ramps each pin
over 100 us from its default to the other rail and back at 2.7 and 5.5 V
(the CI run under Results, schematic blocks with the extracted core). The pull current is the greatest
1 us mean from the pin's driver through that ramp. The trim and range pulls
are released in power-down, where the pins are driven, and the pull-down of
pd is always on, so an open pd leaves the reference running once the rail
has settled. Drive the pins through up to 1 kohm from rail to rail.

With every pin open the part settles as with the default codes driven (row
pins_open). On a fast ramp of the rail, the pins pulled to vss (trim4,
trim0, pd and rng1) first float up with the rail, coupled through the gate
capacitance of their pull-downs, whose gates are on vdd. The outputs can
then exceed 1.2 times their settled value for some microseconds while bg is
high, and an open pd can turn the part off briefly on a fast ramp to 5.5 V.
Drive the pins where that matters.

### Output range

The range code r scales every output, and the sense leg with it, by
(r + 1)/2: 2.5, 5, 7.5 and 10 uA at codes 00, 01, 10 and 11. The range is
switched in the output legs, after the trim, so the trim is searched once at
range 01 and holds at every range, and a trim step stays 1/43 of the output.
Each leg is a base group of five units with groups of five and ten units,
all of one W=4 L=8 unit at one current density, so every range moves with
process and temperature alike. Each switched group is joined by PMOS
switches between its main and its cascode, so no mirror gate moves when the
range changes and itrim keeps its level. A change of range pulls bg low
before any switch moves, and the outputs settle within 1% of their new value
within 1.11 us at 3.6 V (row range_settle). bg then rises once, when the
presence delay has qualified again from its reset: 2.63 to 2.71 us after
the pin edge at tt, 3.72 to 3.75 us at slow_cold and 1.86 to 1.95 us at
fast_hot, each at its corner's own rail (bench range_bg). When both range
pins move together, one crosses its threshold before the other and the legs
pass through the code between for a moment. Each crossing resets the
presence delay, so bg rises once, after the later one: with both pins
ramped over 10 us between 01 and 10, 8.7 us (tt), 10.2 us (slow_cold) and
7.6 us (fast_hot) after the ramps start. These figures are from the run
under Results, schematic blocks with the extracted core.

### Power-down

pd high opens a PMOS switch at the head of R_IN, clamps every mirror gate to
its off rail (NMOS gates to vss, PMOS gates to vdd), and clamps bias-good's
decision nodes to "not good". bg is the NOR of bias-good's comparators, pd's
input and the change line, so it falls within 35 ns of pd (row
shutdown_tbg), at least 62 ns ahead of the first output below 80% (row
shutdown_lead; both the run under Results, schematic blocks with the extracted core). When pd falls the circuit leaves the all-off state as it does on a
rail ramp, and every part of bias-good must qualify again from its own
current before bg rises.

The power-down current as the chip sees it is the rail's current plus what
every pin driver pays, pd's driver holding pd high included: 76 nA at tt,
15 nA at slow_cold and 279 nA at fast_hot (rows pd_idd and pd_idd_hot, from
a transient, the run under Results, schematic blocks with the extracted core). At tt most of it flows into pd's own pull-down, 24 long
devices over a diode, which is as weak as a released pd allows: a driver
that lets go of pd after holding it high for 10 us wakes the part within
16.5 us, bg within 19.0 us (rows pd_release and pd_release_tbg, slow_cold,
the run under Results, schematic blocks with the extracted core).
Those figures are for that hold alone, and for no capacitance on pd
beyond its own wiring, because the bench lets go of pd through an ideal
switch. A longer power-down lengthens the release, because the pull-down's
stack is still charging at 10 us, and bg can then take more than 20 us at
slow_cold (the bench's deck with pd held high for 100 us and 1 ms,
schematic blocks with the extracted core; the design notes give the
figures under "pd released after a long power-down"). The pull-down draws tens of nanoamperes at most, so the wake-up
also grows in proportion to any further capacitance that the driver leaves
on pd. Drive pd low where the wake-up time matters: a driver that drives
pd low gives the figures of a wake-up after pd falls (rows wake_t90 and
wake_tbg), and with pd driven low the part wakes after 1 ms in power-down
as after a short one (rows wake_long).

### Rail detector

The comparators of bias-good keep their state when every current of the core
collapses, so on a fast dip of the rail they would go on saying "good". A
detector keyed to the rail's level, not to its fall, stands beside them. Ten
res_high_po units feed about 1 uA at 2.7 V into a diode of M1's unit, and a
PMOS sensor from the rail to that diode's node reads "rail low" when the rail
is less than about an NMOS and a PMOS gate voltage above ground, the rail that
the headroom replica needs. Below it the detector clamps the comparators'
decision nodes to "not good", as pd does, so bg falls and the presence
delay runs again when the rail comes back. In the run below the detector
releases at 2.246 V at tt, 2.451 V at slow_cold and 1.954 V at fast_hot
(row rail_trip, DC sweep, the run named under Results), and over the process and
sheet crossings of `make crossings` (schematic blocks) its trip lies between
1.83 V (ff, high R, 125 C) and 2.53 V (ss, low R, -40 C), below 2.7 V less
50 mV of ripple, so no allowed rail trips it. pd cuts the diode, so the
detector draws nothing in power-down.

### What bg promises

bg high means that every output is within its band: at least 0.8 of its
settled value and at most 1.2 times it. The rows below hold that promise on
the schematic blocks with the extracted core (the run under Results):

- on a 10 us rail ramp, after a forced zero state, after pd falls and after
  a long power-down (the start-up and wake rows);
- through pd pulses of 5 to 200 ns at 2.7 and 5.5 V: the least output share
  while bg is high is 0.955 or more (row pd_pulse_bg);
- through every change between two range codes with 0.1 us pin edges, and
  through pin ramps of 100 us: bg is never high with an output outside its
  band (rows pin_edge_bg, pin_edge_bg_range);
- through every change between two range codes with 0.1 us pin edges at
  each corner's own rail, and through the changes 01 to 10 and 10 to 01 with
  both pins ramped together over 10 us: bg rises exactly once in each
  change, and the least output share while it is high, against the lesser
  of the settled values before and after, is 0.966 or more (rows
  range_bg_level, range_bg_rises, range_ramp_bg_level and
  range_ramp_bg_rises);
- through rail dips to 1.6 and 1.2 V with 0.1 us edges (row dip_bg_level)
  and on rail steps within 2.7 to 5.5 V, where bg never falls with every
  output within 10% (row step_bg);
- through steps of the rail between 2.7, 3.6 and 5.5 V with 0.1 us edges:
  the outputs stay within 0.85 and 1.12 of their value while bg is high
  (rows step_bg_level and step_bg_over) and bg is never high with an output
  outside 20% of it (row rail_step_fast_bg).

Before the mirror gates were decoupled, the outputs collapsed to 0.11 of
their value on those steps with bg high (`.ci/run` of 2026-12-25 on the first
cut, schematic blocks with the extracted core). On dips from 2.7 V at ff with high
R the first cut read a least share of 0.705 to 0.800 while bg was high in
five cases of `make crossings` (schematic, 2026-12-25); its modes section does not run against the
present benches, so those cases have not been run on the refitted core
(biasgood_dip in signoff/pending), and its dip section at tt, ff with low R
and ss with high R reads 0.931 or more (schematic, 2026-12-26).

### Rail steps and ripple

The rail of a power-management chip moves fast, so every mirror gate follows
the rail that its sources sit on. The PMOS gates (the summing mirror's gate
and cascode gate sum, the legs' gate and cascode gate itrim, and the
replica's gate hdrm) have MOS capacitors to vdd, the trim mirror's gate and
is have MOS capacitors to vss, and the bodies of the two cascode-bias
resistors Rb sit in the n-well. Each capacitor is sized against the
capacitance that its node has to the other side, and its reason is beside it
in the netlist. The capacitors must be charged by their mirrors' own
currents after a start-up, a wake-up or a dip, so bias-good's presence delay
runs 1.9 to 3.7 us from a full reset (bench range_bg at the three corners'
rails, the run under Results). The design notes record the attempts and
what each cost.

Two benches step the rail from 5.5 V down to 2.7 V, up to 3.6 V, down to
2.7 V and up to 5.5 V, 30 us apart: benches/rail_step.sp with 1 us edges
and benches/step.sp with 0.1 us edges. Each output is compared with the
value it settles to on the plateau after a step, at every instant from that
step to the next. The ripple bench (benches/ripple.sp) adds 100 mV peak to
peak at 100 kHz or 1 MHz to a 2.8 V rail from 50 us, after the 10 us ramp
and 40 us of settling, and takes each output's peak to peak over the whole
periods from 60 to 110 us. Their rows (rail_step, rail_step_fast,
rail_step_fast_bg, ripple and ripple_bg) are in the results table below.
rail_step is met at tt and fast_hot and missed at slow_cold, where the
outputs sag while the rail falls at 2.8 V/us, and it is listed in
signoff/pending.

The rail rejection of out0 comes from an AC source of 1 V on the rail about
each rail's operating point, on the schematic (`python scripts/crossings.py
rejection`, 2026-12-26, which writes build/crossings/rejection/rail_rejection.csv).
From 2.7 to 5.5 V over the sign-off corners' processes, sheets and
temperatures and the sheet extremes, it is 0.10 to 4.9 %/V at 1 kHz, 1.0 to
4.5 %/V at 100 kHz and 1.8 to 2.7 %/V at 1 MHz, against 7.6 to 27.7 %/V at
1 MHz before the gates were decoupled (the same section run on the first
cut, schematic, 2026-12-26). Above 1 MHz it rises by about a
decade a decade, to 115 to 276 %/V at 100 MHz.

![Rail rejection of out0](doc/plots/rail_rejection.png)

## Results

Every figure below is from `signoff run signoff/toprailbias.toml --only
lock,spec` (the run of `make results`) on the circuits and benches handed
in (2026-12-26), over the corners tt (3.6 V, 27 C), slow_cold (ss, high sheet
resistance, 2.7 V, -40 C) and fast_hot (ff, low sheet resistance, 5.5 V,
125 C); `.ci/run` runs the same rows. The core is simulated from its
extracted layout (capacitance only), and the trim mirror, the output legs,
bias-good and the pin cells from their schematics, which are not drawn yet,
so signoff's own table reads "met on the schematic" for every row. A row
with its own supply or temperature states it. Every bench drives the pins
through 1 kohm (pd low and range 01 unless its row says otherwise). The
table is what `make results` prints from that run (`python
scripts/results.py`): each row's worst value at each corner, blank where the
row does not run at that corner. Mismatch rows run over seeded samples at
tt.

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| Whole circuit at typical, trimmed, every output into its load (uA) | 4.8 to 5.2 | 4.966 |  |  |
| Whole circuit at each corner's own supply and temperature, trimmed at 3.6 V and 27 C, every output (uA) | 4.17 to 5.83 | 4.966 | 4.98 | 5.029 |
| Output current after trim at 3.6 V and 27 C, every output (uA) | 4.8 to 5.2 | 4.966 | 4.951 | 4.963 |
| Output current at the reset trim code and 3.6 V, every output (uA) | 3.5 to 6.5 | 4.966 | 4.384 | 5.823 |
| Mismatch at typical and the reset trim code, one sigma over the mean, output 0 (sigma/mean of 40 samples) | at most 0.04 | 0.01645 |  |  |
| Output spread from 2.7 to 5.5 V at 27 C, as a share of its mean, every output (%) | at most 6 | 1.982 | 2.176 | 1.76 |
| Drift from -40 to 125 C at 3.6 V after trim, box method, every output (ppm/C) | at most 400 | 53.72 | 66.88 | 114.6 |
| Time for every output to reach 90% of its final value, 10 us rail ramp to 2.7 V (us) | at most 20 | 10.09 | 12.18 | 8.91 |
| Time for bias-good to assert, 10 us rail ramp to 2.7 V (us) | at most 20 | 11.72 | 14.76 | 9.556 |
| Least output at the first assertion of bias-good, as a share of its final value | at least 0.8 | 0.9977 | 0.9993 | 0.9609 |
| Time for every output to reach 90% of its final value from a forced zero-current state at 2.7 V (us) | at most 20 | 5.616 | 7.75 | 4.344 |
| Total supply current at 3.6 V and 27 C with all outputs delivering (uA) | at most 120 | 65.91 |  |  |
| Model against transistors, output current from 2.7 to 5.5 V, worst point (%) | at most 2 | 0.06659 | 0.1319 | 0.02727 |
| Output spread from 2.7 to 5.5 V at 27 C, typical (%) | at most 3 (stretch) | 1.982 |  |  |
| Drift from -40 to 125 C at 3.6 V after trim, typical (ppm/C) | at most 150 (stretch) | 53.72 |  |  |
| Settled output with every digital pin open against code 14 at range 01 with the pins driven, every output (%) | at most 0.1 | 0.0006864 | 2.846e-05 | 0.00101 |
| Time for every output to reach 90% of its final value with every digital pin open, 10 us ramp to 2.7 V (us) | at most 20 | 9.081 | 11.51 | 7.779 |
| Time for bias-good to assert with every digital pin open, same ramp (us) | at most 20 | 11.12 | 14.22 | 9.194 |
| Least output while bias-good is high with every digital pin open, as a share of its final value | at least 0.8 | 1 | 0.9991 | 1 |
| Greatest 1 us mean of the current from a pin's driver while the pin is ramped over 100 us from its default to the other rail and back, every digital pin (uA) | at most 2 | 1.238 | 1.431 | 1.075 |
| Greatest 1 us mean of the supply current through those pin ramps (uA) | at most 120 | 112.9 | 96.24 | 140 |
| Rising less falling threshold of pd and of each range pin (V) | at least 0.2 | 0.5069 | 0.6395 | 0.3612 |
| Time bias-good is high while an output lies outside 0.8 of the lesser and 1.2 of the greater of its values at the codes before and after, through those pin ramps (for pd, its running value) (us) | at most 0 | 0 | 0 | 0 |
| Current drawn with pd high after a shut-down from running, from the rail and from every pin driver together (pd held high included), from a transient (nA) | at most 100 | 76.35 | 15.15 |  |
| Current drawn with pd high after a shut-down from running, from the rail and from every pin driver together, from a transient, hot and fast (nA) | at most 1000 |  |  | 278.9 |
| Every output in power-down (nA) | at most 1 | 0.4728 | 0.09549 | 0.4259 |
| Time for every output to reach 90% of its final value after pd falls, rail held, after a long power-down and after a 1 us pd pulse (us) | at most 20 | 5.92 | 8.131 | 4.624 |
| Time for bias-good to assert after pd falls, rail held, after a long power-down and after a 1 us pd pulse (us) | at most 20 | 7.835 | 10.71 | 5.918 |
| Least output while bias-good is high through both wake-ups, as a share of its final value | at least 0.8 | 0.9942 | 0.9973 | 0.9858 |
| Greatest output while bias-good is high through both wake-ups, as a share of its final value | at most 1.2 | 1 | 1 | 1 |
| Time for bias-good to fall after pd rises, at the 1 us pulse and at the final shut-down (us) | at most 0.2 | 0.03222 | 0.03 | 0.03407 |
| Time from the fall of bias-good after pd rises to the first output below 80% of its value (us) | at least 0 | 0.06347 | 0.06253 | 0.06426 |
| Time for every output to reach 90% of its final value with pd open, 10 us ramp to 2.7 V (us) | at most 20 | 10.09 | 12.18 | 8.911 |
| Time for bias-good to assert with pd open, same ramp (us) | at most 20 | 11.71 | 14.76 | 9.551 |
| Time for every output to reach 90% of its start-up value after a driver that held pd high for 10 us lets it float (us) | at most 20 | 10.47 | 16.47 | 7.67 |
| Time for bias-good to assert after a driver that held pd high for 10 us lets it float (us) | at most 20 | 12.37 | 19.04 | 8.971 |
| Least output while bias-good is high with pd open, as a share of its final value | at least 0.8 | 0.9976 | 0.9991 | 0.9606 |
| Least output while bias-good is high from the first of pd pulses of 5, 10, 20, 50, 100 and 200 ns to 20 us after the last, as a share of its value before them | at least 0.8 | 0.965 | 0.9556 | 0.9799 |
| Time for every output to reach 90% of its running value after pd falls, 1 ms after it rose from running (us) | at most 20 | 6.014 | 8.255 | 4.676 |
| Time for bias-good to assert after pd falls, 1 ms after it rose from running (us) | at most 20 | 7.79 | 10.76 | 5.967 |
| Least output while bias-good is high after that wake-up, as a share of its running value | at least 0.8 | 0.9988 | 1 | 0.9906 |
| Every output at every range after the trim at range 01, 3.6 V and 27 C, against its nominal, worst range (%) | at most 4 | 0.6863 | 0.9844 | 0.7506 |
| Output spread from 2.7 to 5.5 V at 27 C and code 14, every output, worst range (%) | at most 6 | 1.983 | 2.177 | 1.789 |
| Drift from -40 to 125 C at 3.6 V after the trim at range 01, box method, every output, worst range (ppm/C) | at most 400 | 53.68 | 66.74 | 114.7 |
| Time for every output to reach 90% of its final value at range 00, 10 us ramp to 2.7 and to 5.5 V (us) | at most 20 | 10.12 | 12.2 | 8.932 |
| Time for bias-good to assert at range 00, same ramp (us) | at most 20 | 12.25 | 15.16 | 9.943 |
| Least output while bias-good is high at range 00, as a share of its final value | at least 0.8 | 0.9996 | 0.9995 | 0.9788 |
| Mismatch at range 00 and the reset trim code, one sigma over the mean, output 0 (sigma/mean of 40 samples) | at most 0.04 | 0.01746 |  |  |
| Total supply current at range 11, 3.6 V and 27 C with all outputs delivering, from a transient (uA) | at most 120 | 85.77 |  |  |
| Every output at range 11 with its node held at 2.2 V against its value into the diode load, 2.7 V (%) | at most 1 |  | 0.0618 |  |
| Least output while bias-good is high through rail dips from 2.7 V to 1.6 V and to 1.2 V, 0.1 us edges, held 10 us | at least 0.8 | 0.9396 | 0.9408 | 0.9258 |
| Time for bias-good to assert again after the rail returns from each dip (us) | at most 20 | 3.04 | 4.241 | 1.97 |
| Greatest output while bias-good is high through the start-up ramp and both dips, as a share of its value at 2.7 V | at most 1.2 | 1 | 1.001 | 1 |
| Rail at which the rail detector releases bias-good, DC sweep from 0 to 2.7 V (V) | at most 2.65 | 2.246 | 2.451 | 1.954 |
| Least output at the rail where the rail detector releases, as a share of its value at 2.7 V | at least 0.8 | 1.002 | 1.009 | 0.9423 |
| Greatest output while bias-good is high through the 10 us ramp to 2.7 V, as a share of its final value | at most 1.2 | 1 | 1 | 1 |
| Time bias-good is low while every output is within 10% of its value, rail steps from 5.5 V and from 3.6 V to 2.7 V with 0.1 us edges (us) | at most 0 | 0 | 0 | 0 |
| Time bias-good is high while an output lies outside 0.8 of the lesser and 1.2 of the greater of its values at the codes before and after, every change between two range codes with 0.1 us pin edges (us) | at most 0 | 0 | 0 | 0 |
| Time for every output to settle within 1% of its new value after every change between two range codes (us) | at most 2 | 1.007 | 0.9072 | 1.114 |
| Least output while bias-good is high, as a share of the lesser of its settled values at the codes before and after, every change between two range codes with 0.1 us pin edges, 10 ns time step | at least 0.8 | 0.9964 | 0.9913 | 0.9662 |
| Rises of bias-good in each change between two range codes with 0.1 us pin edges, from the change to the next, 10 ns time step | 1 to 1 | 1 | 1 | 1 |
| Least output while bias-good is high, as a share of the lesser of its settled values at the codes before and after, range 01 to 10 and 10 to 01 with both pins ramped together over 10 us | at least 0.8 | 0.9999 | 1 | 0.9989 |
| Rises of bias-good in each of those two changes, from the start of the ramps to the next change | 1 to 1 | 1 | 1 | 1 |
| Least output while bias-good is high through every rail step of the step bench, down and up, 0.1 us edges, and on its plateaus, as a share of each plateau's value | at least 0.8 | 0.8766 | 0.8521 | 0.9084 |
| Greatest output while bias-good is high through every rail step of the step bench, down and up, and on its plateaus, as a share of each plateau's value | at most 1.2 | 1.1 | 1.118 | 1.071 |
| Greatest distance of an output from its plateau's value, as a share of it, from each rail step to the next, steps from 5.5 V and from 3.6 V to 2.7 V and from 2.7 V to 3.6 and 5.5 V with 1 us edges | at most 0.1 | 0.07633 | 0.1252 | 0.05353 |
| Greatest distance of an output from its plateau's value, as a share of it, from each rail step of the step bench to the next, 0.1 us edges | at most 0.2 | 0.1234 | 0.1479 | 0.09156 |
| Time bias-good is high while an output lies outside 20% of its plateau's value, through every rail step of the step bench and on its plateaus (us) | at most 0 | 0 | 0 | 0 |
| Peak to peak of every output as a share of its mean, 100 mV peak to peak at 100 kHz and at 1 MHz on a 2.8 V rail, whole periods once the outputs have settled (%) | at most 1 | 0.3085 | 0.4766 | 0.2079 |
| Time bias-good is low under that ripple, from its start to the end of the run (us) | at most 0 | 0 | 0 | 0 |
| Greatest excursion of a node of bias-good or of a pin block beyond vdd or below vss, through the power-down bench (V) | at most 0.3 | 0.307 | 0.2743 | 0.3344 |
| Greatest excursion of a node of bias-good or of a pin block beyond vdd or below vss, through the dip bench (V) | at most 0.3 | 0.8858 | 0.9918 | 0.68 |
| Greatest excursion of a node of bias-good or of a pin block beyond vdd or below vss, through the step bench (V) | at most 0.3 | 0.9074 | 1.028 | 0.7081 |
| Greatest excursion of a node of bias-good or of a pin block beyond vdd or below vss, through the pin ramps (V) | at most 0.3 | 0.2316 | 0.2006 | 0.2738 |
| Greatest excursion of a node of bias-good or of a pin block beyond vdd or below vss, through the range changes (V) | at most 0.3 | 0.09578 | 0.1125 | 0.1553 |
| Greatest excursion of a node of bias-good or of a pin block beyond vdd or below vss, through the pd pulses (V) | at most 0.3 | 0.5908 | 0.6218 | 0.4906 |
| Deviation of out0 from the mean of the four outputs, one sigma over mismatch samples, code 14 (sigma of 40 samples) | at most 0.01 | 0.005122 |  |  |
| Deviation of out1 from the mean of the four outputs, one sigma over mismatch samples, code 14 (sigma of 40 samples) | at most 0.01 | 0.00461 |  |  |
| Deviation of out2 from the mean of the four outputs, one sigma over mismatch samples, code 14 (sigma of 40 samples) | at most 0.01 | 0.005109 |  |  |
| Deviation of out3 from the mean of the four outputs, one sigma over mismatch samples, code 14 (sigma of 40 samples) | at most 0.01 | 0.005302 |  |  |
| Whole circuit at 5.5 V and -40 C, trimmed at 3.6 V and 27 C, every output (uA) | 4.17 to 5.83 | 5.004 | 4.953 | 5.023 |
| Least output while bias-good is high, 2.7 V ramp at fast_hot, over mismatch samples (worst of 20 samples) | at least 0.8 |  |  | 0.9563 |
| Time for bias-good to assert, 2.7 V ramp at fast_hot, over mismatch samples (us, worst of 20 samples) | at most 20 |  |  | 9.597 |
| Least output while bias-good is high, 2.7 V ramp at slow_cold, over mismatch samples (worst of 20 samples) | at least 0.8 |  | 0.9986 |  |
| Time for bias-good to assert, 2.7 V ramp at slow_cold, over mismatch samples (us, worst of 20 samples) | at most 20 |  | 14.95 |  |
| Drift from -40 to 125 C at 3.6 V after each sample's own trim, box method, every output, over mismatch samples (ppm/C, worst of 20 samples) | at most 400 | 202.6 |  |  |
| Mismatch at 125 C and the reset trim code, one sigma over the mean, output 0 (sigma/mean of 20 samples) | at most 0.04 | 0.0138 |  |  |
| Greatest deviation of any output from 5.00 uA over the rail from 2.7 to 5.5 V and -40 to 125 C, trimmed at 3.6 V and 27 C (%) | at most 8 | 2.008 | 3.224 | 1.85 |
| Output spread from 2.7 to 5.5 V at -40 C, trimmed at 3.6 V and 27 C, as a share of its mean, every output (%) | at most 6 | 1.656 | 1.627 | 2.34 |
| Output spread from 2.7 to 5.5 V at 125 C, trimmed at 3.6 V and 27 C, as a share of its mean, every output (%) | at most 6 | 1.421 | 1.817 | 1.292 |
| Drift from -40 to 125 C at 2.7 V after trim at 3.6 V and 27 C, box method, 15 C grid, every output (ppm/C) | at most 400 | 105.6 | 142.8 | 86.38 |
| Drift from -40 to 125 C at 5.5 V after trim at 3.6 V and 27 C, box method, 15 C grid, every output (ppm/C) | at most 400 | 109.9 | 161.8 | 31.29 |
| Total supply current at 5.5 V, at -40 and at 125 C, with all outputs delivering, from a transient (uA) | at most 120 | 88.76 | 77.47 | 105.8 |
| Model's output at the reset trim code and 3.6 V, at the corner's temperature (uA) | 3.5 to 6.5 | 4.966 | 4.384 | 5.823 |
| Model's output spread from 2.7 to 5.5 V at 27 C and the reset trim code, as a share of its mean (%) | at most 6 | 2.001 | 2.197 | 1.757 |
| Model's drift from -40 to 125 C at 3.6 V after its own trim at 27 C, box method, 15 C grid (ppm/C) | at most 400 | 53.44 | 65 | 108.2 |
| Model's one-sigma output error at the reset trim code and 3.6 V from the kit's matching coefficients | at most 0.04 | 0.01996 |  |  |
| Model's temperature share, box drift at 3.6 V after trim times the 165 C range (%) | at most 6.6 | 0.8818 | 1.073 | 1.785 |
| Model's process share, untrimmed output at 3.6 V against 5.00 uA (%) | -30 to 30 | -0.6863 | -12.32 | 16.45 |
| Model's trim share, output after its own trim at 3.6 V and 27 C against 5.00 uA (%) | at most 4 | 0.6863 | 0.8533 | 0.8825 |
| Model's output at the corner's own rail and temperature, trimmed at 3.6 V and 27 C (uA) | 4.17 to 5.83 | 4.966 | 4.986 | 5.018 |
| Noise model from the block runs against whole-circuit .noise, out0 rms from 0.1 Hz to 10 kHz, code 14, fully-on trim switch terms left out (%) | at most 20 | 1.681 |  |  |

The run ends SIGNOFF OPEN: 94 of 100 spec items pass, and every item that
fails is on signoff/pending, which CI prints: pin_edge_idd, rail_step,
node_swing_powerdown, node_swing_dip, node_swing_step and node_swing_pulse.
The planted faults run in `.ci/run`, not in `make results`. `signoff run
signoff/core.toml` (2026-12-26) ends SIGNOFF PASS with both of its faults
caught. The supply spread at tt (1.98%) meets its 3% stretch goal and the
drift at tt (54 ppm/C) its 150 ppm/C stretch goal.

Over the whole box (rows box_error to idd_box) one trim at 3.6 V and 27 C
holds every output within 2.01% (tt), 3.22% (slow_cold) and 1.85%
(fast_hot) of 5.00 uA from 2.7 to 5.5 V and -40 to 125 C, the supply spread
stays under 2.4% at -40 and 125 C, the trimmed drift under 162 ppm/C at 2.7
and 5.5 V, and the supply current at 5.5 V under 106 uA. Before the refit of
the core the same rows read up to 10.19%, 8.37%, 508 ppm/C and 130.6 uA, all
at fast_hot (`signoff sim` of the benches box and startup on the first cut,
schematic blocks with the extracted core, 2026-12-26).

The misses are these. pin_edge_idd: the greatest 1 us mean of the supply
current through the pin ramps is 140 uA at fast_hot with rng1 ramped to
range 11, where the part's own settled current at 5.5 V and 125 C is
129 uA (`signoff sim` of the bench range_idd at fast_hot, schematic blocks
with the extracted core), because the outputs double; every other pin ramp stays under
118 uA. rail_step: on the 1 us fall from 5.5 to 2.7 V the outputs sag 12.5%
below their value at slow_cold (Rail steps and ripple, above).
node_swing_powerdown, node_swing_dip, node_swing_step and node_swing_pulse:
nodes of the pin inputs go 0.31 to 1.03 V beyond the rails (the delay node
of rng0's input on rail steps and dips, and y of pd's input on pd's own
edges); the attempts are in doc/design_notes.rst (Nodes beyond the rails,
and Attempts on the delay node and the kicks of the pin block).

The model follows the whole circuit within 0.067% at tt, 0.13% at slow_cold
and 0.027% at fast_hot from 2.7 to 5.5 V at the corner's own temperature
(row model_agreement), and its own rows hold the same limits as the
transistors' rows. The noise model meets `.noise` within 1.7% at tt.

The datasheet (doc/datasheet.rst) gives the electrical table over the
corners and the crossings, the pins, the error budget, the noise and the
curves.

## The model

model/toprailbias.py is the circuit's equations. I_IN flows through R_IN
from the rail into M1, each nagata branch is its count of W=1 L=4 units at
V_refa less its tap drop, and the branches share one cascode. The ctat share
is the summing mirror's feed less the diode's law through R_V, the summing
mirror gives 0.8 and 5.8 of the sum, the trim mirror (28 + c)/43 and the
legs one to one, each times its stage's own simulated error and output
conductance. The unit law is an EKV fit, weak to strong inversion, with its
residual kept on the sweep grid. The core's sizes (taps, branch counts, M1, R_c, the unit
lengths of R_IN and R_V and the summing mirror's counts) are an argument of
the model, whose default is the drawn core, so `make fit` can solve other
sizings from the same block runs.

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
combined continuous models, from its last run (2026-12-25), on the first
cut: before the pin input blocks were added and before the core was refitted
over the whole box, so they show the first cut's climb at 5.5 V when hot.
They were not redrawn since, except the drawn core and the rail rejection
(2026-12-26). The core is plotted against the rail and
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
power-down switch at the head of R_IN with its gate clamps, and the
summing mirror's rail decoupling) is drawn by layout/core.py, which `make
layout` runs to write build/layout/core.gds. It measures 138.5 by 389.1 um
(53,892 um², the figure core.area_um2 of `signoff run signoff/core.toml` on
the drawn layout, 2026-12-26). The resistors form one array of
unit rows with a dummy at each end, in which every group is split into
halves about the array's centre (a group of odd count puts its extra unit in
the lower or upper row by turns). M1 and the four branches share one row of
the W=1 L=4 unit, B1 in the centre slot. The ctat diode and its mirror are
interdigitated in two mirrored rows, and the summing mirror's 68 units and
the replica's 5 form a common-centroid array in one n-well with its tap
ring. Rb and the decoupling of gate and sum sit in the same n-well, and the
channel tracks keep the PMOS gates' nets apart from the vss side with a vdd
track between them. A substrate ring encloses the cell.

signoff/core.toml judges the cell alone: zero DRC errors in the kit's
KLayout deck and in Magic, an LVS match in netgen (43 devices after its
merging of parallel and series units, 8 ports), the
core's current into a copy of the trim mirror's input from 2.7 to 5.5 V at
27 C, at most 4.5% spread, and the row headroom_share. That row sweeps the
rail from 0.8 to 2.7 V into the same copy and bias-good's headroom copy, and
reads the core current, as a share of its value at 2.7 V, at the rail where
the headroom copy trips, and must be at least 0.8. It holds the replica on
the core alone, because on the whole circuit the rail detector now trips
above the replica and would mask a fault in it. `signoff run
signoff/core.toml` (2026-12-26, extracted layout) ends SIGNOFF PASS, with
the spread 2.07% at tt, 2.27% at slow_cold and 1.81% at fast_hot, the
headroom share 0.998, 1.013 and 0.867, and 3,751 fF of extracted wiring.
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
| `make results` | sets up the Python environment, runs every row of the whole circuit at every corner (`signoff run --only lock,spec`), prints the per-corner table of the README and ends with signoff's verdict line |
| `make test` | sets up the Python environment, runs the unit tests, then `signoff run` on every configuration in signoff/ |
| `make core-sweep` | sweeps the core alone at tt over temperature and rail, and tabulates each nagata branch, their sum and I_IN against the rail at -40, 27 and 125 C |
| `make crossings` | runs the crossings that CI leaves out (sheet against process, 1 us and 1 ms rail ramps, rail sweep of bg, ripple, branch tracking, the pin ramps, pd pulses and range changes at the sheet extremes, the rail steps and ripple of the benches step, rail_step and ripple at the sheet extremes, and the rail rejection of out0); `python scripts/crossings.py pins` runs one section alone (pins, time or rejection among them) |
| `make plots` | redraws the plots in doc/plots, the drawn core among them, and runs the rail rejection crossings first when their CSV is missing |
| `make records` | writes the model's trim transfer, trimmed drift at 2.7 and 5.5 V and supply spread at -40 and 125 C at the three corners, each spot-checked on the schematic, to build/records/records.txt |
| `make fit` | searches the core's taps, branch counts, M1, R_c, R_IN, R_V and summing mirror counts on the model over tt, ss and ff with both sheet extremes, prints today's figures and the best candidates', and runs them on the schematic beside the model |
| `make resistor-noise` | checks that res_high_po makes thermal noise in ngspice |
| `make classic-shift` | runs the whole circuit at tt on the combined models and on the classic ngspice library and writes the shift to build/classic_shift.txt |

`make results` leaves the planted faults out, so its last line reads
SIGNOFF PARTIAL when every row it ran is met or listed: PARTIAL means that
`--only` left checks out, not that anything failed (a failed row that is not
listed ends SIGNOFF FAIL and the target fails). `make test` runs every check
and gives the full verdict.

`make test` is what CI (`.ci/run`) calls. A whole CI run on 8 cores from a
clean clone with an empty HOME, the Python environment, the layout and the
planted faults included, took 32 min 16 s (2026-12-26), 1442 s of it in
the spec rows and 348 s in the planted faults. `make results` alone took
16 min 12 s on 8 cores with nothing else running (2026-12-26), 954 s of it
in the spec rows, and range_bg takes 2 min 23 s at tt with `signoff sim`.
The whole CI run is over the 20 minutes that it should stay under.
The time goes into operating points: signoff runs ngspice in its HSPICE compatibility
mode, in which a `.dc` sweep runs the whole operating-point search at every
point, and the drift bench sweeps the temperature of the whole circuit, with
its three pin inputs, at every corner and over 20 seeded samples. The
supply, range and model benches ramp the rail slowly in a transient and read
the outputs at the sweep's rails, the detector bench sweeps only a window
that a fast ramp places around its trip, and the range bench judges its
drift on a 15 C grid. The design notes (Bench run time) show that each of
these keeps its figures.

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
