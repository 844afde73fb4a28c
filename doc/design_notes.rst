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
is its result on the schematic with the resistors restated in drawn units.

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
     - 4.994
     - 2.16
     - 5.78
     - 104
     - 62
     - 406
   * - nagata share
     - 1.024
     - 6.76
     - 18.0
     - 4116
     - 4490
     - 5256
   * - ctat share
     - 3.971
     - 0.61
     - 1.07
     - 1268
     - 1209
     - 1055

The temperature compensation works at 3.6 V, where the drift row is held,
and the supply spread of the core is inside the 4.5% target. Note that the
nagata share alone is not flat over the rail. The fit flattened the sum of
both shares, and the ctat share moves against the nagata share because its
feed is a copy of the sum. At 5.5 V the core drifts by 406 ppm/C, because the
hot, high-rail end of the nagata curve rises. No row holds drift at 5.5 V,
but the function row at fast_hot (5.5 V, 125 C) shows it as 5.51 uA against
5.07 uA trimmed, inside its band.

Where the temperature compensation comes from
---------------------------------------------

``make core-sweep`` also prints each branch, the ctat currents and the two
shares from an operating point at 3.6 V and -40, 27 and 125 C. The table
below is its result on the schematic at tt, with the resistors restated in
drawn units (currents in uA).

.. list-table::
   :header-rows: 1

   * - Current
     - -40 C
     - 27 C
     - 125 C
     - 125 C over -40 C
   * - M1 (I_IN)
     - 24.87
     - 24.43
     - 23.51
     - 0.945
   * - B1 (tap 8, 1 unit)
     - 0.563
     - 0.684
     - 0.786
     - 1.40
   * - B2 (tap 12, 1 unit)
     - 0.267
     - 0.399
     - 0.532
     - 2.00
   * - B3 (tap 22, 4 units)
     - 0.045
     - 0.189
     - 0.530
     - 11.8
   * - B4 (tap 32, 3 units)
     - 0.0009
     - 0.0080
     - 0.0506
     - 55
   * - nagata sum
     - 0.876
     - 1.279
     - 1.899
     - 2.17
   * - ctat diode (of a feed of 6.4 times the sum)
     - 1.36
     - 4.22
     - 8.70
     - 6.40
   * - ctat share
     - 4.246
     - 3.971
     - 3.472
     - 0.818
   * - core
     - 4.947
     - 4.994
     - 4.991
     - 1.009
   * - ctat share of the core
     - 86%
     - 80%
     - 70%
     -

Every branch rises with heat, and the ctat share carries 70 to 86% of the
core current. The compensation is therefore the mix of the nagata share with
the ctat share, and not a cancellation between branches of the mirror as in
"Improved Nagata Current Mirror Insensitive to Temperature as well as Supply
Voltage" (sections 5 and 6), where two of the four branches fall with heat.

With one resistor material the branch sum is G(x)/(K1·R²) with
x = R·sqrt(K1·I_IN) (same paper, section 2, equations (8) and (11)). The
humps are placed so that G is flat over the span of x that the rail sweeps
(I_IN runs from 16.1 to 42.2 uA from 2.7 to 5.5 V at 27 C, which moves x by
1.62 times). Heat moves x inside that same span, because K1 falls and R_IN
rises, so on the flat part of G it leaves the sum alone and the sum keeps the
coefficient of 1/(K1·R²). Branches on the two sides of their humps do move
apart as x falls with heat (B1 below its peak gains least, B3 and B4 past
theirs gain most), but their slopes in x add up to the flat G, so that motion
cancels in the sum whatever moved x. The cancellation between branches that
flattens the sum over the rail is the only one they can make, and it cannot
also cancel 1/(K1·R²). That would take a G that rises with x, which is a sum
that rises with the rail, or a resistor that rises with heat at half the rate
at which K1 falls. The nagata share drifts by +4590 ppm/C, so K1 falls by
about 5600 ppm/C and the resistor would need about +2800 ppm/C, while the
body of res_high_po gives +0.514e-3/C (+514 ppm/C). The paper's sections 7
and 8 show the same direction: a positive coefficient reduces the spread with
heat at the high rail.

A scratch deck (not kept in the project) placed one W=1 L=4 unit on every
node of the chain, with its drain at 0.3 V, at tt and 3.6 V. Only the units
on refa and the first two taps (a gate drop of 33 mV or less) fall with heat,
by -670 to -200 ppm/C from -40 to 125 C. They are mirrors of I_IN, which
falls by 350 ppm/C as R_IN rises, and they rise 2.4 to 2.5 times from 2.7 to
5.5 V. Every unit that peaks inside the rail rises with heat (tap 12: 1.06
times over the rail and +3900 ppm/C). The falling branches of the paper sit
above the MOSFET's zero-temperature-coefficient point (its section 4). Here
M1 carries 1.5 uA a unit and refa falls with heat (1.20 to 1.13 V), so M1
is below that point and every tap is lower still. With M1 cut to a single
unit in the same scratch deck, refa rises to 2.06 V and rises with heat
(1.97 to 2.16 V), and then every unit on the chain falls with heat (-2770 to
-1180 ppm/C). None of them peaks on the 32-unit chain, though: each rises
1.65 to 1.98 times over the rail, so a sizing with falling branches exists
only as a mirror of the rail and cannot be part of a flat sum.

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

Mismatch of the ctat subtraction when hot
   At 125 C the copy into node is carries 12.1 uA and the ctat sink 8.7 uA,
   for a net ctat share of 3.5 uA, so a mismatch of the two mirrors reaches
   the output about 3.5 times larger than its own share, and the mismatch
   rows ran at 27 C only. Two rows of the project's own now hold it at tt and
   3.6 V over 20 seeded samples: drift_samples (drift after each sample's own
   trim, at most 400 ppm/C) and mismatch_hot (out0 at 125 C, one sigma over
   the mean, at most 0.04). On the schematic (``signoff run
   signoff/toprailbias.toml --only spec``) the worst sample drifts by
   226 ppm/C (the median is 79, the least 24) against 69 ppm/C with no
   mismatch, and the hot mismatch is 0.025 against 0.023 at 27 C. The worst
   drift stays below 300 ppm/C (three quarters of the limit), so the
   subtraction was left as it is and no smaller subtraction was tried.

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

Bias-good asserted at half the output on a 1 us ramp
   On rail ramps from zero of 1 us, bg asserted while the outputs were at
   0.49 to 0.56 of their final value (ramps to 2.7 V) and 0.69 to 0.78
   (ramps to 5.5 V), at every process and sheet combination tried (the
   crossings' ramp cases run on the first cut). The rail is final before the legs' gate has
   slewed (4.8 pF, pulled down by itrim through Rb), so the legs turn on last
   and all at once. By then the headroom replica conducts, and the knee part
   reads past, because the knee copy of a sum that has not settled is still
   small. The presence part alone decided, and it trips at a tenth of the
   sense current. The sense node now carries 1 pF (a 22 by 22 um MIM
   capacitor), which the sense leg must charge to the NAND threshold, so
   presence follows about 1 us of full sense current. On the 10 us ramp of
   the start-up row the sense leg conducts long before the other parts agree,
   and bg asserts at the same time as before.

Bias-good high at 0.79 of the output on a 1 ms ramp to 5.5 V, hot and fast
   At ff with low R and 125 C the outputs settle 8% higher at 5.5 V than at
   2.7 V (the supply spread when hot, listed in signoff/pending), while bg
   asserted on the rising rail at 1.69 V, where the outputs had 0.855 of
   their 2.7 V value. Against the 5.5 V final that is 0.790. The headroom
   part compared the replica's copy with two thirds of its I_IN/16 share. It
   now compares it with four fifths (the sink is W 1 um, L 5 um), so bg
   asserts at 1.82 V, where the outputs have 0.91 of their 2.7 V value. The
   latest assertion moves from 2.36 to 2.47 V (ss, low R, -40 C), and the
   margin of the replica over its sink falls from a third to a fifth of its
   share.

Supply spread
-------------

Supply spread of 3.01% at tt against the 3% stretch goal
   The core alone spreads by 2.17% from 2.7 to 5.5 V, and the output legs and
   the trim mirror add the rest. In the first attempt, cascodes of L=2 um
   (W doubled) in the output legs cut the tt spread to 2.76%, but at
   slow_cold the leg current then rose by 20% across the rail. A longer
   trim-mirror output cascode alone gave 3.03%. Both were taken back.

Leg current rising 20% at slow_cold with L=2 um cascodes
   Operating points of the whole circuit at slow_cold (-40 C, code 14) with
   the L=2 um cascodes give the figures below (scratch decks, schematic).
   No device leaves saturation. out0 rises from 4.485 to 5.361 uA while the
   channel current of its cascode falls from 4.388 to 4.255 uA, and the
   difference is the cascode's impact-ionization current, which the kit's
   model sends from drain to body. With L=1 um the same cascode carries
   15 nA of it at 5.5 V.

   .. list-table::
      :header-rows: 1

      * - Device
        - VSD at 2.7 V
        - VSD,sat
        - gm/gds
        - VSD at 5.5 V
        - VSD,sat
        - gm/gds
        - Drain to body at 5.5 V
      * - XMd, diode main
        - 0.313 V
        - 0.173 V
        - 131
        - 0.306 V
        - 0.170 V
        - 125
        - 0
      * - XCd, diode cascode
        - 1.056 V
        - 0.091 V
        - 187
        - 1.060 V
        - 0.090 V
        - 187
        - 17 nA
      * - XM0, leg main
        - 0.316 V
        - 0.173 V
        - 134
        - 0.317 V
        - 0.170 V
        - 141
        - 0
      * - XC0, leg cascode
        - 1.619 V
        - 0.089 V
        - 205
        - 4.406 V
        - 0.081 V
        - 249
        - 1106 nA

   The cause is the kit's PMOS model. 2 um is the seam between its 1 to 2 um
   and 2 to 4 um length bins, whose impact-ionization parameters differ, and
   which of the two a 2 um device takes differs between corners. A single
   device at W/L = 4, 5 uA and 4.4 V from source to drain, 27 C, gives a
   drain-to-body current of 0.01% of its drain current at tt and 24% at ss
   with L = 2 um, 33% at tt and none at ss with L = 1.99 um, 83% with
   L = 1.5 um and 4% with L = 3 um, against 0.2 to 0.3% with L = 1 um and
   with L = 4 to 8 um at every corner. The L=2 um trial therefore measured
   the model's bin seam, not the cascode, and cascode lengths stay at 1 um.

Impact ionization in the cascodes at the top of the rail
   The same current at L=1 um is most of what the trim mirror and the legs
   add at tt. At 5.5 V the trim output cascode (NMOS, W=20 L=1, 3.7 V from
   drain to source) carries 41 nA of it and each leg cascode (4.4 V) 13 nA,
   which lift the output by 0.8% and 0.26%, while the channel currents follow
   the trim mirror's input within 0.06%. The current falls steeply with drain
   voltage: the NMOS cascode's share is 0.80% at 3.7 V, 0.45% at 3.5 V and
   0.23% at 3.3 V. The itrim node sits below the legs' diode gate by
   itrim·Rb, so a larger Rb in the output legs lowers the drain voltage of
   both cascodes at the top of the rail and gives the leg mains more
   source-drain voltage.

   The second attempt raised Rb from 0.3 to 0.5 V at 5 uA. The supply spread
   came to 2.55% at tt, 1.79% at slow_cold and 3.46% at fast_hot, with every
   row met. The outputs then need 0.2 V more rail while they start, and the
   rail at which bias-good asserts does not move, so the least output share
   while bg is high fell from 0.876 to 0.857 at fast_hot, from 0.859 to
   0.831 over 20 samples (biasgood_hot_mismatch) and from 0.863 to 0.825 on
   the DC rail sweep at ff, low R, 125 C. It was taken back, because it
   halves the margin of binding rows for a stretch row.

   The third attempt, kept, sets Rb for 0.4 V (W 0.69 um, L 170 um). The
   supply spread is 2.75% at tt, 1.99% at slow_cold and 3.65% at fast_hot,
   so the stretch row is met on the schematic. With this change alone the
   least output share while bg is high is 0.873 at fast_hot, 0.857 over 20
   samples and 0.855 on the DC rail sweep at ff, low R, 125 C, and with the
   later headroom change of bias-good (see Bias-good) it is 0.913, 0.899 and
   0.911. At code 31, slow_cold and 2.7 V the trim output cascode keeps
   0.49 V above its saturation voltage. These figures are from ``signoff run
   signoff/toprailbias.toml --only spec`` and ``make crossings`` on the
   schematic.

Crossings
---------

``make crossings`` runs what CI leaves out, on the schematic: the sheet
extremes against the other process (ss with low R, ff with high R) at -40,
27 and 125 C, the whole circuit trimmed at 3.6 V and 27 C and then run fast
and hot at 2.7 V and slow and cold at 5.5 V, rail ramps from zero, a DC
sweep of the rail from 0 to 2.7 V at five process and sheet combinations and
three temperatures, 50 mV of ripple at 100 kHz and 1 MHz, rail dips from
2.7 V, and the tracking of each nagata branch against M1 at ss and ff. The
ramps last 1 us and 1 ms, rise to 2.7 and 5.5 V, and run at tt with nominal,
high and low R (27 C) and at ss and ff with high and low R (-40 and 125 C).
Each ramp and dip prints the least output share while bg is high over the
whole waveform, where bg counts as high above half the rail of the moment.
On the schematic with the resistors restated in drawn units, 104 of its 120
judged figures are met. The misses and the cases nearest their limits are
these.

Branch tracking
   At ss and ff the branches move against M1 by 3.4% (B1) to 31% (B4), not
   within 1%. One W/L unit removes the geometry term of the threshold shift,
   but the branches run 2 to 200 times deeper in weak inversion than M1, so
   the same shift moves them by other amounts. The fit included ss and ff,
   so the sum still holds its rows (supply spread 1.98 to 3.63% at the CI
   corners, 1.81 and 4.10% at the crossings at 27 C, the runs that the
   datasheet names). The miss stays listed in signoff/pending.

Supply spread when hot
   The supply spread is held at 27 C only. At 125 C it is 9.50% at ff with
   high R and 5.69% at ss with low R (``make crossings``), and 6.01% at tt and
   8.22% at fast_hot (``make records``, model), the figures that the
   datasheet quotes. Earlier scratch sweeps of the same bench at code 14
   read 6.03% and 8.24%.
   The output climbs from about 4 V up. In the core sweep at tt and 125 C
   the nagata share rises by 12% from 3.6 to 5.5 V while the ctat share
   rises by 2%, which points at the first branch, still short of its peak
   there. The fit allowed the whole rail and temperature box 12%. This was
   listed in signoff/pending until the core was refitted over the whole
   box; on the refitted core ``make records`` (2026-12-26, model) gives
   1.44% at tt and 1.08% at fast_hot at 125 C and code 14.

Untrimmed output at ss with low R and 125 C
   6.48 uA against the 6.5 uA limit of the untrimmed row. Trim codes at the
   crossings run from 5 to 25.

Bias-good
   The rail at which bg asserts runs from 1.74 V (ff, high R, 125 C) to
   2.47 V (ss, low R, -40 C). The least output share while bg is high is
   0.910 on the DC sweep (ff, low R, 125 C), 0.98 or more on every 1 us
   ramp, 0.909 on the 1 ms ramps to 2.7 V and 0.838 on the 1 ms ramps to
   5.5 V (both ff, low R, 125 C). On a 1 us ramp bg asserts 2.3 to 6.4 us
   from t = 0, and the outputs reach 90% by 1.2 to 2.7 us. Ripple of 50 mV
   never pulled bg low, and moved the outputs by at most 1.3% peak to peak
   (1 MHz, ss, high R, -40 C).

Bias-good high through a fast rail dip
   Rail dips from 2.7 V at 40 us, held for 10 us, were added to the
   crossings after the ramps. With edges of 0.1 us, bg stays high through the
   dip while the outputs fall to 0.58 to 0.78 of their final value on dips to
   1.6 V and to 0.14 to 0.50 on dips to 1.2 V (tt at 27 C, ff with low R at
   125 C, ss with high R at -40 C). With edges of 2 us the least share is
   0.87 to 0.98, which meets 0.8. Every current of the core collapses within
   the dip, so the comparator nodes float and keep the states that they had
   at 2.7 V. The dips go below the 2.7 V least rail of the specification, and
   no row holds them. A mend needs a bias-good part that pulls bg low when the
   rail, not a current, falls. The case stays in the crossings as a listed
   miss (biasgood_dip in signoff/pending).

Restating the core in drawn units
---------------------------------

Before the core was drawn, every res_high_po of the core was restated in the
schematic as the units that are drawn, under the fixed-width names that
Magic extracts (sky130_fd_pr__res_high_po_1p41 and _0p69, whose l is the
drawn body). The chain and the casc segments keep their unit (w 1.41 um,
body 1.715 um, 673 ohm with its heads). R_IN became eight units of 48.945 um
at w 1.41 um, so its seven added heads are 1.7% of its 92.4 kohm. R_V became
ten units of 43.41 um at w 0.69 um (nine added heads, 1.8% of 209.6 kohm),
and Rb twelve units of the same length (1.8%, and 0.6% above its old value).
Each unit length was chosen to keep the resistor's value at 27 C, so only the
temperature coefficient of the added heads moves the rows.

The whole of ``signoff run signoff/toprailbias.toml`` was rerun on the
schematic before any layout key was set. The table gives the worst figure of
each row before and after the restatement, with no other change in the tree.

.. list-table::
   :header-rows: 1

   * - Row
     - Before
     - After
   * - function_typical (uA)
     - 5.0345
     - 5.0353
   * - function_corners, worst (uA)
     - 5.5249
     - 5.5283
   * - trimmed, worst (uA)
     - 5.0676
     - 5.0671
   * - untrimmed, least and greatest (uA)
     - 4.3346, 5.8115
     - 4.3343, 5.8156
   * - mismatch (sigma/mean)
     - 0.0229
     - 0.0191
   * - supply_spread, worst (%)
     - 3.907
     - 3.883
   * - supply_spread_stretch, tt (%)
     - 3.010
     - 2.999
   * - drift, worst at fast_hot (ppm/C)
     - 156.7
     - 164.5
   * - drift_stretch, tt (ppm/C)
     - 69.7
     - 74.8
   * - startup_output, worst (us)
     - 6.76
     - 6.78
   * - startup_biasgood, worst (us)
     - 8.742
     - 8.741
   * - biasgood_level, least
     - 0.876
     - 0.874
   * - no_zero_state, worst (us)
     - 2.73
     - 2.57
   * - supply_current (uA)
     - 70.68
     - 70.71
   * - function_cold_high_rail, least (uA)
     - 4.8841
     - 4.8845
   * - biasgood_hot_mismatch, least
     - 0.859
     - 0.855

The added heads raise the drift by 5 ppm/C at tt and 8 ppm/C at fast_hot,
well short of the 125 ppm/C that chain-length units of R_V would have cost.
The mismatch falls from 2.3% to 1.9% because each split unit now draws its
own mismatch, so the resistor errors average over the units. The tap, count
and mix fit was not rerun.

Drawn core
----------

layout/core.py draws the cell core from the kit's layers, with a helper for
one MOS unit, one for a resistor unit and one for a via stack. Rows of units
are placed by coordinates, and every terminal reaches a met1 strap of its
net in the channel above or below its row through a met2 stub. Each strap
runs left to a met2 column of its net, and the columns join the straps of one
net across the cell. The ports are labelled on their columns.

.. list-table::
   :header-rows: 1

   * - Band
     - Contents
   * - Resistors (bottom)
     - Two rows of 21 chain units (casc segments, chain groups of 8, 4, 10
       and 10), each group split into halves that are point-symmetric about
       the array's centre, and two tiers of long units (R_IN in halves of
       four, R_V in halves of five, Rb in pieces of three), also
       point-symmetric. A dummy unit ends every row.
   * - NMOS
     - The cascode and the replica NMOS, the ctat diode and mirror in two
       rows of ABBA with the second row mirrored, and M1 with the four
       branches in one row of 25 W=1 L=4 units, symmetric about its centre,
       with two dummies at each end. A p-tap strip lies between each pair of
       rows.
   * - PMOS (one n-well with its tap ring)
     - Four rows of summing-mirror cascodes, then the 74 summing-mirror
       mains and the replica's 5 in a 27 by 3 common-centroid array with a
       dummy at each row end. N-tap strips lie between the rows.

A substrate tap ring encloses the cell. This first drawing measured 109.9 um
by 289.3 um (31,794 um²). With the head switch and the power-down clamps
drawn in (below, and Power-down, range and the rail detector) the cell is
111.7 um by 297.6 um, as ``make layout`` prints, and 33,240 um², the figure
core.area_um2 of ``signoff run signoff/core.toml`` in ``.ci/run``
(2026-12-25).

DRC: tap contacts at the ring corners
   The first layout drew contacts and li on the ring sides as well as on the
   tap strips they join, so the two contact arrays overlapped at every
   corner (KLayout licon.1, licon.2, licon.3 and li.3; Magic licon.1,
   licon.2 and li.3). The ring sides are now uncontacted tap, which is
   contacted through the strips that cross it.

LVS: resistor lengths
   The first LVS run compared the layout with the schematic as it was
   before the restatement, and found R_IN, R_V and Rb 391.56, 434.1 and
   520.92 um long in the layout against 400, 444 and 530 um. The units are
   shorter, in sum, than the single resistors were, by the body that their
   added heads replace. After the restatement, which carries the same units,
   LVS matched. Magic extracts each unit's l as the length of its
   poly-resistor marker (66/13), the body drawn between the heads, so the
   schematic's l of every unit is its drawn body.

No other DRC or LVS failure was met.

Extraction shift
   The table gives the worst figure of each row from ``signoff run
   signoff/toprailbias.toml`` on the same tree, once with the core from its
   schematic and once with the core's layout key, so that the core is
   simulated from its extraction (capacitance only). The other three blocks
   are schematic in both runs.

   .. list-table::
      :header-rows: 1

      * - Row
        - Schematic core
        - Extracted core
      * - function_corners, worst (uA)
        - 5.5109
        - 5.5108
      * - trimmed, worst (uA)
        - 5.0661
        - 5.0661
      * - untrimmed, greatest (uA)
        - 5.8145
        - 5.8144
      * - mismatch (sigma/mean)
        - 0.0191
        - 0.0211
      * - supply_spread, worst (%)
        - 3.6275
        - 3.6276
      * - drift, worst (ppm/C)
        - 163.85
        - 163.81
      * - startup_output, worst (us)
        - 6.83
        - 7.13
      * - startup_biasgood, worst (us)
        - 9.10
        - 9.10
      * - biasgood_level, least
        - 0.912
        - 0.912
      * - no_zero_state, worst (us)
        - 2.52
        - 3.38
      * - supply_current (uA)
        - 70.93
        - 70.93
      * - supply_spread_stretch (%)
        - 2.738
        - 2.738
      * - drift_stretch (ppm/C)
        - 74.40
        - 74.40
      * - function_cold_high_rail, least (uA)
        - 4.8726
        - 4.8726
      * - biasgood_hot_mismatch, least
        - 0.891
        - 0.900
      * - biasgood_cold_mismatch, least
        - 0.996
        - 0.997
      * - drift_samples, worst (ppm/C)
        - 196.8
        - 215.3
      * - mismatch_hot (sigma/mean)
        - 0.0218
        - 0.0201

   The core's 2,297 fF of wiring slows the start-up and the escape from
   the zero state. The rows over samples move more, because the extracted
   core gives every drawn unit its own mismatch draw, where the schematic
   gives a device of m units one draw scaled to its whole area. The two
   runs therefore draw the same statistics differently, and these rows move
   with the draws as much as with the layout.

A false point of the temperature sweep
   In one run of the schematic, sample 5 of drift_samples reported
   6306 ppm/C. At 110 C the sweep had settled on a solution with the trim
   mirror's joint node at 3.4 kV and the outputs at 50 pA, while an
   operating point at 110 C alone, and the same sweep in 0.5 C steps, gave
   the normal 5.08 uA. Every point of a ``dc temp`` sweep starts with gmin
   stepping here, and a node that only MOS channels reach can land far
   outside the rails there. Both configurations now set ``rshunt=1e12`` in
   their [spice] options, a 1 pA/V path from every node to ground, against
   outputs of 5 uA. With it the same sample gives 196.8 ppm/C on the
   schematic.

Model
-----

model/toprailbias.py solves the circuit's equations at one rail, code and
temperature. I_IN = (vdd - V_refa)/(R_IN + R_c) meets M1's sixteen units at
V_refa over the whole chain, branch k is its unit count at V_refa - R_k·I_IN,
and the cascode's law sets the branches' shared drain. The feed from the
summing mirror splits into the ctat diode and R_V, which sets V_feed, and
node is balances the share, the copy, the ctat sink (the diode's law at
V_is) and the trim mirror's input. The trim mirror gives (28 + c)/43 of is
and the legs one to one, each times its stage's simulated error at its own
output voltage, so a stage's output conductance and impact current are in
the model. Every law and stage comes from block runs that the model bench
makes at the corner (model/blocks.py).

The W=1 L=4 unit is fitted with an EKV core (spec current, VT0, slope
factor, lambda and a mobility reduction theta, in log current, so weak
inversion weighs as much as strong). At tt and 27 C the fit gives VT0 =
0.844 V, a slope factor of 1.97, lambda of 0.20/V and theta of 0.52/V, and
the core alone follows the unit to 11% rms over the sweep (model bench log).
Its residual is kept as a spline on the sweep grid. The residual is needed
because a branch in weak inversion turns an error of 1 mV in V_refa into
about 3% of its current, and no five-parameter law holds the 5 V device that
well from weak to strong inversion and from triode to saturation.

Three failures were met while the model bench was built.

#. The first block deck held every test circuit at once and took 294 s at
   two temperatures, because every sweep point solved all of them. Each
   block now has its own deck, with every temperature inside it, and the
   block runs take about 5 s a temperature.
#. The trim mirror's nested sweep needed about 57 Newton iterations a point.
   The drains of the segments switched off at the code float on the 1e12 ohm
   shunt alone. Its grid was coarsened to 0.25 uA by 0.1 V, which the
   spline interpolates to well under 0.1%.
#. With the planted fault on the fixed segment's switch, the model's own
   trim search stopped with a range error, because the model scales every
   code from the trim error fitted at code 14. The bench now leaves the trim,
   drift and function figures out when its trim search misses, so their
   rows fail as not measured, and still prints the untrimmed figure that the
   fault moves.

.. list-table:: Model bench of ``signoff run signoff/toprailbias.toml`` in CI at each corner, extracted core, other blocks from their schematics
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Model against the circuit, 2.7 to 5.5 V at the corner's temperature (%)
     - 0.051
     - 0.128
     - 0.014
   * - Untrimmed, 3.6 V (uA)
     - 4.919
     - 4.334
     - 5.814
   * - Supply spread at 27 C (%)
     - 2.68
     - 1.93
     - 3.59
   * - Supply spread at the corner's temperature (%)
     - 2.68
     - 3.37
     - 8.22
   * - Trim code at 3.6 V and 27 C
     - 15
     - 20
     - 9
   * - Drift at 3.6 V, 15 C grid (ppm/C)
     - 75
     - 63
     - 159
   * - Mismatch, one sigma (share)
     - 0.0210
     - 0.0230
     - 0.0211

The transistors give the same trim codes, 74, 61 and 164 ppm/C of drift and
0.021 over 40 mismatch samples at tt (``signoff run``). The model's
mismatch is the root sum of every matched group's part, each group's
threshold or resistor sigma taken from the kit's matching coefficients
(8.2 mV·um and 12 mV·um for the 5 V NMOS and PMOS, 2.06% for the
res_high_po body and 6.3% for its heads). At tt the largest parts are the
trim mirror's output and input groups (0.81 and 0.80%) and the ctat sink and
diode (0.75 and 0.70%).

Why the output climbed at 5.5 V and 125 C
-----------------------------------------

Trimmed at 3.6 V and 27 C, the first cut gave +6.4% at 5.5 V and 125 C at tt
and +10.2% at fast_hot, and a supply spread of up to 9.2% at 125 C. ``make
core-sweep`` now prints every branch against the rail at -40, 27 and 125 C.
On the first cut (tt, schematic, taps 8, 12, 22 and 32 with counts 1, 1, 4
and 3) it gave, in uA:

.. list-table::
   :header-rows: 1

   * - Temperature
     - Rail (V)
     - B1
     - B2
     - B3
     - B4
     - Sum over its value at 3.6 V
   * - -40 C
     - 2.7 / 3.6 / 5.5
     - 0.456 / 0.563 / 0.675
     - 0.276 / 0.267 / 0.172
     - 0.174 / 0.045 / 0.002
     - 0.012 / 0.001 / 0.000
     - 1.048 / 1 / 0.969
   * - 27 C
     - 2.7 / 3.6 / 5.5
     - 0.527 / 0.683 / 0.938
     - 0.360 / 0.399 / 0.391
     - 0.391 / 0.190 / 0.022
     - 0.048 / 0.008 / 0.000
     - 1.036 / 1 / 1.056
   * - 125 C
     - 2.7 / 3.6 / 5.5
     - 0.586 / 0.786 / 1.215
     - 0.440 / 0.532 / 0.689
     - 0.700 / 0.531 / 0.223
     - 0.149 / 0.051 / 0.004
     - 0.988 / 1 / 1.122

Cold, B1 flattens and B2 already falls at 5.5 V, so the sum sags 3%. Hot,
both B1 and B2 still rise all the way to 5.5 V (B1 by 1.55 times from 3.6 V),
and nothing falls fast enough to offset them, so the sum climbs 12%. A
branch in weak inversion peaks where R_k·I_IN is about n·kT/q, and n·kT/q
grows 1.7 times from -40 to 125 C, so the peaks of B1 and B2 move to a
larger I_IN than 5.5 V gives when hot. That is the humps' shape changing
with temperature; moving the humps along x alone cannot hold all three
temperatures, which is why the refit below searches taps, counts, R_IN and
the mix together at every temperature. On the refitted core the same sweep
gives a sum of 1.026, 1.012 and 0.976 times its 3.6 V value at 5.5 V and
-40, 27 and 125 C.

Refitting the core over the box
-------------------------------

``make fit`` (scripts/fit.py) refits the whole core against the shape at
every temperature. It runs the model's blocks at tt, ss and ff, each with high and
low sheet resistance, from -40 to 125 C in 15 C steps and at 27 C, into
build/fit/blocks, and reuses them while the header, model/blocks.py and the
block netlists are unchanged. Each candidate is a design of the model (the
four taps, the branch counts, M1, R_c, the unit lengths of R_IN and R_V and
the share, feed and copy counts). The model trims it at 3.6 V and 27 C at
every combination and takes these figures:

- box error, the greatest difference of the output from 5.00 uA;
- shape error, the greatest difference from the output at 3.6 V and 27 C;
- supply spread from 2.7 to 5.5 V at every temperature;
- drift at every rail, as the spread over temperature;
- the part's rail current at 5.5 V and 125 C;
- mismatch at 3.6 V and 27 C at tt with both sheet extremes.

The model gives the core's rail current (I_IN, the headroom replica, the
summing diode and its copies). The rest of the part is taken as 5.2 times
the output (four outputs, the sense leg and itrim) and a remainder of 6.8 to
10.3 uA, which an operating point of the first cut's whole circuit at 5.5 V and
125 C gives at each combination.

The figure of merit is the worst ratio of any figure to its budget plus a
twentieth of the mean ratio, which only breaks ties. The budgets are a box
error of 8%, a shape error of 6.6%, a spread of 3% at every temperature, a
drift of 3.5% at every rail (212 ppm/C) and 120 uA, so a merit below one
meets all of them. A candidate is rejected when the model leaves its block
tables, the branches' shared drain falls below 0.25 V, a trim code lies
within five codes of either end (the first cut kept five), I_IN at 5.5 V
and 125 C rises above the drawn core's, or the mismatch reaches 0.04. R_IN's unit is
never shorter than drawn, and the feed and copy never exceed the drawn counts.

Three walks from the drawn core (seeds 1, 2 and 3, 900 moves each) take a
worse candidate with a chance that falls as they cool, and each ends with a
coordinate search from the best candidate it met. A move steps one size, or
shifts every tap, hands a unit to the next branch, or changes the feed and
copy together, and the moves are listed from the deepest hump (lowest x)
up. The search grid is 2.7, 3.1, 3.6, 4.1, 4.6, 5.0 and 5.5 V at 125, 95,
65, 27, -10 and -40 C, and a candidate is run from the hot, low-rail end and
dropped as soon as its figures pass the limit of the walk. The printed
figures use every 0.1 V and the whole temperature grid.

The end of each walk is then run on the schematic beside the drawn design.
The candidate's nagata, ctat and summing mirror netlists are written to
build/fit/confirm from the drawn ones, with the chain in 673 ohm units,
R_IN as eight equal units and R_V as ten. At each combination the whole
circuit is trimmed at 3.6 V and 27 C, ramped from 2.7 to 5.5 V at -40, 27
and 125 C, swept from -40 to 125 C in 5 C steps at 2.7, 3.6 and 5.5 V, and
its rail current is read at 5.5 V and 125 C. The table gives the worst of
the six combinations, spread and drift at the temperatures and rails that
the schematic runs.

.. list-table:: ``make fit``, worst of tt, ss and ff with high and low sheet resistance, trimmed at 3.6 V and 27 C (model / schematic)
   :header-rows: 1

   * - Design
     - Box error (%)
     - Shape error (%)
     - Spread at -40, 27 or 125 C (%)
     - Drift at 2.7, 3.6 or 5.5 V (ppm/C)
     - Rail current at 5.5 V and 125 C (uA)
     - Mismatch at tt (model)
   * - First cut
     - 10.08 / 10.19
     - 8.77 / 8.75
     - 9.12 / 9.21
     - 640 / 621
     - 129.5 / 129.5
     - 0.0213
   * - Candidate 1
     - 3.74 / 3.22
     - 2.92 / 3.05
     - 2.48 / 2.46
     - 189 / 196
     - 108.6 / 108.0
     - 0.0205
   * - Candidate 2
     - 3.65 / 3.33
     - 2.65 / 2.76
     - 2.86 / 2.92
     - 193 / 187
     - 115.0 / 113.9
     - 0.0216
   * - Candidate 3
     - 4.41 / 4.68
     - 3.39 / 3.43
     - 3.05 / 3.05
     - 198 / 205
     - 122.1 / 122.0
     - 0.0216

.. list-table:: Sizes of the candidates
   :header-rows: 1

   * - Design
     - Taps (chain units)
     - B1..B4 (units)
     - M1
     - R_c
     - R_IN unit (um)
     - R_V unit (um)
     - Share, feed, copy
   * - First cut
     - 8, 12, 22, 32
     - 1, 1, 4, 3
     - 16
     - 10
     - 48.945
     - 43.41
     - 4, 32, 32
   * - Candidate 1
     - 8, 11, 24, 31
     - 1, 1, 4, 5
     - 16
     - 15
     - 67.945
     - 42.41
     - 4, 29, 29
   * - Candidate 2
     - 8, 12, 24, 28
     - 1, 1, 2, 5
     - 15
     - 11
     - 59.945
     - 42.41
     - 4, 29, 29
   * - Candidate 3
     - 8, 12, 24, 29
     - 1, 1, 3, 4
     - 15
     - 16
     - 53.945
     - 43.41
     - 4, 32, 32

The model follows the schematic in every figure: trim codes within one
code, box errors within 0.9%, spreads within 0.25% and drifts within
20 ppm/C. Candidates 1 and 2 meet every budget on both. At tt with nominal
sheet resistance (a single run of the same schematic decks, not part of
``make fit``), candidate 1 reads a spread of 1.98% at 27 C and a drift of
54 ppm/C at 3.6 V, against 2.71% and 74 ppm/C for the first cut.

The first cut was limited at the hot, high-rail corner of every
combination (125 C and 5.5 V), worst at ff with high R, and by its rail
current at low R (127.9 to 129.5 uA). Candidate 1 lengthens R_IN's units
from 48.945 to 67.945 um, which takes I_IN at 5.5 V and 125 C from 35.4 to
26.2 uA at high R,
deepens the third tap and gives the last branch five units, so a hump sits
at the hot, low-x end, and needs 15 units of R_c to keep the shared drain
up. Its figures now peak inside the box. The greatest spread is 2.74% at
80 C and the greatest drift 193 ppm/C at 4.8 V, both at ff with high R on
the model, from a dip of 2.9% at 125 C and 4.7 V, where B3 and B4 have
passed their peaks and B1 and B2 have not reached theirs. The constraints bind before the figures do: ss with low R trims to
code 5, the shared drain falls to 0.254 V at ss with high R, and R_IN's unit
is within 2.1 um of the search's 70 um limit.

The last ``make fit`` took 2723 s with the block tables of an earlier run
reused (940 s of search and about 1700 s of schematic runs, two at a time).
From an empty build/fit the block runs add 482 s.

Candidate 1 was kept. It holds the whole box to 3.2% and the spread at
every temperature under the 3% of the budget, and it has the lowest supply
current, because R_IN rises by 39% (units of 67.945 um against 48.945 um),
so I_IN falls from about 25 to 18 uA at 3.6 V, and the feed and copy fall
from 32 to 29 units. Its taps sit at 8, 11, 24 and 31 units below refa with
counts 1, 1, 4 and 5, R_c is 15 units, and the R_V unit is 42.41 um long.
Candidate 3 keeps more I_IN and misses the 3% spread at 125 C.

The core was redrawn with it. B1 now takes the centre slot of the nagata
row, with B2 and one unit of B4 beside it; M1 and B3 mirror about the
centre. Chain groups of odd count take their extra unit in the lower and
upper rows by turns, so their centroids sit within 1.2 units of the centre.
The core grew from 111.7 by 297.6 um to 138.5 by 389.1 um (53,890 um²),
mostly from the longer R_IN units, the row of Rb and the decoupling in the
n-well.

A longer R_IN and a lower I_IN also move bias-good's I_IN/16 and I_IN/64
sinks and the start-up; the whole circuit's rows were rerun on the
redrawn core (see the README's results).

Resistor thermal noise
----------------------

Every resistor of the design is res_high_po, so the noise figures below hold
only if the kit's model makes it noisy in ngspice. ``make resistor-noise``
runs scripts/resistor_noise.py. It loads the kit's combined models (the
continuous set, as the sign-off header loads them) at tt, biases one unit of
each resistor form in circuits/ with 1 uA at 27 C, reads its resistance from
the operating point and compares the open-circuit noise density from
``.noise`` with sqrt(4kTR). The check fails if any unit is more than 1% off.

.. list-table:: res_high_po noise at tt and 27 C (``make resistor-noise``)
   :header-rows: 1

   * - Unit
     - Resistance (kohm)
     - Density at 1 Hz and 1 kHz (nV/sqrt(Hz))
     - sqrt(4kTR) (nV/sqrt(Hz))
     - Ratio
   * - R_IN unit, res_high_po_1p41, l=48.945
     - 11.550
     - 13.837
     - 13.837
     - 1.0000
   * - R_V unit, res_high_po_0p69, l=43.41
     - 20.971
     - 18.644
     - 18.644
     - 1.0000
   * - Trim mirror Rb, res_high_po w=0.69, l=127
     - 60.340
     - 31.626
     - 31.626
     - 1.0000

The body and the heads are separate resistors in the kit's subcircuit, and
ngspice lists a thermal term for each. The density is the same at 1 Hz and
1 kHz because the kit gives res_high_po no flicker noise. No figure below
therefore contains resistor 1/f noise.

Output noise
------------

The noise bench (benches/noise.py, a command bench of
signoff/toprailbias.toml) runs ``.noise`` on the whole circuit at the
corner's own rail and temperature and the untrimmed code 14. Each output's
current into its load is turned into a voltage by a current-controlled
source on its ammeter (``Hsense probe 0 Vmeas0 1``), and Vrail is the input
source. The sweep runs from 0.1 Hz to 1 MHz at 20 points a decade. The
densities are read from 1 Hz to 1 MHz and integrated from 0.1 Hz to 10 kHz,
each segment taken as a power law. The solver is left at ngspice's default
(SPARSE), and the bench fails if a log shows KLU, which breaks ``.noise``.

To get each device's contribution in ngspice 45, give ``.noise`` its last
argument (pts_per_summary, 1 here) and ``set sqrnoise``. ngspice then keeps
in the density plot one vector a device, such as
``onoise.m.xdut.xtrim.xmin.msky130_fd_pr__nfet_g5v0d10v5``, and one a noise
generator of it (suffixes ``.id``, ``.1overf``, ``.rd`` and so on, or
``_thermal`` on a resistor's ``onoise_r.`` vector). The integrated plot holds
the same names under ``onoise_total``. With sqrnoise set, every value is a
power (A²/Hz, or A² when integrated) and keeps its sign, where the default
square root turns a negative term into nan. The bench runs a second
``.noise`` over exactly 0.1 Hz to 10 kHz for these totals. It checks that
every device equals the sum of its generators and the devices the total,
and that its own integral of the density table meets ngspice's within 1%.
Every device's term is in out0/noise.log of the run folder.

The fully-on switches of the trim mirror (XSin, XSfix, and at code 14 XS1,
XS2 and XS3) are nfet_g5v0d10v5 devices at a few millivolts of drain
voltage, and the kit's model gives them negative thermal noise. The bench
leaves their terms out of every figure and prints them. It bounds each one
by hand instead. The switch is a channel resistance R_on = 1/gds in series
between a mirror device and a cascode source, so its noise voltage
sqrt(4kT·R_on) reaches the output only through that device's output
conductance gds. The bound is 4kT·R_on·(gds·G)² a hertz over the band, with G = 1 for
the segment switches and G = 42/43 for XSin, whose voltage moves the input
diode. The cascode's source impedance and R_on only lower the current. Any
other device with a negative term must stay below 1e-6 of the total, or the
bench fails. The NAND stack of bias-good and the load inverter give about
1e-30 A² and pass.

.. list-table:: Excluded switch terms at out0, 0.1 Hz to 10 kHz, tt, 3.6 V, 27 C
   :header-rows: 1

   * - Switch
     - R_on (ohm)
     - ``.noise`` term (pA, signed)
     - Bound (pA)
   * - XSin
     - 1014.7
     - -1.0549
     - 0.8446
   * - XSfix
     - 1023.4
     - -0.4552
     - 0.3577
   * - XS1
     - 1021.3
     - -0.0328
     - 0.0246
   * - XS2
     - 1021.4
     - -0.0657
     - 0.0493
   * - XS3
     - 1021.7
     - -0.1318
     - 0.0991
   * - All five
     -
     - -1.159
     - 0.924

The bound of all five, 0.92 pA, is 0.12% of the 798 pA without them, so
leaving them out moves no figure. As a one-off check on the same tt netlist
(not part of the bench), XSin and XSfix were replaced by resistors of their
R_on, which gave 0.837 and 0.353 pA, just under their bounds.

Noise model
-----------

The model composes the output noise from three block runs, each at the
whole circuit's operating point and with the blocks as signoff supplies
them (the core as the extracted cell ``core``).

.. list-table::
   :header-rows: 1

   * - Run
     - Circuit
     - Density
   * - is
     - core into the trim_mirror cell at code 14 with itrim held at its
       operating voltage, bias-good on refa, knee and hdrm
     - S_is, current into the trim mirror input
   * - trim
     - trim_mirror at code 14 fed from a noiseless current source at the
       operating is, itrim held
     - S_trim, the trim mirror's own noise at itrim
   * - legs
     - output_legs with itrim pulled by a noiseless sink at the operating
       itrim, out0 to out3 into their loads, sense held
     - S_legs, the legs' own noise at out0

model/noise.py carries them through the mirror ratios to out0 as
S_out = (G_trim·G_legs)²·S_is + G_legs²·S_trim + S_legs, with G_trim = (28 + c)/43
and G_legs = 1 (five units to five). Each gain is multiplied by its block's
measured DC ratio over the drawn one (1.01188 for the trim mirror and
1.00023 for the legs at tt). The switch terms are left out of S_is and
S_trim as well. The row noise_model holds the model's rms over 0.1 Hz to
10 kHz within 20% of the transistors'. The specification sets no noise
limit, so no other noise figure has a row.

.. list-table:: ``signoff sim signoff/toprailbias.toml noise --corner tt``, extracted core, other blocks from their schematics, 3.6 V, 27 C, code 14
   :header-rows: 1

   * - Figure
     - Transistors
     - Model
   * - out0 density at 1 Hz (pA/sqrt(Hz))
     - 176.6
     - 179.9
   * - at 10 Hz
     - 63.47
     - 64.68
   * - at 1 kHz
     - 8.623
     - 8.783
   * - at 100 kHz
     - 2.918
     - 2.969
   * - out0 rms, 0.1 Hz to 10 kHz (pA)
     - 797.8
     - 812.7
   * - Model against transistors (%)
     -
     - 1.86

The outputs out1 to out3 give the same figures as out0 to five digits,
because most of each output's noise is shared (the core and the trim mirror)
and the legs are identical without mismatch. Alone, the blocks give 649 pA
(is), 481 pA (trim mirror at itrim) and 130 pA (legs at out0) over the band.
Flicker noise dominates below about 10 kHz. On the schematic the largest
terms are the ctat sink and diode of the core (21% and 18% of the output
power), the trim mirror's input diode (17%) and fixed segment (12%), and the
nagata branch B1 (8%). Above 100 kHz the whole circuit rolls off and the
model does not, which the band leaves out.

``make plots`` draws the density of out0 and of the model from 1 Hz to
1 MHz with scripts/plot_noise.py, which runs the same decks on the schematic
at tt. There the model error is 1.86% as well.

.. image:: plots/output_noise.png

Only tt was run, with no mismatch samples and at code 14 alone.

Power-down, range and the rail detector
---------------------------------------

The second stage added the pins pd, rng1 and rng0, weak pulls on every
digital pin, power-down, the output range and a detector that keys
bias-good to the level of the rail. Figures below are from the schematic
blocks with the extracted core unless a run says otherwise.

One head-switch finger
   pd opens a PMOS at the head of R_IN. A single W=20 L=0.5 finger took 0.20
   to 0.56% of R_IN and moved the untrimmed output by up to -0.12% (ff, low
   R, 5.5 V, scratch operating points against the previous core). On the
   10 us ramp it has little overdrive, so it slowed I_IN and hid part of the
   planted replica fault. Three fingers hold the switch under 0.2% of R_IN
   and the output shift under 0.04% at every corner and rail.

Substrate strap on a spine column
   The redrawn core failed LVS with the nagata drain shorted to vss. The
   ground ring's straps are spaced over the whole ring, and once the spine
   gained the pd, pdb and in_0 columns one strap landed on the drain column.
   No tap strap is now placed within 1 um of the spine.

hdrm wiring
   The new row of the head switch and the clamps first sat at the top of the
   n-well and added 17 fF to hdrm. It moved to the foot of the well with the
   clamps nearest the spine, and hdrm gained 4.9 fF.

Set pins fixed during a rail sweep
   The model bench swept the rail with the set pins held at the corner's
   rail, as the harness drove them before the pulls existed. With a pin above
   the rail, the drain of its PMOS pull stack is forward-biased into the
   n-well, and with rng0 below the rail its inverter sits mid-way.
   model_agreement read 5.7e6% at slow_cold and fast_hot. Every rail sweep
   now drives the set pins from a unity VCVS on vin (``follow_rail`` in the
   fixture), and model_agreement is 0.13% and 0.03% there.

Bias-good high through a rail dip
   With the power-down clamps alone, dips from 2.7 V to 1.6 and 1.2 V with
   0.1 us edges left bg high while out0 fell to 0.33 of its value (tt,
   benches/dip.sp), as the listed miss biasgood_dip had shown. The rail
   detector is a PMOS sensor whose source is the rail and whose gate sits on
   an NMOS diode fed from the rail through 1.6 Mohm, so it trips near a PMOS
   and an NMOS gate voltage, the need of the headroom replica, and follows a
   0.1 us edge that the starved comparators cannot. It clamps room, sense
   and knee as pd does and pulls bg low through the output NOR.

Open pd coupled high
   With pd open, the PMOS gates on pd in the other blocks coupled it to 0.6
   of the rising rail, and the part sat in power-down until the pull-down
   stack drained it, about 9.5 us into the ramp. A 12 by 12 um MIM capacitor
   holds pd below the inverter's threshold until pdb is up, and an NMOS hold
   on pdb then keeps it at vss.

Detector current
   The first detector mirrored the diode current into its sink and drew
   8.7 uA at 5.5 V. A 100 kohm degeneration resistor holds the sink to 2.3 uA,
   for about 0.04 V of trip margin.

Detector lag on fast edges
   On a 0.1 us edge the detector trips 0.05 to 0.2 V below its DC trip,
   because its output node must swing about 1.2 V on about 1 uA. A larger
   inverter made it worse and a feedback capacitor gained 0.02 V, so the DC
   trip was set high enough to cover the lag. It runs from 1.83 V (ff, high
   R, 125 C) to 2.53 V (ss, low R, -40 C), and 2.56 V at most over 40
   mismatch samples there, below the 2.65 V bottom of 50 mV ripple on the
   least rail.

Presence delay at range 00 and the top of the rail
   The presence sink was I_IN/160 and grows with the rail, while the sense
   leg carries 0.5 uA at range 00. At 5.5 V the leg's margin fell to about a
   quarter, and bg took 13.9 us to assert on a ramp at slow_cold and 23 us
   after a wake-up at ff with high R and -40 C (``make crossings``). Two
   W=0.42 L=20 devices in series now sink about I_IN/400, and those figures
   are 10.6 and 11.0 us. The range start-up rows now hold 5.5 V as well.

Output leakage read from single samples
   The first power-down bench took each output's largest sample over the idle
   window and read 4.5 nA. In power-down the ammeter samples carry the
   solver's own ringing of a few nanoamperes, and an operating point gives
   17 pA. The bench now takes the mean over the window (0.05 nA at tt).

Open-pd fault hidden by the hold
   A pull-down stack biased from refa was planted to show that pd_open
   catches it, but with the capacitor and the hold an open pd never rises on
   the ramp, so the start-up passed. The hazard of such a pull-down is a
   driver that held pd high and then lets it float, since refa is clamped
   in power-down and the stack turns off. The pd_open bench now releases a
   driven pd at 50 us, and the rows pd_release and pd_release_tbg catch the
   planted stack (30 us, never, at every corner).

Replica fault no longer caught
   The planted replica fault (the replica NMOS gate on refa) read 0.7965 at
   fast_hot before the detector and was caught by biasgood_level. The rail
   detector now releases bias-good above the rail at which the replica
   conducts at every corner, so a replica that conducts early moves no row.
   The replica stays as a second guard for the process and sheet crossings,
   so it is now judged on the core alone: the headroom bench of
   signoff/core.toml sweeps the extracted core from 0.5 to 2.7 V into a copy
   of the trim mirror input and of bias-good's headroom copy, and the row
   headroom_share reads the core current, as a share of its value at 2.7 V,
   at the rail where the copy's drain crosses half the rail. The extracted core
   (signoff sim of that bench, one corner a run) gives 0.99992 at tt (trip 2.165 V), 1.008 at slow_cold (2.404 V) and
   0.904 at fast_hot (1.826 V). With the planted replica fault it gives 0.316,
   0.460 and 0.256 (trips 1.155, 1.339 and 0.963 V). The limit is 0.8, the
   share that bias-good's level row asks of the outputs. The fault moved to
   signoff/core.toml, and the whole run of that configuration (2026-12-25)
   catches it on headroom_share.

Dips at ff with high R
   At ff with high R, dips from 2.7 V with 0.1 us edges give a least share
   of 0.705 to 0.800 while bg is high (``make crossings``, modes). The
   outputs fall below 80% within 7 to 60 ns of the start of the edge, while
   the rail is still above 2.1 V, before any level detector can trip. That
   is the lag of the legs' gate behind a falling rail (finding T1), which the
   whole-box work mends by decoupling each mirror gate to its rail. Three
   attempts on the detector are recorded above (the trip raised as far as ss
   with low R allows, a larger output inverter, the feedback capacitor). The
   case stays listed as biasgood_dip.

Mismatch rows after the new devices
   The seeded samples assign their draws to the device list in order, so
   the new devices give every sample other draws. On the same 20 seeds,
   out0's sigma over the mean went from 0.019 to 0.026 at 27 C and from
   0.020 to 0.029 at 125 C, and over 40 seeds from 0.021 to 0.022. The
   model's figure from the kit's coefficients (0.0209) did not move, and a
   sigma from 20 samples carries about 16% of standard error.

The range
   Every leg and the diode are built from one W=4 L=8 unit at 0.5 uA, the
   current density of the former W=8 L=8 unit at 1 uA, so the leg area and
   its mismatch at range 01 are unchanged. A leg is a base group of five
   units with a group of five switched by rng0 and one of ten switched by
   rng1, each group switched at its cascode gate (to itrim through a
   transmission gate, or to vdd), so every main unit stays on the one gate
   net at every range. The ratios are exact, and after the trim at range 01
   every range lies within the trim residual of its nominal. At range 11,
   slow_cold and 2.7 V, main and cascode together hold an output within 1%
   up to 0.3 V below the rail, so the cascode bias Rb stays at 0.4 V. The
   range inverters take their supply through a PMOS that pd turns off,
   because the pulls are released in power-down and a pin may then float.

Bench run time
--------------

signoff's start-up file sets ``ngbehavior=hsa`` for the kit's models, and
under it every point of a ``.dc`` starts from gmin stepping. The benches
that swept the rail or the temperature point by point were therefore the
longest of a sign-off run. They now ramp the rail in a transient, or sweep
fewer points, where each figure is shown below to hold. The run times are
ngspice wall time at one corner, from ``signoff sim`` with the three corners
running at once on three cores.

Rail ramps
   The supply deck, the range bench's four supply decks and the model
   bench's rail deck hold the rail at 2.7 V for 20 us, ramp it to 5.5 V and
   hold it again, and the outputs are read at the rails of the former sweep.
   The outputs lag a ramp in proportion to its rate, as the supply deck
   shows against its ``.dc`` over the three corners. Because the run time
   follows the step count, the ramp was made slow and its steps long (200 us
   at 0.05 V/ms, with Gear integration, since trapezoidal steps far longer
   than the circuit's time constants can ring).

   .. list-table:: Supply deck on a ramp against its ``.dc``, worst of tt, slow_cold and fast_hot
      :header-rows: 1

      * - Ramp rate (V/ms)
        - Steps
        - Worst output difference (%)
        - Worst spread change (%)
      * - 10
        - 334
        - 0.104
        - -4.97
      * - 2.5
        - 304
        - 0.026
        - -1.24
      * - 0.31
        - 297
        - 0.0033
        - -0.15
      * - 0.078
        - 299
        - 0.0009
        - -0.036
      * - 0.05
        - 299
        - 0.0006
        - -0.022

   At 0.05 V/ms every output of every range and of the model's rail deck
   reads within 0.001% of the ``.dc``.

Temperature grid
   On a 15 C grid from -40 to 125 C, the grid of the model's drift, the
   range bench's box drift moves by at most 0.2% against 5 C steps at every
   corner and range. The drift bench keeps its 5 C steps, because 2 of the
   80 values of its 20 mismatch samples move by more than 1% on the coarser
   grid (out0 of sample 8 from 52.03 to 51.33 ppm/C).

Rail detector
   In a transient the detector oscillates while the rail lies within a few
   millivolts of its trip. On a ramp of 0.16 V/ms, rail_low swings between
   the rail and ground about every 0.3 us from 2.2387 to 2.2453 V at tt,
   from 2.4385 to 2.4507 V at slow_cold and from 1.9457 to 1.9581 V at
   fast_hot, and out0 moves by up to 3% meanwhile. The ``.dc`` shows none of
   this. A ramp slow enough to read trip_v and trip_share as the ``.dc`` does
   took 165 to 305 s against its 89 to 98 s, and at 1.25 V/ms trip_v came out
   one grid step low at slow_cold. The deck therefore ramps the rail in
   270 us only to find the last release, and sweeps ten grid points either
   side of it and the top of the rail with ``.dc``. Because every ``.dc``
   point starts from gmin stepping, a point gives the same solution whether
   the sweep starts at 0 or inside the window (within 2e-10 from 0.8 to 0.86
   at tt).

.. list-table:: Figures and run times before and after, ``signoff sim`` with ``--samples 0``
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - supply.spread_pct (%), ``.dc``
     - 2.74031
     - 1.98294
     - 3.62826
   * - supply.spread_pct (%), ramp
     - 2.73996
     - 1.98251
     - 3.62799
   * - range.spread_pct (%), ``.dc``
     - 2.77484
     - 2.02210
     - 3.65794
   * - range.spread_pct (%), ramp
     - 2.77448
     - 2.02165
     - 3.65765
   * - range.drift_ppm (ppm/C), 5 C steps
     - 74.349
     - 61.087
     - 163.211
   * - range.drift_ppm (ppm/C), 15 C steps
     - 74.205
     - 61.111
     - 163.237
   * - model.error_pct (%), ``.dc``
     - 0.0385621
     - 0.131294
     - 0.0344678
   * - model.error_pct (%), ramp
     - 0.0385620
     - 0.131292
     - 0.0344674
   * - detector.trip_v (V), both
     - 2.24580
     - 2.45111
     - 1.95408
   * - detector.trip_share, both
     - 1.00105
     - 1.00654
     - 0.943708
   * - Supply bench, before and after (s)
     - 52 and 4
     - 54 and 4
     - 47 and 4
   * - Range bench, before and after (s)
     - 362 and 77
     - 352 and 80
     - 348 and 85
   * - Model bench, before and after (s)
     - 297 and 228
     - 288 and 244
     - 233 and 204
   * - Detector bench, before and after (s)
     - 95 and 25
     - 98 and 29
     - 89 and 26

The range bench's error_pct, its worst ranges and every other figure of the
model bench are unchanged. The model bench's block runs remain its main
cost (194 to 235 s), most of it the trim mirror's nested sweep at 13
temperatures, and sweeping that block's output voltage fastest in place of
its input current took the same 12.5 s a temperature.

Pin inputs, the range switch and a presence that drops fast
-----------------------------------------------------------

A review of the modes found that a pin's level reached several devices with
different thresholds, that a range change kicked itrim, that short pd pulses
and collapsing legs left bg high, and that the pd driver paid microamperes in
power-down. pd and the range pins now go through one input with hysteresis
(circuits/pin_input.spice), every pin has a pull of its own (pull_down,
pull_up), the range is switched between each group's main and its cascode,
and the presence of bias-good drops with the sense current. The figures
below are from ``signoff sim`` of the bench named at the three corners
(schematic blocks, extracted core) while the design was settled, and the
final figures are those of the run that the README names.

itrim kicked by a range change
   Switching a group at its cascode gate moved the gate charge of up to 42
   cascode units from vdd onto itrim, about 1 V, and every output fell to a
   few percent for up to 0.3 us with bg high. Each group is now switched by
   a PMOS of W=0.8 um a unit between its main and its cascode, so no gate
   moves. The range bench gives a settling time of 0.69 to 0.78 us to 1%
   and bg never high with an output out of its band (range_change, 3.6 V).

A level read by many thresholds
   pd drove NMOS clamps, an inverter and the head switch directly, each
   switching at its own level, and a mid-rail pd drew up to 386 uA. The
   input block is a Schmitt trigger whose delayed, buffered output and its
   complement drive everything the pin controls. A pin between its
   thresholds switches every device once, and the trigger draws at most
   about 8 uA in a 1 us mean while a pin is parked mid-rail at 5.5 V.

bg behind the switches
   A change of range must make bg fall before any output moves. The block
   compares the pin level with its outputs and pulls a shared line (steady)
   low while they differ. bg is the NOR of that line with the comparators,
   and the outputs follow the pin only after a current-starved delay of a
   few tens of nanoseconds. A pulse shorter than the delay never reaches the
   outputs, and one that does also resets the presence delay.

The trim pins
   Eight full input blocks (61 devices each) made every transient 2.5 times
   slower (the start-up deck at tt, 43.5 s against 17.6 s with the earlier
   pins, one run alone). A trim pin drives one switch gate, so it takes no
   input of its own, and the pulls became cells of their own, one a pin.

pd's pull-down
   A driver that holds pd high pays its pull-down in power-down, and a pd
   that it releases must still fall to wake the part. Twenty-four W=0.42
   L=20 devices over a diode of the same size draw 68 nA from pd at 3.6 V
   (tt). Near the diode's knee the pull nearly stops, and a released pd
   crawled from 1.24 to 1.02 V over 8 us at slow_cold before the trigger
   read it low (release to bg 19.5 us). A 20-device stack gave 18.6 us. An
   inverter on the pin that shorted the diode gave 14.5 us but was kicked
   0.8 V beyond the rail by the pin's own edges. The kept fix raises the
   trigger's falling threshold (PMOS inputs of L=3 and then L=5 over L=1)
   and shorts the diode from the block's own output once pd reads low,
   which gives 14.4 us at slow_cold.

pd read high while the rail ramps
   With its delay capacitor to vss, the pd block's late node sat low below
   about 1.6 V, where the limiters pass nanoamperes, and the part stayed
   powered down: start-up went from 6.9 to 8.65 us at tt. A capacitor on
   y to vss did the same with pd open (start-up 12.4 us at slow_cold). The
   delay now takes the pin level itself, so late is low in the running
   state of pd, its capacitor is to vss, and y's capacitor is to vdd, both
   toward the state the part must come up in.

Operating points that would not converge
   signoff's HSPICE mode runs the whole operating-point search at every
   point of a ``.dc``, and the temperature sweeps of the drift and range
   benches slowed five times: dynamic gmin stepping failed at half the
   points and true gmin stepping took over. Replacing the pd block's output
   by an ideal source cured it. Along the gmin homotopy the weak delay node
   is pulled to ground, and with the delay fed by the inverted level that
   read as power-down, so the path had to jump from an all-off solution to
   a running one. With the delay fed by the level itself (above), four
   temperature points take 3,822 iterations and 8.9 s against 5,036 and
   22.6 s, with no failed gmin stepping.

Integration method
   The trapezoidal rule rang on nodes between two devices in series that
   are both off, and put them 5 to 20 V beyond the rails at a fast edge,
   which no junction allows. The benches now run with Gear integration,
   which changes the start-up figures by less than 0.2% at tt. The pin bench
   runs with trtol=1, because with the default a 200 ns step could jump over
   the whole change pulse of a slowly ramped pin (a ramp of rng1 at ff with
   high R, 125 C, read 0.05 us of bg high with an output out of its band
   that a 5 ns step showed was not there).

Nodes beyond the rails
   The row node_swing counts every node of bias-good and of the pin blocks
   that reaches a gate, a capacitor or a resistor, or leaves the block.
   Diffusion nodes between two channels alone are left out, because ngspice
   leaves them undetermined when both devices are off (up to 11 V on a pull
   stack with Gear). Attempts, in order: the detector's speed-up capacitor
   removed (U6); a change detector of transmission gates, so no node floats;
   the presence resets of L=2.5, because a faster edge kicked present 0.93 V
   beyond the rail through the long inverter's gate capacitance; a
   capacitor on bgn; short trigger inputs at y and a capacitor on y to vdd;
   weaker output buffers on the trigger; a slower device parking y. An input
   filter of 50 kohm and 0.1 pF kept the trigger inside the rails but slowed
   pd's release past 20 us (30 us at slow_cold), and 250 kohm without the
   capacitor left the filter node itself kicked 1.2 V. A keeper on the delay
   node, released by differ during a change, held it inside the rails
   through the rail steps (0.22 V in the step bench), but it made the delay
   a latch with a metastable point. Operating points found that point in the
   drift bench's temperature sweep (out0 read 0 uA at 35 C at fast_hot, a
   drift of 6,313 ppm/C, and every drift sample failed), so it was removed.
   The remaining excursions are listed in signoff/pending: y of a range
   input when pd's edge enables it (0.33 V), the delay node of rng0's input
   on rail steps and dips (0.7 to 1.0 V), and y of pd's input on pd pulses
   with 1 ns edges at 5.5 V (0.6 V). The attempts after them are the next
   entry.

Headroom bench masked by the detector
   benches/headroom.sp now takes bias-good and the trim mirror from their
   own netlists instead of copying their sizes. With the whole bias-good
   the rail detector held the headroom copy low up to its own trip (2.246 V
   at tt), which hid the replica. The bench holds the detector released, and
   gives the same trip as before (2.166 V, share 0.99992 at tt).

Attempts on the delay node and the kicks of the pin block
   A delay node with a time constant tau to its drive sits about tau times
   the rail's slew beyond the rail, and the step bench's 28 V/us allows
   0.3 V only for a tau near 10 ns. The delay of L=20 limiters into 0.1 pF
   sat 0.92 V above the rail (standalone deck of the block, slow_cold, 5.5
   to 2.7 V in 0.1 us). Each attempt below was run with ``signoff sim`` of
   the named bench at one corner at a time (schematic blocks, extracted
   core). None was kept, and the block is as described above.

   - A chain of five, then nine, inverters of L=4 with 18 fF a node shared
     the delay among nodes of their own drive. With nine stages, y parked by
     an L=0.5 device, y's capacitance split between the rails (18 fF each),
     32 fF on fast and 50 fF on the first chain node, node_swing read
     0.25 to 0.27 V in the dip bench, 0.19 to 0.22 V in the step bench,
     0.25 to 0.28 V in the powerdown bench and 0.23 to 0.27 V in the pin
     bench at the three corners, and pin_edge_bg and pin_edge_bg_range were
     0. Without the node capacitors the chain kicked its own nodes 0.25 to
     0.5 V, and the L=8 inverter after it kicked held 1 V. With five stages
     the presence reset was not complete when the outputs moved (pin_edge_bg
     0.08 to 0.10 us at tt and slow_cold).
   - The chains failed the drift bench: its temperature sweep at fast_hot
     fell back to a transient operating point, the bench's error, and
     dynamic gmin stepping failed at 30 of 34 temperatures. On a 12-point
     sweep of the whole circuit at fast_hot, a chain of three, five or nine
     inverters, a single plain inverter of L=4 and current-starved inverters
     with limiters of L=2 and L=4 failed dynamic gmin stepping at 2 to 12
     points (a chain of seven at none), where the limiters of L=20 and of
     L=8 fail none. A larger iteration limit (itl1=1000) took the nine-stage
     sweep through without a transient operating point, in 212 s against
     91 s for the present block.
   - Limiters of L=8 into 18 fF converge and hold late within about 0.2 V
     of the rails, but they delay the outputs by only a few nanoseconds.
     The presence reset was then too short, and a capacitor on steady, then
     a stretch of steady's pulse on a node of bias-good's own (0.4 pF to
     vdd, recharged through an L=10 device, with change the NAND of steady
     and stretch) brought pin_edge_bg_range to 0 at slow_cold and fast_hot.
     With the short delay, pd's edge clamps the comparators while the
     presence delay is still being reset, and bgn's edge kicked present
     0.62 V above the rail through the NAND (powerdown, fast_hot, 5.5 V);
     a 50 fF capacitor on present, four presence resets behind one shared
     L=2.5 limiter, a room clamp of W=1.68 and 18 fF on room brought the
     powerdown and pin benches to 0.22 to 0.28 V. It still failed
     pin_edge_bg (an output 0.4% below its band with bg high for under
     0.1 ps at tt, 5.5 V, rng0 ramped): the transmission gates of the change
     detector share outb with the gate of the W=1.68 device that pulls
     steady low, and outb sagged 0.7 V before late moved, so the range
     switch of rng0 half opened. node_swing_dip read 0.33 V with the room
     capacitor, and y of pd's input stayed 0.42 to 0.48 V below vss on pd
     pulses with 1 ns edges at 5.5 V.
   - A 1 Mohm filter at the pin (ten 100 um res_high_po units) held y within
     0.2 V of the rails on the pin's edges (standalone deck, fast_hot, 5.5
     V), but a pin held at the rail by its driver lagged a 28 V/us step by
     0.97 V at the filter's output (tt), and the trigger's own nodes kicked
     the high-impedance input 2.4 V above the rail when en moved.

   The delay therefore stays as it is. The pieces that held (the chain with
   its node capacitors, the parked y, the split capacitors) need a delay
   whose operating point converges in the temperature sweeps at every
   corner, and that is still open with the node_swing rows in
   signoff/pending.

Detector sink on pd's edge
   pdb's edge reaches the detector node through Do and Dd, and Dr's gate
   carried it onto sink, which fell 0.42 V below vss with rail_good after it
   (powerdown, slow_cold, 5.5 V, with the chain above). A 50 fF capacitor on
   sink holds both within 0.15 V there, and it is kept.

The zero-state bench's pin nodes
   Since the delay takes the pin level itself, late and heldb of a pin read
   low sit at vss, but the zero-state bench still forced them to the rail,
   and left late and heldb of a pin read high free. It now forces y, fastb
   and held of a pin read low and fast, late and heldb of a pin read high.

Rail steps and ripple
---------------------

On a step of the rail from 5.5 to 2.7 V with a 0.1 us edge the outputs fell
to 0.11 (slow_cold), 0.32 (tt) and 0.70 (fast_hot) of their value, and a step
up overshot to 1.54 (step bench, extracted core). Every mirror gate is tied
to its own rail through the gate capacitance of its mirror, but each also
has some capacitance to the other side, and at microamperes that part
decides. A falling rail of 28 V/us draws 1.4 uA from 50 fF, about twice the
current of the summing mirror at slow_cold. The attempts below were run on
the step bench at slow_cold unless they say otherwise. The scratch decks were
the bench's own deck with devices added and are not kept.

Ideal capacitors on every gate
   2 pF from every PMOS gate to vdd and from every NMOS gate to vss (schematic)
   gave a least share of 0.76 and a greatest of 1.22. Capacitors on the
   legs alone gave 0.52, on the core alone 0.54. The NMOS gates of the core
   (refa, casc, feed) changed the least share by under 0.01, because nothing
   on the vdd side loads them. They were dropped.

Shaping I_IN
   A capacitor of about 2.8 pF from the middle of R_IN to vss (a time
   constant near 0.2 us) moved the least share from 0.8377 to 0.8378. The sum
   of the branches is flat in I_IN over the plateau, so I_IN may step with
   the rail. It was dropped.

Resistor bodies on the rail
   The bodies of Rb in the summing mirror and in the legs put some 36 fF
   (summing) of poly-to-substrate capacitance between the gate and sum nodes
   and vss. With their bodies on vdd (drawn in an n-well) and no capacitor at
   all, the least share rose from 0.17 to 0.47. Both are kept: the legs' Rb
   will be drawn in the legs' n-well, and the core's Rb now lies in the
   n-well beside its decoupling.

MOS decoupling and what it costs
   Decoupling of kit devices (PMOS with source, drain and well on vdd, 2.2 to
   2.9 fF/um² at the gates' bias, and NMOS on vss) on itrim, the legs' gate,
   the summing gate and sum, the trim mirror's gate and is gave 0.84 and 1.15
   with 0.1 us edges and 0.91 with 1 us edges (schematic). Every such
   capacitor must be charged by its mirror's own current after a start-up,
   a wake-up or a dip, because it holds the gate at the rail until then.
   With 30 and 12 units on itrim and the legs' gate and five and three W=20
   L=20 units on the summing gate and sum, start-up at slow_cold took 18.2 us
   against 8.2 us, and pd_release 18.2 us against 12.8 us. Removing the
   summing mirror's capacitors gave 11.5 us. Bias-good then asserted at
   0.713 of the output on the return from the 1.2 V dip (fast_hot), because
   the legs recharge for some 2 us after the presence delay of about 1 us
   has run out. The sizes kept are 15 and 8 units on itrim and the legs'
   gate, two W=20 L=10 units each on the summing gate and sum, and 7 and 4
   NMOS units on the trim mirror's gate and is, with the presence delay's
   capacitor raised from 10 by 10 to 12 by 12 um (1 to about 1.4 us).

Channel tracks beside the PMOS gates
   With the decoupling drawn, the extracted core gave 0.265 on rail_step
   (1 us edges) against 0.111 on the schematic. Extraction showed 77 fF from
   the summing gate and 72 fF from sum to is, feed and vss, mostly from
   tracks of those nets running beside each other in the channels between
   the cascode and main rows. The channels now place the vdd-side nets (the
   PMOS gates, their sources, pdb, in_0 and hdrm) apart from the vss-side
   ones, with a vdd track between the two where no rail track is already
   there. That cut the summing gate's capacitance to the vss side to 8 fF
   and sum's to 41 fF, and rail_step to 0.122.


Bias-good on the refitted core
   The first whole run of the refitted core (signoff run, extracted core)
   met every row of the whole box but failed two rows that the first cut
   met. step_bg read 0.135 us at slow_cold: on the 0.1 us fall from 5.5 to
   2.7 V the headroom part's node room fell for 0.14 us, because the
   replica's gate hdrm, a PMOS gate with the replica's NMOS diode on its vss
   side and no capacitor, lagged the rail like the mirror gates before it.
   node_swing_pins read 0.306 V at fast_hot, 5.5 V, on pd's ramp, at hdrm
   as well, which pd's release kicked above the rail. Four W=10 L=10 units
   from hdrm to vdd in bias-good (about 0.9 pF) brought step_bg to 0 at
   every corner and node_swing_pins to 0.275 V there; eight units held hdrm
   so hard that room fell on the step up instead (0.22 us at slow_cold).

bg after a falling range pin
----------------------------

After a range change that lowered a range pin, bg rose 0.14 to 0.19 us after
the edge for about 30 ns, fell, and rose for good 1.1 to 1.4 us after the
edge, while the outputs were still settling. At slow_cold the change from
11 to 00 gave a least output share of 0.760 while bg was high, against the
lesser of the settled values before and after, and with both pins moved
together on 10 us edges, where one pin crosses its threshold about 0.3 us
before the other, the early rise caught the legs at the code between (0.500
at tt, 0.419 at slow_cold). The range_bg bench shows it (``signoff sim``,
schematic blocks with the extracted core): two rises of bg in every change
that lowers a range pin at tt and slow_cold, and one at fast_hot.

The cause is the pin input's delay. A rising pin charges late through one
L=20 PMOS, a falling pin discharges it through one L=20 NMOS about twice as
strong, so a falling pin held steady low for 51 ns at tt and 77 to 80 ns at
slow_cold, against 93 to 101 ns and 181 to 183 ns for a rising pin. One
presence reset (XTc, W=0.42 L=2.5) takes the delay node to half the rail in
about 40 ns at tt and 68 ns at slow_cold, and the L=8 presence inverter then
takes present down about 51 and 95 ns after steady falls. On a falling pin
steady returned first, with the delay node at 2.31 to 2.33 of 3.6 V (tt) and
1.52 to 1.62 of 2.7 V (slow_cold), so bg rose until present fell, and the partly reset delay
qualified again early.

Each attempt below is a scratch deck of four single-pin changes and the
pair of ramps, on signoff's headers with the netlists of the run
(schematic blocks, extracted core), at tt and slow_cold, and at fs, 2.7 V,
-40 C with high R, where the NMOS is strongest against the PMOS.

- XTc 2 um wide: the delay node reached the rail within each pulse and bg
  rose once, but present was kicked 0.20 V above the rail at tt, against
  0.08 V, the kick for which the resets are L=2.5.
- Two L=20 NMOS limiters in series: the falling pin's pulse became 86 to
  88 ns at tt and 135 to 137 ns at slow_cold, the delay node reached 88 to
  91% of the rail, and bg rose once with the outputs at 0.999 or more.
- Three in series (kept): the falling pin's pulse is 118 to 120 ns at tt,
  184 to 189 ns at slow_cold and 159 to 160 ns at fs against 149 ns for a
  rising pin there, and the delay node reaches 97 to 98% of the rail,
  against 93 to 97% on a rising pin. present, steady and the delay node
  stay where they were against the rails.
- Four in series gave 140 and 228 ns, longer than a rising pin, and a later
  wake-up for no further gain. Three with XTc 0.84 um wide reset the delay
  node to the rail on every edge, but kicked present 0.13 V above the rail
  at tt.

With three limiters in series, pd_release_tbg at slow_cold moves from 18.95
to 19.05 us, because pd's falling edge is delayed as long as a range pin's,
and range_settle from 0.94 to 1.01 us at tt, because the switches of a
falling pin move later (``signoff sim`` of pd_open and range_change,
schematic blocks with the extracted core).

The supply current through a pin ramp
   The limiters alone took pin_edge_idd at fast_hot (rng1 ramped back from
   range 11 at 5.5 V, 125 C) from 140.2 to 143.1 uA (``make results``). A
   scratch copy of the pin bench with each block on its own supply source
   shows where the extra charge goes while rng1 falls through its
   threshold: 1.2 pC in the legs, which stay at range 11 for 60 ns longer,
   0.55 pC in the pin block, and 1.6 pC in bias-good, where the change
   line's load (W=0.42 L=2.5, gate on vss) drew about 70 uA against the
   pin block for the whole of the longer pulse. With the load at L=20 the
   figure read 140.54 uA, because steady then rises slowly and the change
   inverter (L=0.5) drew a crowbar current while steady passed its
   threshold. Inverters of L=2 gave 139.92 uA but kicked change 0.23 V
   below vss at slow_cold when steady fell, and a PMOS of L=2 alone
   (140.01 uA) delayed bg's fall, so that bg was still high while the
   outputs dipped to 0.963 at the pin edge (range_bg, 01 to 10, tt). The
   kept change line has the load at L=20 and the inverter's NMOS at L=2
   with its PMOS at L=0.5: 140.03 uA in the scratch deck, change within
   0.08 V of the rails, and range_bg as with the limiters alone. The slow
   recovery of steady also lengthens each reset, so the delay node now
   reaches 97 to 99% of the rail on every pin edge at tt and slow_cold.

In ``make results`` (2026-12-26, schematic blocks with the extracted core)
the four range_bg rows are met at every corner, with one rise of bg in
every change and a least output share of 0.966 (fast_hot) to 0.996 (tt)
while bg is high. pin_edge_idd reads 140.0 uA at fast_hot, range_settle at
most 1.11 us and pd_release_tbg 19.04 us at slow_cold. Of the listed node
swings, node_swing_pulse at fast_hot reads 0.491 V against 0.486 V before,
under its worst of 0.622 V at slow_cold, and the others are as they were
or lower.

pd released after a long power-down
-----------------------------------

The rows pd_release and pd_release_tbg let go of pd after holding it high
for 10 us (benches/pd_open.sp), and the README and the datasheet gave their
figures for any power-down. Scratch copies of that deck held pd high for
10 us, 100 us and 1 ms before the switch opened (2.7 V, schematic blocks
with the extracted core, measured as pd_open.py measures, not committed):

.. list-table::
   :header-rows: 1

   * - Corner
     - Outputs at 90% after release, 10 / 100 / 1000 us held (us)
     - bg high after release (us)
     - pd below 1.0 V after release (us)
   * - tt
     - 10.47 / 11.32 / 11.38
     - 12.38 / 13.24 / 13.28
     - 5.99 / 6.87 / 6.86
   * - slow_cold
     - 16.57 / 19.03 / 19.12
     - 19.12 / 21.58 / 21.67
     - 9.59 / 12.02 / 12.02
   * - fast_hot
     - 7.65 / 8.06 / 8.08
     - 8.96 / 9.36 / 9.38
     - 4.71 / 5.17 / 5.18

The hold, not the load on pd, sets the difference: pd falls more slowly
after a long hold (at slow_cold it reads 1.51 V 2 us after a 10 us hold and
1.91 V after a 100 us one). The pull-down's stack of 24 long devices is
still charging when a 10 us hold ends (at slow_cold its node d12 reads
1.032 V and the node above the diode 0.950 V, against 1.095 V and 0.989 V
after 100 us), so just after a short hold the stack takes more charge from
pd than from a settled power-down. After 100 us the figures no longer move.
bg at slow_cold then comes at 21.7 us, over the 20 us that pd_release_tbg
allows, so the README and the datasheet now give the release figures for a
10 us hold alone, say that a longer power-down takes longer, and advise
driving pd low where the wake-up time matters. The rows and the bench are
unchanged. A wake with pd driven low does not rest on the pull-down, and
its rows (wake_t90, wake_tbg, and wake_long after 1 ms in power-down) are
met in the run under Results of the README.
