Design notes
============

These notes record each design failure met while the first cut was built,
with its cause and the fix. Figures are from the schematic at the run named.

Sizing the multi-peak core
--------------------------

The branch taps, branch counts and the ctat mix were not sized by hand. A
development sweep placed one unit branch on every tap of a fine chain
(400 ohm steps of body resistance) and recorded each unit's current against
the rail (2.0 to 6.0 V) at six temperatures and five process and sheet
combinations (tt, ss and ff with high and low sheet resistance). A
non-negative least-squares fit then chose four taps and their counts, and a
grid search chose the ctat feed ratio and R_V, to hold the output of every
combination to its own value at 3.6 V and 27 C. The result is four humps at
8, 12, 22 and 32 chain units with 1, 1, 4 and 3 units against M1's 16.

M1 pushed into triode by a long chain
   A first fit used a 16 kohm chain. At 45 uA and above, the drop across the
   chain left M1 with less drain voltage than its overdrive, so every tap
   current rose again at the top of the rail and the fit could not flatten
   it. The chain now ends at the deepest tap (12.8 kohm in units), and that
   branch takes its gate from M1's drain.

Ctat feed starving when cold
   The first fit fed the ctat diode from a fixed current. In the circuit the
   feed is a copy of the nagata sum, which falls by a third from 27 C to
   -40 C, and at a low feed ratio the diode current went to zero when cold.
   The fit now models the feed as a ratio of the sum, and the ratio is 6.4.

Plan's ctat port list
   The plan gave ctat a port for the second copy. The second copy and the
   ctat sink meet at node is instead, so the block has the ports vss, feed
   and out, and the summing mirror's copy output is wired to is in the core.

Core-only sweep
---------------

``make core-sweep`` sweeps the core alone at tt, with node is loaded by a copy
of the trim mirror's input diode. It runs the rail from 2.4 to 6.0 V at 27 C
and the temperature from -40 to 125 C at 2.7, 3.6 and 5.5 V. The table below
is its result on the schematic.

.. list-table::
   :header-rows: 1

   * - Current
     - At 3.6 V (uA)
     - Spread 2.7 to 5.5 V (%)
     - Spread 2.4 to 6.0 V (%)
     - Drift at 2.7 V (ppm/C)
     - Drift at 3.6 V (ppm/C)
     - Drift at 5.5 V (ppm/C)
   * - core
     - 4.993
     - 2.17
     - 5.81
     - 109
     - 58
     - 399
   * - nagata share
     - 1.022
     - 6.80
     - 18.1
     - 4117
     - 4490
     - 5254
   * - ctat share
     - 3.971
     - 0.61
     - 1.08
     - 1276
     - 1217
     - 1063

The temperature compensation works at 3.6 V, where the drift row is held,
and the supply spread of the core is inside the 4.5% target. Note that the
nagata share alone is not flat over the rail. The fit flattened the sum of
both shares, and the ctat share moves against the nagata share because its
feed is a copy of the sum. At 5.5 V the core drifts by 399 ppm/C, because the
hot, high-rail end of the nagata curve rises. No row holds drift at 5.5 V,
but the function row at fast_hot (5.5 V, 125 C) shows it as 5.52 uA against
5.07 uA trimmed, inside its band.

Mismatch
--------

Mismatch of 13% (one sigma over the mean of out0, 40 samples)
   The kit scales each device's threshold mismatch by 1/sqrt(w·l·mult), and
   ``m`` on the instance multiplies the device without changing ``mult``. Every
   multi-finger device therefore carried the mismatch of a single finger.
   Every instance with ``m=N`` now also carries ``mult=N``, which gives the
   sigma of the whole area and keeps one draw for all its fingers. That gave
   3.5%.

Mismatch of 3.5%
   The largest remaining shares were the ctat diode against its mirror, the
   trim mirror and the output legs. Their areas were raised four times at the
   same W/L (ctat 6.75/4 um by 8, trim unit 2/4 um, leg unit 8/8 um). The
   untrimmed bench now gives 2.3% (``signoff run``, tt, 40 samples).

Bias-good
---------

Bias-good asserted at 48% of the output (tt, 2.7 V ramp)
   The first headroom replica was a PMOS diode over a 0.45 V resistor drop.
   Its drop scaled with I_IN, which is small at a low rail, so the replica
   conducted at 1.1 V while the outputs were still rising. The replica is now
   a PMOS diode over an NMOS diode, which needs two gate voltages of rail.

Bias-good asserting at 2.6 V when slow and cold
   With an NMOS diode of the M1 unit (W 1 um, L 4 um) the replica needed 2.6
   V at ss with high sheet resistance and -40 C, too close to 2.7 V. A wide
   short diode (W 4 um, L 1 um) moved the assertion to 1.7 to 2.4 V over the
   five process and sheet combinations, where every output is above 87% of
   its final value (DC sweep of the rail from 0.8 to 2.8 V).

Knee dropping bg near 1.8 V at ff with high sheet resistance, 125 C
   The knee copy was two fifths of the sum and came within reach of the
   I_IN/16 sink once the sum grew with heat, so bg fell for one sweep step.
   The knee copy is now one fifth of the sum.

Supply spread
-------------

Supply spread of 3.01% at tt against the 3% stretch goal
   The core alone spreads by 2.17% from 2.7 to 5.5 V, and the output legs and
   the trim mirror add the rest through their cascodes' output conductance.
   Cascodes of L=2 um (W doubled) in the output legs cut the tt spread to
   2.76%, but at slow_cold the leg current then rose by 20% across the rail.
   The cause was not traced further.
   A longer trim-mirror output cascode alone gave 3.03%. Both were taken
   back, and the stretch row stays open in signoff/pending with this as its
   first recorded attempt.

Crossings
---------

``make crossings`` runs what CI leaves out, on the schematic: the sheet
extremes against the other process (ss with low R, ff with high R) at -40,
27 and 125 C, the whole circuit trimmed at 3.6 V and 27 C and then run fast
and hot at 2.7 V and slow and cold at 5.5 V, a 1 ms ramp, a DC sweep of the
rail from 0 to 2.7 V at five process and sheet combinations and three
temperatures, 50 mV of ripple at 100 kHz and 1 MHz, and the tracking of each
nagata branch against M1 at ss and ff. Of its 70 figures 60 are met. The
misses and the cases nearest their limits are these.

Branch tracking
   At ss and ff the branches move against M1 by 3.4% (B1) to 31% (B4), not
   within 1%. One W/L unit removes the geometry term of the threshold shift,
   but the branches run 2 to 200 times deeper in weak inversion than M1, so
   the same shift moves them by other amounts. The fit included ss and ff,
   so the sum still holds its rows (supply spread 2.25 to 3.91% at the CI
   corners, 1.3 to 5.0% at the crossings at 27 C). The miss stays listed in
   signoff/pending.

Supply spread when hot
   The supply spread is held at 27 C only. At 125 C it is 6.35% at tt, 8.55%
   at ff with low R, 9.86% at ff with high R and 5.96% at ss with low R.
   The output climbs from about 4 V up. In the core sweep at tt and 125 C
   the nagata share rises by 12% from 3.6 to 5.5 V while the ctat share
   rises by 2%, which points at the first branch, still short of its peak
   there. The fit allowed the whole rail and temperature box 12%. This is
   listed in signoff/pending.

Untrimmed output at ss with low R and 125 C
   6.48 uA against the 6.5 uA limit of the untrimmed row. Trim codes at the
   crossings run from 5 to 25.

Bias-good
   The rail at which bg asserts runs from 1.62 V (ff, high R, 125 C) to
   2.36 V (ss, low R, -40 C). The least output share while bg is high is
   0.864 (ff, low R, 125 C), on the DC sweep and on the 1 ms ramp alike.
   Ripple of 50 mV never pulled bg low, and moved the outputs by at most 1.1%
   peak to peak (1 MHz, ss, high R, -40 C).
