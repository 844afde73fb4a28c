toprailbias datasheet
=====================

toprailbias is a bias current reference for a power-management chip in
SKY130. It runs straight from the unregulated input rail and gives four
trimmed 5.00 uA outputs before any internal supply exists. It needs no
start-up circuit, because its input current is forced by the rail through a
resistor and the circuit has no zero-current state.

Features
--------

- Four 5.00 uA current outputs, sourced into the diode of the stage fed.
- Input rail from 2.7 to 5.5 V, junction temperature from -40 to 125 C.
- A multi-peak, temperature-compensated Nagata mirror, with no amplifier, no
  loop and no start-up circuit.
- Static 5-bit trim, (28 + c)/43 of the core current, 0.65 to 1.37 of
  nominal.
- Output range of 2.5, 5, 7.5 or 10 uA a leg, set after the trim.
- Power-down that draws nanoamperes from the rail and the pin drivers
  together, with a defined wake-up.
- Weak pulls on every digital pin, so an open pin gives the default code,
  range and "on", and an input with hysteresis on pd and the range pins.
- A bias-good output that is high once every output has passed its knee,
  and low in power-down, below the rail that the core needs, while pd or a
  range pin changes, and soon after the legs lose their current (rows
  pd_pulse_bg and step_bg_level). The trim pins are static, and bg does not
  flag a change of their code.
- One trim at 3.6 V and 27 C holds every output within 3.3% of 5.00 uA over
  the whole box, 2.7 to 5.5 V and -40 to 125 C (row box_error, extracted
  core, at the three corners).
- Every mirror gate decoupled to its own rail, so a 2.8 V step of the rail in
  0.1 us moves the outputs by under 20% and 100 mV of ripple at 1 MHz by
  under 0.5% peak to peak (rows rail_step_fast and ripple, ``make results``,
  2026-12-26, extracted core, at the three corners).
- g5v0d10v5 MOS devices and res_high_po resistors only. The core is drawn
  in 138.5 by 389.1 um (``make layout``; 53,892 um² in ``signoff run
  signoff/core.toml``, 2026-12-26, drawn layout).

Block diagram
-------------

::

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

The nagata block sums four branches that peak at staggered input currents,
so its sum stays flat while the rail moves the input current by a factor of
three. The ctat block adds VGS/R_V, which falls with heat, to cancel the
rise of the nagata sum. The trim mirror scales the sum of the two, and the
output legs copy it four times.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Type
     - Function
   * - vdd
     - supply
     - input rail, 2.7 to 5.5 V
   * - vss
     - supply
     - ground
   * - pd
     - input with hysteresis, pulled low
     - power-down at rail levels, high turns the reference off, open leaves it on once the rail has settled
   * - rng1 rng0
     - static inputs with hysteresis, pulled to 01
     - output range at rail levels, (r + 1) x 2.5 uA a leg
   * - trim4..trim0
     - static input, pulled to 01110
     - trim code at rail levels, MSB first
   * - out0..out3
     - current output
     - 5.00 uA at range 01, sourced into the load
   * - bg
     - output
     - bias-good, rail to rail, high once the outputs are valid

.. list-table:: Digital pins, least to greatest over tt, slow_cold and fast_hot
   :header-rows: 1

   * - Pin
     - Open default
     - Pull
     - Pull current, 2.7 / 5.5 V (uA)
     - Rising threshold, 2.7 / 5.5 V (V)
     - Falling threshold, 2.7 / 5.5 V (V)
     - Hysteresis, 2.7 / 5.5 V (V)
   * - pd
     - low (on)
     - to vss, always on
     - 0.11-0.14 / 0.49-0.77
     - 1.59-1.70 / 3.06-3.14
     - 1.07-1.23 / 2.49-2.62
     - 0.36-0.64 / 0.43-0.65
   * - rng1
     - low
     - to vss, released in power-down
     - 0.11-0.14 / 0.49-0.77
     - 1.59-1.70 / 3.06-3.14
     - 1.07-1.23 / 2.49-2.62
     - 0.36-0.64 / 0.43-0.65
   * - rng0
     - high
     - to vdd, released in power-down
     - 0.21-0.24 / 1.07-1.43
     - 1.59-1.70 / 3.06-3.14
     - 1.07-1.23 / 2.49-2.62
     - 0.36-0.64 / 0.43-0.65
   * - trim4, trim0
     - low
     - to vss, released in power-down
     - 0.10-0.13 / 0.50-0.77
     - no input block, drive rail to rail
     -
     -
   * - trim3, trim2, trim1
     - high
     - to vdd, released in power-down
     - 0.21-0.24 / 1.07-1.43
     - no input block, drive rail to rail
     -
     -

The thresholds, the hysteresis and the pull currents are from the pin bench
of ``make results`` (2026-12-26, schematic blocks, extracted core): each pin is ramped over 100 us from its default to the
other rail and back at 2.7 and 5.5 V, and the pull current is the greatest
1 us mean from its driver. Drive the pins rail to rail through up to
1 kohm; a level between the thresholds switches every device that the pin
controls once, and a pin parked there draws the trigger's crowbar current
from the rail (row pin_edge_idd).

Operation
---------

Apply the rail and the trim code together. The outputs reach 90% of their
final value within 12.18 us of the start of a 10 us ramp to 2.7 V, and bg
is asserted within 14.76 us (slow_cold, ``make results``, 2026-12-26,
extracted core; "the same run" below is this one). bg is asserted when three comparators agree: a replica of the summing
stack conducts, the nagata sum has passed its knee, and the sense leg has
carried current for some microseconds. bg stays low while the outputs
carry no current, and falls after them when they lose it: through pd pulses
of 5 to 200 ns the least output while bg is high is at least 0.95 (row
pd_pulse_bg), and on 0.1 us rail steps at least 0.85 (row step_bg_level),
both from ``make results`` (2026-12-26), extracted core.

The pins may be left open while whatever drives them comes up. Each has a
weak pull to its default that needs no current of the core: pd low (on),
the trim pins to 01110 and the range pins to 01. With every pin open the
part settles as with the default codes driven (row pins_open below). On a
fast ramp of the rail, the pins pulled to vss (trim4, trim0, pd and rng1)
first float up with the rail, coupled through the gate capacitance of their
pull-downs, whose gates are on vdd. The outputs can then exceed 1.2 times
their settled value for some microseconds while bg is high, and an open pd
can turn the part off briefly on a fast ramp to 5.5 V. Drive the pins where
that matters.

Power-down. pd high opens a switch at the head of R_IN, clamps every mirror
gate to its off rail and holds bias-good at "not good". bg is the NOR of
the comparators, pd's input and the change line, so it falls within
nanoseconds of pd, before any output falls below 80%. When pd falls the
part starts as on a rail ramp, and every part of bias-good qualifies again
before bg rises. The same holds after a pd pulse of 1 us and after 1 ms in
power-down. Pulses of 5 to 200 ns either never reach the outputs or hold bg
low until the outputs are back. In power-down the part draws 76 nA at tt,
15 nA at slow_cold and 279 nA at fast_hot from the rail and the pin drivers
together (rows pd_idd and pd_idd_hot of the same run, extracted core), most of it into pd's pull-down; the
trim and range pulls are released, so drive those pins or accept that they
float. A driver that lets go of pd after holding it high for 10 us wakes
the part within 16.5 us, and bg within 19.0 us (slow_cold, rows pd_release
and pd_release_tbg of the same run), with no capacitance on pd beyond its
own wiring. A longer power-down lengthens the release, and bg can then take
more than 20 us at slow_cold (the same bench's deck with pd held high for
100 us and 1 ms, schematic blocks with the extracted core; the design notes
give the figures under "pd released after a long power-down"). The pull-down draws tens of nanoamperes at most, so the
wake-up also grows in proportion to any further capacitance that the driver
leaves on pd. Drive pd low where the wake-up time matters: driving pd low
gives the wake-up figures of the table below.

Output range. The range code r sets every output to (r + 1) x 2.5 uA. The
range is switched in the output legs after the trim, so trim once at range
01 and the trim holds at every range. The switches join each group's main
and cascode, so no mirror gate moves: bg falls before the switches move, and
the outputs settle within 1% of their new value within 1.11 us at 3.6 V
(row range_settle of the same run, extracted core). bg rises once after
each change, when bias-good's presence has qualified again from a full
reset, 1.86 to 3.75 us after the pin edge at the corners' own rails. If
both range pins move together, one crosses its threshold before the other
and the legs pass through the code between for a moment, but each crossing
resets the presence, so bg still rises once, after the later one (bench
range_bg of the same run). At range 11, with the rail at 2.7 V,
an output held at 2.2 V stays within 0.062% of its value into the
diode load (row range_compliance of the same run, slow_cold).

Rail detector. A detector keyed to the rail's level holds bias-good at "not
good" while the rail is below the need of the headroom replica, so bg falls
on a dip of the rail and qualifies again when it returns. It releases at
1.95 to 2.45 V at the three corners (row rail_trip, ``.ci/run`` of
2026-12-25, extracted core) and bg first rises at 1.83 to 2.54 V over the
crossings (``make crossings``, schematic, before the pin input blocks), below the least rail less 50 mV of
ripple, and draws nothing in power-down.

Trim procedure
--------------

Trim at 3.6 V and 27 C. With every output in its load, search the five pins
MSB first, keeping a bit when the mean output is at or below 5.00 uA, then
compare the codes either side and keep the one whose worst output is nearer
5.00 uA. Code c gives (28 + c)/43 of the core current, one step of 1/43 of
nominal. The untrimmed code is 01110b (14, gain 0.977), which centres the
untrimmed spread. The trim search of ``make results`` (2026-12-26) finds
codes 14 (tt), 19 (slow_cold) and 8 (fast_hot) on the extracted core. On
the first cut, before the core was refitted, ``make crossings`` found codes
5 to 25 at the crossings on the schematic.

Load and compliance
-------------------

Each output is specified into the 1.8 V NMOS diode of the stage fed
(nfet_01v8, W = 2 um, L = 1 um), which sits at 0.77 V at 5 uA at slow_cold
(an operating point of the diode alone on signoff's slow_cold header, -40 C,
2026-12-25).
An output leg is a cascoded PMOS mirror. At slow_cold and the least rail of
2.7 V, at range 11 (10 uA, the least headroom in the legs), an output held
at 2.2 V stays within 0.062% of its value into the diode load (row
range_compliance of ``make results``, 2026-12-26, extracted core). You can
therefore load an output with any node from ground to 2.2 V at 2.7 V. A
digital pin driven against its pull draws at most 1.43 uA at 5.5 V (row
pin_pull, slow_cold, greatest 1 us mean through a 100 us ramp) and nothing
when driven to its default. Drive the pins through a resistance of
up to 1 kohm to the rail or ground. bg drives one g5v0d10v5 inverter.

Electrical characteristics
--------------------------

The sign-off corners are tt (3.6 V, 27 C), slow_cold (ss, high sheet
resistance, 2.7 V, -40 C) and fast_hot (ff, low sheet resistance, 5.5 V,
125 C). A row's own rail or temperature is stated, and a limit marked
(project) is one of the project's own rows beyond the specification.
Extracted figures are from ``make results`` (``signoff run
signoff/toprailbias.toml --only lock,spec``, 2026-12-26), which simulates
the drawn core from its extraction and the other blocks from their
schematics. Crossing figures are from ``make crossings`` on the schematic
(2026-12-26), in its sections sheet, trimmed, tracking, time, rejection and
dip, which add ss with low R and ff with high R at -40, 27 and 125 C and
the trimmed part at 2.7 V hot and 5.5 V cold. Figures marked make fit are
from the schematic runs of ``make fit`` at tt, ss and ff with both sheet
extremes. The crossings' start-up ramps, rail sweep, 50 mV ripple and modes
sections were run on the first cut only, and their figures are left out.

.. list-table::
   :header-rows: 1
   :widths: 30 10 14 14 14 18

   * - Parameter
     - Limit
     - Least
     - Typical (tt)
     - Greatest
     - Source of least and greatest
   * - Output after trim, 3.6 V, 27 C (uA)
     - 4.8 to 5.2
     - 4.951
     - 4.966
     - 5.046
     - slow_cold (extracted); crossing ss, low R (schematic)
   * - Output at the corner's own rail and temperature, trimmed at 3.6 V, 27 C (uA)
     - 4.17 to 5.83
     - 4.953
     - 4.966
     - 5.075
     - crossings ss, high R and ss, low R, 5.5 V, -40 C (schematic)
   * - Every output over 2.7 to 5.5 V and -40 to 125 C, trimmed at 3.6 V, 27 C (% from 5.00 uA)
     - 8 (project)
     -
     - 2.01
     - 3.22
     - slow_cold (extracted, row box_error); the six combinations of make fit reach 3.22 (schematic)
   * - Untrimmed output, code 14, 3.6 V (uA)
     - 3.5 to 6.5
     - 3.933
     - 4.966
     - 6.496
     - crossings ff, high R, 125 C and ss, low R, 125 C (schematic)
   * - Supply spread, 2.7 to 5.5 V, 27 C (%)
     - 6
     - 1.43
     - 1.98
     - 2.34
     - crossings ss, low R and ff, high R (schematic)
   * - Supply spread, 2.7 to 5.5 V, -40 C (%)
     - 6 (project)
     - 1.63
     - 1.66
     - 2.34
     - slow_cold and fast_hot (extracted, row supply_spread_cold); crossings 2.06 to 2.18 (schematic)
   * - Supply spread, 2.7 to 5.5 V, 125 C (%)
     - 6 (project)
     - 1.29
     - 1.42
     - 2.43
     - fast_hot (extracted, row supply_spread_hot); crossing ff, high R (schematic)
   * - Drift, -40 to 125 C, 3.6 V, box method (ppm/C)
     - 400
     - 54
     - 54
     - 115
     - tt and fast_hot (extracted)
   * - Drift, -40 to 125 C, 2.7 V, trimmed at 3.6 V, 27 C (ppm/C)
     - 400 (project)
     - 86
     - 106
     - 165
     - fast_hot (extracted, row drift_low_rail); make fit, ff, high R (schematic)
   * - Drift, -40 to 125 C, 5.5 V, trimmed at 3.6 V, 27 C (ppm/C)
     - 400 (project)
     - 31
     - 110
     - 177
     - fast_hot (extracted, row drift_high_rail); make fit, ff, high R (schematic)
   * - Mismatch of out0, code 14, one sigma over the mean
     - 0.04
     -
     - 0.016
     -
     - 40 seeded samples at tt (extracted)
   * - Drift over 20 samples, each trimmed (ppm/C)
     - 400
     -
     - 203
     -
     - worst of 20 samples at tt (extracted)
   * - Start-up, 90% of final, 10 us ramp to 2.7 V (us)
     - 20
     - 8.91
     - 10.09
     - 12.18
     - fast_hot and slow_cold (extracted)
   * - bg asserted, same ramp (us)
     - 20
     - 9.56
     - 11.72
     - 14.76
     - fast_hot and slow_cold (extracted)
   * - Least output at bg's assertion, same ramp (share of final)
     - 0.8
     - 0.961
     - 0.998
     - 0.999
     - fast_hot and slow_cold (extracted)
   * - From a forced zero state at 2.7 V, 90% of final (us)
     - 20
     - 4.34
     - 5.62
     - 7.75
     - fast_hot and slow_cold (extracted)
   * - Supply current, 3.6 V, 27 C, all outputs delivering (uA)
     - 120
     -
     - 65.9
     -
     - tt (extracted), mean of the last 5 us of a ramp
   * - Supply current, 5.5 V, -40 and 125 C, all outputs delivering (uA)
     - 120 (project)
     - 69.1
     - 88.8
     - 105.8
     - slow_cold and fast_hot processes (extracted, row idd_box)
   * - Supply current at range 11, 3.6 V, 27 C (uA)
     - 120
     -
     - 85.8
     -
     - tt (extracted), from a transient
   * - Every output at every range after the range-01 trim, 3.6 V, 27 C (% from nominal)
     - 4
     -
     - 0.69
     - 0.98
     - tt and slow_cold (extracted)
   * - Mismatch of out0 at range 00, code 14, one sigma over the mean
     - 0.04
     -
     - 0.017
     -
     - 40 seeded samples at tt (extracted)
   * - Settling within 1% after a range change, 3.6 V (us)
     - 2 (project)
     - 0.907
     - 1.007
     - 1.114
     - slow_cold and fast_hot processes (extracted)
   * - bg asserted after a range change, at the corner's own rail (us)
     - none
     - 1.86
     - 2.71
     - 3.75
     - fast_hot and slow_cold (extracted), bench range_bg
   * - Least output while bg is high through range changes, 0.1 us edges and 10 us ramps of both pins (share of the lesser settled value)
     - 0.8 (project)
     - 0.966
     - 0.996
     - 1.000
     - fast_hot and slow_cold (extracted)
   * - Current into a digital pin driven against its pull (uA)
     - 2
     - 1.08
     - 1.24
     - 1.43
     - fast_hot and slow_cold (extracted), greatest 1 us mean through a 100 us ramp
   * - Supply current with pd high (nA)
     - 100 (1000 hot)
     - 15.2
     - 76.4
     - 279
     - slow_cold and fast_hot (extracted), from the rail and every pin driver together, pd held high included
   * - Every output with pd high (nA)
     - 1
     - 0.096
     - 0.47
     - 0.47
     - slow_cold and tt (extracted)
   * - After pd falls, 90% of final, at 2.7 and 5.5 V (us)
     - 20
     - 4.40
     - 5.92
     - 8.13
     - fast_hot and slow_cold (extracted)
   * - After pd falls, bg asserted (us)
     - 20
     - 5.41
     - 7.84
     - 10.71
     - fast_hot and slow_cold (extracted)
   * - bg low after pd rises (ns)
     - 200
     - 12.9
     - 32.2
     - 34.1
     - slow_cold and fast_hot (extracted), through the pd input block
   * - After a driver that held pd high for 10 us lets it float, 90% of final, 2.7 V, pd loaded by its wiring alone; a longer power-down takes longer (us)
     - 20 (project)
     - 7.67
     - 10.47
     - 16.47
     - fast_hot and slow_cold (extracted)
   * - The same, bg asserted; after a longer power-down it can exceed 20 at slow_cold (us)
     - 20 (project)
     - 8.97
     - 12.37
     - 19.04
     - fast_hot and slow_cold (extracted)
   * - Least output while bg is high, rail dips to 1.6 and 1.2 V, 0.1 us edges
     - 0.8
     - 0.926
     - 0.940
     - 0.992
     - fast_hot (extracted); crossing ss, high R, -40 C, 2 us edges (schematic)
   * - bg back after the rail returns from a dip (us)
     - 20
     - 1.97
     - 3.04
     - 4.24
     - fast_hot and slow_cold (extracted)
   * - Every output through rail steps between 2.7 and 5.5 V, 1 us edges (greatest share from its value)
     - 0.1 (project)
     - 0.027
     - 0.076
     - 0.125
     - crossing ss, low R, 125 C (schematic); slow_cold (extracted), listed in signoff/pending
   * - Every output through the same steps, 0.1 us edges (greatest share from its value)
     - 0.2 (project)
     - 0.082
     - 0.123
     - 0.155
     - crossings ss, low R, 125 C and ff, high R, -40 C (schematic)
   * - Output peak to peak for 100 mV of ripple on 2.8 V, 100 kHz and 1 MHz (% of its mean)
     - 1 (project)
     - 0.18
     - 0.31
     - 0.48
     - fast_hot and slow_cold (extracted)
   * - Rail rejection of out0 at 1 MHz, 2.7 to 5.5 V (%/V)
     - none
     - 1.77
     - 2.17
     - 2.74
     - crossings ss, low R, 125 C and ff, high R, -40 C (schematic, make crossings rejection)

Note that the specification holds the supply spread at 27 C and the drift
at 3.6 V only. The project holds the whole box as well: every output within
8% of 5.00 uA after one trim, the spread at most 6% at -40 and 125 C, the
trimmed drift at most 400 ppm/C at 2.7 and 5.5 V and the supply current at
most 120 uA at 5.5 V. The first cut climbed by up to 10.2% at 5.5 V and
125 C (``signoff sim`` of the bench box at fast_hot, schematic blocks with
the extracted core, 2026-12-26); the refitted core holds the box to 3.2%
(row box_error in the table above; the design notes give the refit). The
long records of the model, with their spot checks on the schematic, are of
the refitted core (``make records``, 2026-12-26).

On rail dips below the specified 2.7 V with 0.1 us edges, the rail detector
pulls bg low and bias-good qualifies again when the rail returns. On steps
of the rail within 2.7 to 5.5 V every mirror gate follows its rail through
its decoupling, so the outputs move by at most 15.5% with 0.1 us edges
(crossing ff, high R, -40 C, schematic) and bg is never high with an output
outside 20% of its value (``make results``, extracted core). With 1 us edges
the outputs sag by up to 12.5% at slow_cold while the rail falls
(``make results``, extracted core), which the project's 10% row misses
(listed in signoff/pending). The dips at ss with low R and ff with high R
at every range have not been run on the present core. On the first cut,
five of them at ff with high R gave a least output share of 0.705 to 0.800
while bg was high (``make crossings``, schematic, 2026-12-25), and they are
listed as biasgood_dip in signoff/pending.

Pins and modes at the crossings
-------------------------------

``python scripts/crossings.py pins`` (the pin section of ``make
crossings``, schematic, 2026-12-25, 658 s on four workers) runs the pin
ramps, the pd pulses and the range changes
of the sign-off benches at ss with low R and ff with high R, -40 and 125 C:
286 figures met and 22 missed, with no failed run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Least
     - Greatest
     - Misses
   * - Current from a pin's driver through its ramp, 2.7 and 5.5 V (uA)
     - 2
     - 0.075
     - 1.76
     - none
   * - Rising threshold of pd and the range pins, 2.7 to 5.5 V (V)
     - none
     - 1.589
     - 3.138
     -
   * - Falling threshold (V)
     - none
     - 1.070
     - 2.630
     -
   * - Hysteresis (V)
     - 0.2
     - 0.364
     - 0.643
     - none
   * - bg high with an output out of its band, pin ramps and range changes (us)
     - 0
     - 0
     - 0
     - none
   * - Settling within 1% after a range change (us)
     - 2
     - 0.597
     - 0.945
     - none
   * - Least output while bg is high through pd pulses of 5 to 200 ns
     - 0.8
     - 0.941
     - 0.998
     - none
   * - Supply current through the pin ramps, greatest 1 us mean (uA)
     - 120
     - 48.6
     - 172.4
     - 14 of 64 cases, at 125 C and at 5.5 V, -40 C with ss, low R
   * - Node beyond the rails, pin ramps (V)
     - 0.3
     - 0.000
     - 0.400
     - pd ramped at 2.7 V, -40 C (0.354 and 0.400)
   * - Node beyond the rails, pd pulses (V)
     - 0.3
     - 0.287
     - 0.672
     - 6 of 8 cases

The supply current and pulse misses are those of the rows pin_edge_idd and
node_swing_pulse at the sign-off corners; with the pin-ramp swing they are
listed in signoff/pending as pin_crossings.

Model
-----

model/toprailbias.py is the circuit's equations with parameters fitted from
block runs that ``signoff run`` makes at every corner. In the run of
``make results`` (2026-12-26) it follows the whole circuit (extracted core) within 0.067% at tt, 0.13% at slow_cold and
0.027% at fast_hot from 2.7 to 5.5 V at the corner's own temperature, where
the specification allows 2%.

Error budget
------------

The shares below are printed by the model bench at each corner
(``make results``, 2026-12-26, model fitted on the extracted core's devices
at their drawn sizes). The supply share is the spread from 2.7 to 5.5 V at
27 C, the temperature share is the box drift at 3.6 V over the 165 C range,
the process share is the untrimmed output's offset from 5.00 uA, the
mismatch share is one sigma from the kit's matching coefficients and the
trim share is the offset left after the trim at 3.6 V and 27 C.

.. list-table::
   :header-rows: 1

   * - Share (%)
     - tt
     - slow_cold
     - fast_hot
   * - Supply, 27 C
     - 2.00
     - 2.20
     - 1.76
   * - Supply at the corner's own temperature (rows supply_spread_cold and supply_spread_hot hold it on transistors)
     - 2.00
     - 1.64
     - 1.07
   * - Temperature
     - 0.88
     - 1.07
     - 1.79
   * - Process, untrimmed
     - -0.69
     - -12.32
     - +16.45
   * - Mismatch, one sigma
     - 2.00
     - 2.32
     - 1.99
   * - Trim residual
     - 0.69
     - 0.85
     - 0.88

Each share has a row that holds it to the limit of the specification's row
it stands for: 6% of supply spread, 6.6% of temperature (400 ppm/C over
165 C), 30% of process, 4% of mismatch and 4% of trim. The model's one-sigma
mismatch at tt is 0.0200, against 0.0164 over the 40 seeded samples.

Output noise
------------

.. list-table:: noise bench of ``make results`` (2026-12-26), tt, 3.6 V, 27 C, code 14, extracted core
   :header-rows: 1

   * - Figure
     - Transistors
     - Model
   * - out0 density at 1 Hz (pA/sqrt(Hz))
     - 168.1
     - not printed
   * - at 10 Hz
     - 60.4
     - not printed
   * - at 1 kHz
     - 8.22
     - not printed
   * - at 100 kHz
     - 2.66
     - not printed
   * - out0 rms, 0.1 Hz to 10 kHz (pA)
     - 761.0
     - 773.7 (1.68% above)

The bench prints the model's rms alone; its composition of the blocks'
densities is drawn in the noise plot below (``make plots``, first cut). The
rms splits into 595.9 pA from the core's current into the trim mirror,
485.3 pA from the trim mirror and 127.6 pA from the legs.

Flicker noise of the ctat pair and the trim mirror dominates below 10 kHz.
The trim mirror's fully-on switches get negative thermal noise from the
kit's model, so their terms (-1.13 pA together in that run) are left out of
the total and bounded at 0.91 pA from each switch's channel resistance under
its cascode.

Curves
------

The curves are drawn by ``make plots`` from the schematic with the kit's
combined continuous models. They are from its last run (2026-12-25) on the
first cut, before the pin input blocks were added and before the core was
refitted, and were not redrawn since, so they show the first cut's climb at
5.5 V when hot; the figures above give the refitted core. The layout picture
and the rail rejection are redrawn (2026-12-26).

.. image:: plots/output_rail.png

.. image:: plots/output_temperature.png

.. image:: plots/startup.png

.. image:: plots/trim_transfer.png

.. image:: plots/output_noise.png

.. image:: plots/core_layout.png

Model set
---------

Every figure uses the kit's combined models under
$PDK_ROOT/sky130A/libs.tech/combined (the continuous set, with the corner
files that signoff's header names). On the kit's classic ngspice library
every output reads 4.593 uA against 4.919 uA at tt, 3.6 V, 27 C and code 14,
6.6% low, and the supply current 6.1% low (``make classic-shift``,
schematic). Most of that shift comes from the classic library's own
fixed-width res_high_po models, which alone move the outputs by -9.0%. Trim
the part on the model set that your flow uses.
