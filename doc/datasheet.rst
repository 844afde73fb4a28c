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
- A bias-good output that is high once every output has passed its knee.
- g5v0d10v5 MOS devices and res_high_po resistors only. The core is drawn
  in 109.9 by 289.3 um (``signoff run signoff/core.toml``).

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
   * - trim4..trim0
     - static input
     - trim code at rail levels, MSB first
   * - out0..out3
     - current output
     - 5.00 uA sourced into the load
   * - bg
     - output
     - bias-good, rail to rail, high once the outputs are valid

Operation
---------

Apply the rail and the trim code together. The outputs reach 90% of their
final value within 7.1 us of the start of a 10 us ramp to 2.7 V, and bg is
asserted within 9.1 us (``signoff run signoff/toprailbias.toml``, extracted
core). bg is asserted when three comparators agree: a replica of the summing
stack conducts, the nagata sum has passed its knee, and the sense leg has
carried current long enough to charge 1 pF. bg stays low while the outputs
carry no current.

Trim procedure
--------------

Trim at 3.6 V and 27 C. With every output in its load, search the five pins
MSB first, keeping a bit when the mean output is at or below 5.00 uA, then
compare the codes either side and keep the one whose worst output is nearer
5.00 uA. Code c gives (28 + c)/43 of the core current, one step of 1/43 of
nominal. The untrimmed code is 01110b (14, gain 0.977), which centres the
untrimmed spread. The trim search of ``signoff run
signoff/toprailbias.toml`` finds codes 15 (tt), 20 (slow_cold) and 9
(fast_hot) on the extracted core, and ``make crossings`` finds 5 to 25 at
the crossings on the schematic.

Load and compliance
-------------------

Each output is specified into the 1.8 V NMOS diode of the stage fed
(nfet_01v8, W = 2 um, L = 1 um), which sits at 0.77 V at 5 uA at slow_cold.
An output leg is a cascoded PMOS mirror. At slow_cold its current stays
within 0.1% of its value while the output is at least 0.5 V below the rail,
and falls by 1% at 0.3 V (the legs' block run of the model bench at
slow_cold, schematic). At the least rail of 2.7 V you can therefore load an
output with any node from ground to about 2.2 V. The trim pins draw no
current. Drive them through a resistance of up to 1 kohm to the rail or
ground. bg drives one g5v0d10v5 inverter.

Electrical characteristics
--------------------------

The sign-off corners are tt (3.6 V, 27 C), slow_cold (ss, high sheet
resistance, 2.7 V, -40 C) and fast_hot (ff, low sheet resistance, 5.5 V,
125 C). A row's own rail or temperature is stated. Least and greatest run
over the three corners and every recorded crossing of ``make crossings``,
which adds ss with low R and ff with high R at -40, 27 and 125 C, the
trimmed part at 2.7 V hot and 5.5 V cold, and rail ramps, sweeps, ripple and
dips. Extracted figures are from ``signoff run signoff/toprailbias.toml``,
which simulates the drawn core from its extraction and the other three
blocks from their schematics. Crossing figures are from the schematic.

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
     - 4.965
     - 5.035
     - 5.066
     - crossing ff, high R (schematic); fast_hot (extracted)
   * - Output at the corner's own rail and temperature, trimmed at 3.6 V, 27 C (uA)
     - 4.17 to 5.83
     - 4.825
     - 5.035
     - 5.511
     - crossing ff, high R, 5.5 V, -40 C (schematic); fast_hot (extracted)
   * - Output at 5.5 V and -40 C, trimmed (uA)
     - 4.17 to 5.83
     - 4.825
     - 4.978
     - 5.066
     - crossing ff, high R (schematic); fast_hot (extracted)
   * - Untrimmed output, code 14, 3.6 V (uA)
     - 3.5 to 6.5
     - 3.898
     - 4.919
     - 6.484
     - crossings ff, high R, 125 C and ss, low R, 125 C (schematic)
   * - Supply spread, 2.7 to 5.5 V, 27 C (%)
     - 6
     - 1.82
     - 2.74
     - 4.09
     - crossings ss, low R and ff, high R (schematic)
   * - Supply spread, 2.7 to 5.5 V, -40 C (%)
     - none
     - 1.08
     - 2.08
     - 5.04
     - crossings ss, low R and ff, high R (schematic); tt from make records (model)
   * - Supply spread, 2.7 to 5.5 V, 125 C (%)
     - none
     - 4.28
     - 6.01
     - 9.51
     - slow_cold process from make records (model); crossing ff, high R (schematic)
   * - Drift, -40 to 125 C, 3.6 V, box method (ppm/C)
     - 400
     - 61
     - 74
     - 164
     - slow_cold and fast_hot (extracted)
   * - Drift, -40 to 125 C, 2.7 V, trimmed at 3.6 V, 27 C (ppm/C)
     - none
     - 78.5
     - 85.2
     - 128.6
     - fast_hot and slow_cold processes, make records (model)
   * - Drift, -40 to 125 C, 5.5 V, trimmed at 3.6 V, 27 C (ppm/C)
     - none
     - 350
     - 408
     - 515
     - slow_cold and fast_hot processes, make records (model)
   * - Output at code 0 and code 31, 3.6 V, 27 C (uA)
     - 0.65 to 1.35 of nominal
     - 2.931 and 6.127
     - 3.292 and 6.883
     - 3.843 and 8.039
     - slow_cold and fast_hot processes, make records (model)
   * - Trim step, 3.6 V, 27 C (nA)
     - none
     - 102.5
     - 115.2 to 116.5
     - 136.1
     - slow_cold and fast_hot processes, make records (model)
   * - Mismatch of out0, code 14, one sigma over the mean
     - 0.04
     -
     - 0.021
     -
     - 40 seeded samples at tt (extracted)
   * - Drift over 20 samples, each trimmed (ppm/C)
     - 400
     -
     - 215
     -
     - worst of 20 samples at tt (extracted)
   * - Start-up, 90% of final, 10 us ramp to 2.7 V (us)
     - 20
     - 6.5
     - 6.5
     - 7.1
     - tt and slow_cold (extracted)
   * - bg asserted, same ramp (us)
     - 20
     - 7.0
     - 8.2
     - 9.1
     - fast_hot and slow_cold (extracted)
   * - Least output while bg is high (share of final)
     - 0.8
     - 0.838
     - 1.00
     - 1.00
     - crossing 1 ms ramp to 5.5 V, ff, low R, 125 C (schematic)
   * - From a forced zero state at 2.7 V, 90% of final (us)
     - 20
     - 1.5
     - 2.1
     - 3.4
     - fast_hot and slow_cold (extracted)
   * - Rail at which bg first rises, DC sweep (V)
     - none
     - 1.735
     - 2.164
     - 2.474
     - crossings ff, high R, 125 C and ss, low R, -40 C (schematic)
   * - Output ripple for 50 mV on the rail, 1 MHz (% peak to peak)
     - none
     - 0.60
     - 0.88
     - 1.33
     - crossings ff, low R, 125 C and ss, high R, -40 C (schematic)
   * - Supply current, 3.6 V, 27 C, all outputs delivering (uA)
     - 120
     -
     - 70.9
     -
     - tt (extracted), mean of the last 5 us of a ramp

The crossings also ramp the rail from zero in 1 us and 1 ms to 2.7 and
5.5 V. On a 1 us ramp the outputs reach 90% 1.2 to 2.7 us from the start and
bg is asserted 2.3 to 6.4 us from the start. On a 1 ms ramp the outputs
follow the rail.

Note that the specification holds the supply spread at 27 C and the drift
at 3.6 V only. At 125 C the spread reaches 9.51% at ff with high R, and the
trimmed drift at 5.5 V reaches 515 ppm/C at the fast_hot process. Both come
from the outputs' climb from about 4 V up when hot, because the first nagata
branch is still short of its peak there. Records of the model and their
spot checks are in doc/records.rst.

On rail dips below the specified 2.7 V with 0.1 us edges, bg stays high
while the outputs fall to 0.58 to 0.78 of their final value (dips to 1.6 V)
and 0.14 to 0.50 (dips to 1.2 V). Do not rely on bg to flag a fast brown-out
below 2.7 V.

Model
-----

model/toprailbias.py is the circuit's equations with parameters fitted from
block runs that ``signoff run`` makes at every corner. It follows the whole
circuit (extracted core) within 0.051% at tt, 0.128% at slow_cold and
0.014% at fast_hot from 2.7 to 5.5 V at the corner's own temperature, where
the specification allows 2%.

Error budget
------------

The shares below are printed by the model bench at each corner
(``signoff run signoff/toprailbias.toml``, model fitted on the extracted
core's devices at their drawn sizes). The supply share is the spread from
2.7 to 5.5 V at 27 C, the temperature share is the
box drift at 3.6 V over the 165 C range, the process share is the untrimmed
output's offset from 5.00 uA, the mismatch share is one sigma from the kit's
matching coefficients and the trim share is the offset left after the trim
at 3.6 V and 27 C.

.. list-table::
   :header-rows: 1

   * - Share (%)
     - tt
     - slow_cold
     - fast_hot
   * - Supply, 27 C
     - 2.68
     - 1.93
     - 3.59
   * - Supply at the corner's own temperature (no row)
     - 2.68
     - 3.37
     - 8.22
   * - Temperature
     - 1.24
     - 1.04
     - 2.62
   * - Process, untrimmed
     - -1.62
     - -13.32
     - +16.29
   * - Mismatch, one sigma
     - 2.10
     - 2.30
     - 2.11
   * - Trim residual
     - 0.72
     - 0.10
     - 1.21

Each share has a row that holds it to the limit of the specification's row
it stands for: 6% of supply spread, 6.6% of temperature (400 ppm/C over
165 C), 30% of process, 4% of mismatch and 4% of trim. The model's one-sigma
mismatch at tt, 0.0210, agrees with the 0.021 of the 40 seeded samples.

Output noise
------------

.. list-table:: ``signoff run`` noise bench, tt, 3.6 V, 27 C, code 14, extracted core
   :header-rows: 1

   * - Figure
     - Transistors
     - Model
   * - out0 density at 1 Hz (pA/sqrt(Hz))
     - 176.6
     - 179.9
   * - at 1 kHz
     - 8.62
     - 8.78
   * - at 100 kHz
     - 2.92
     - 2.97
   * - out0 rms, 0.1 Hz to 10 kHz (pA)
     - 798
     - 813

Flicker noise of the ctat pair and the trim mirror dominates below 10 kHz.
The trim mirror's fully-on switches get negative thermal noise from the
kit's model, so their terms (-1.16 pA together) are left out of the total
and bounded by hand at 0.92 pA from each switch's channel resistance under
its cascode.

Curves
------

The curves are drawn by ``make plots`` from the schematic with the kit's
combined continuous models.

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
