Design review
=============

The plan was reviewed twice against the specification before and during the
first cut. Each finding below was a failing case that could be shown by
arithmetic on the kit's model files and the Nagata equations. The table gives
the fix taken, the run that covers it and where that run stands now. Every
figure quoted is from the schematic, from ``signoff run
signoff/toprailbias.toml`` unless another run is named.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 24 20 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Now
   * - 1
     - tt, 3.6 V, -40 to 125 C. A nagata sum flat over the rail drifts as
       1/(K1·R²), about 3000 ppm/C.
     - blocks drift
     - A ctat branch (VGS/R_V, no loop) is mixed in. The mix, branch counts
       and taps were fitted together over rail, temperature and both sheet
       extremes.
     - ``make core-sweep`` at tt, then drift at every corner
     - met: 70, 60 and 157 ppm/C at tt, slow_cold and fast_hot
   * - 2
     - fast_hot, 3.6 V. Low sheet resistance lifts the untrimmed output past
       6.5 uA.
     - blocks untrimmed
     - The ctat share scales as 1/R and the untrimmed code is 01110 (14).
     - untrimmed at every corner, trim code printed
     - met: 4.33 to 5.81 uA. Codes 15, 20 and 9, never 0 or 31
   * - 3
     - fast_hot, low codes. A plain binary search stops one step from the
       target, about 3%.
     - risks trimmed
     - The search ends with a check of both neighbouring codes, keeping the
       one whose worst output is nearer 5.00 uA.
     - tests/test_trim.py (0.3 and 0.7 of a step, both sides, out of range),
       trim at every corner, leg_spread_pct over 40 samples
     - met: worst trimmed output 5.066 uA (fast_hot). Over the 40
       samples of the CI run the four legs spread by 2.06% peak to
       peak at most (median 1.17%), and one sigma of each leg's
       deviation from the mean of the four is 0.0047 to 0.0054 (rows
       leg_mismatch_out0 to leg_mismatch_out3, at most 0.01)
   * - 4
     - Every corner, 10 us ramp. The knee comparison reads a starved summing
       stack as past the knee, so bg asserts at 20 to 50% of the output.
     - blocks biasgood_level
     - A headroom part holds bg low until a replica that needs more rail than
       the summing stack conducts.
     - startup at every corner, and ``make crossings`` (1 ms ramp, 0 to 2.7 V
       DC sweep at five process and sheet combinations, three temperatures).
       Since the rail detector trips above the replica, the replica is judged
       on the extracted core alone by headroom_share in signoff/core.toml,
       which the planted replica fault fails
     - met: least output while bg is high 0.88 (fast_hot), 0.864 at the
       crossings. headroom_share is 1.000, 1.008 and 0.904 at tt, slow_cold and
       fast_hot (``signoff run signoff/core.toml``, extracted core), 0.256 to
       0.460 with the planted replica fault
   * - 5
     - 2.7 V at fast_hot and slow_cold. A knee placed for one extreme fails the
       other.
     - risks startup_biasgood
     - The knee compares a fifth of the sum with I_IN/16 and has hysteresis,
       and the headroom replica sets the assertion rail (1.7 to 2.4 V).
     - startup at both corners, 50 mV of ripple in ``make crossings``
     - met: bg at 8.7 us (slow_cold) and 6.5 us (fast_hot). Ripple never
       pulled bg low
   * - 6
     - ss, high R, -40 C, 5.5 V puts x past a plateau sized for the typical
       rail.
     - core fails at an allowed condition
     - The humps were fitted over the whole x range that the rail,
       temperature and sheet extremes give.
     - row function_cold_high_rail at every corner, and the crossings with
       ss and ff against both sheet extremes
     - met: 4.88 uA at slow_cold, -40 C, 5.5 V. At the crossings 4.84 to
       5.07 uA. The supply spread at 125 C (up to 9.9%, no row) is listed
       in signoff/pending
   * - 7
     - fast_hot, 5.5 V, 125 C. The three error shares multiply to more than
       function_corners allows.
     - risks function_corners
     - Internal targets of 4.5% for supply and 300 ppm/C for drift.
     - function at every corner
     - met: 5.03 and 5.52 uA at slow_cold and fast_hot
   * - 8
     - ss and ff. Devices of another geometry move against M1 by 8%.
     - risks supply_spread
     - M1 and every branch are built from one W/L unit (W 1 um, L 4 um).
     - supply at both corners, and the per-branch operating point at ss and
       ff in ``make crossings``
     - supply met (2.25 and 3.91%). Branch tracking missed: the branches
       move against M1 by up to 31%, because they run deeper in weak
       inversion. Listed in signoff/pending

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 24 20 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Now
   * - R1
     - The plateau range was referred to 2.7 V, so cold at 5.5 V x leaves it
       and the sum falls while bg stays high.
     - core fails at an allowed condition
     - The branch fit spans 2.65 to 5.55 V, -40 to 125 C and both sheet
       extremes, not a range referred to one rail.
     - row function_cold_high_rail (5.5 V, -40 C, every corner)
     - met: 4.88 to 5.08 uA
   * - R2
     - A knee at x = 0.6 and the operating point at 2.7 V, hot, low R differ
       by 3%, so mismatch can keep bg low on good parts.
     - risks startup_biasgood
     - The knee sink is I_IN/16 against a fifth of the sum, which leaves a
       margin of more than two at that corner. The headroom replica, not the
       knee, sets the assertion.
     - rows biasgood_hot_mismatch and biasgood_hot_mismatch_time, 20 seeded
       samples at fast_hot and 2.7 V
     - met: least output share 0.86, bg by 6.6 us
   * - R3
     - The nagata share scales as 1/R² and the ctat share as 1/R, so sheet
       resistance tilts the mix by about 200 ppm/C.
     - risks drift
     - The mix was fitted over both sheet extremes at once, so the tilt is
       centred between them.
     - drift at slow_cold (high R) and fast_hot (low R)
     - met: 60 and 157 ppm/C
   * - R4
     - The zero-state bench took its 90% level from its own end, so a circuit
       stuck at leakage passed.
     - hides a failure of no_zero_state
     - The bench takes each output's final value from a normal start-up at
       the same corner and code, and reports 999 us for an output that never
       reaches and holds 90% of it.
     - zerostate at every corner
     - met: 1.2 to 2.7 us

Cases from the review of the first cut
--------------------------------------

The landed first cut was read netlist by netlist and rerun in short decks at
tt. Each case below asked for a record, a row or a run that the first cut
did not have.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 24 20 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Now
   * - C1
     - tt, 3.6 V, -40 to 125 C. Every nagata branch rises with heat (B1 by
       1.40 times, B4 by 55 times) and the ctat share carries 70 to 86% of
       the output, so the branches do not cancel each other as the
       specification describes.
     - record missing
     - The core sweep prints each branch and the ctat share at -40, 27 and
       125 C. The design notes and the README give the reason: with one
       resistor material the only cancellation between branches is the one
       that flattens the sum over the rail, and it cannot also cancel
       1/(K1·R²) with res_high_po's +0.514e-3/C.
     - ``make core-sweep``, its branch table in the design notes, and a
       scratch scan of a unit on every node of the chain
     - recorded: a unit falls with heat only within two units of refa, as a
       mirror of I_IN that rises 2.4 times over the rail. With M1 of one
       unit every unit falls, but none peaks on the chain
   * - C2
     - 125 C. The copy into is carries 12.1 uA and the ctat sink 8.7 uA for
       a net 3.5 uA, so mismatch of the two mirrors reaches the output
       magnified. No run showed drift or mismatch over samples away from
       27 C.
     - risks drift on real parts
     - Two rows of the project's own over 20 seeded samples at tt and 3.6 V:
       drift after each sample's own trim, and out0 mismatch at 125 C. The
       subtraction is to be reduced if the drift comes within 25% of its
       limit.
     - rows drift_samples and mismatch_hot
     - met: worst drift 215 ppm/C over 20 samples on the extracted core,
       below the 300 ppm/C that calls for a smaller subtraction, so the
       subtraction was kept. Mismatch 0.020 at 125 C
   * - C3
     - slow_cold. With L=2 um leg cascodes the leg current rose 20% across
       the rail, and the cause was not traced.
     - unexplained behaviour
     - Traced from the operating points at 2.7 and 5.5 V: no device leaves
       saturation. 2 um is a seam of the kit's PMOS length bins, and at ss
       the cascode takes the bin whose impact-ionization current is 1.1 uA
       on a 4.25 uA leg. The same current at L=1 um lifts the output at the
       top of the rail, so the legs' cascode bias now drops 0.4 V instead of
       0.3 V, which lowers the drain voltage of the trim output cascode and
       of the leg cascodes.
     - design notes (three recorded attempts), rows supply_spread and
       supply_spread_stretch
     - met: 2.75% at tt against the 3% stretch goal, 1.99 and 3.65% at
       slow_cold and fast_hot
   * - C4
     - A supervisor reads bg on any rail waveform, and the start-up row
       covers one 10 us ramp. On 1 us ramps bg asserted at 0.49 to 0.78 of
       the output, and on a 1 ms ramp to 5.5 V at ff, low R, 125 C at 0.79.
     - risks bias-good in use
     - The presence part charges 1 pF from the sense leg before it reads
       high, because on a fast ramp the legs turn on last. The headroom part
       compares the replica with four fifths of its share instead of two
       thirds, because hot and fast the outputs at 5.5 V settle 8% above
       their 2.7 V value.
     - ``make crossings``: ramps from zero of 1 us and 1 ms to 2.7 and 5.5 V
       at tt with three sheet values and at ss and ff with both sheet
       extremes
     - met: least output share while bg is high 0.98 on 1 us ramps and
       0.838 on 1 ms ramps (ff, low R, 125 C, to 5.5 V). Rail dips below
       the specified rail, run in the same crossings, are missed: on dips
       from 2.7 to 1.6 or 1.2 V with 0.1 us edges bg stays high with the
       outputs at 0.14 to 0.78 of final. Listed in signoff/pending
       (biasgood_dip)

Findings on the layout plan
---------------------------

The layout, model and datasheet plan was read against the specification,
the landed circuit and the sign-off command's rules for drawn cells.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 24 20 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Now
   * - L1
     - Once core has its layout key its netlist is flat (x1/n becomes
       x1_n). The zero-state bench forces the summing gate and the mid nodes
       by name, so the run errors, or the gate starts at 0 V, which turns the
       PMOS mirror fully on, and the row passes without testing a zero
       state. The model's block runs lose their subcircuits too.
     - hides a failure of no_zero_state, model fits the wrong netlist
     - Benches take inner node names from the netlist they are given and
       fail on a missing one. The model simulates kit devices at the drawn
       sizes or probes the extracted core, and says which.
     - zerostate on the extracted core at every corner, and a test that a
       missing forced node fails the bench
     - met for the zero-state bench: it forces xdut.xcore.xsumming_gate and
       the other flat names on the extracted core, escapes in 2.1, 3.4 and
       1.5 us at tt, slow_cold and fast_hot, and tests/test_zerostate.py
       fails it when a forced node is missing. The model's block runs
       simulate kit devices at the drawn sizes (the nagata unit, its
       cascode, the ctat device, the resistor units and the summing mirror
       rebuilt in model/blocks.py) and take trim_mirror and output_legs from
       the netlist that signoff gives. Nothing is probed inside the
       extracted core
   * - L2
     - model_agreement has no ``at``, so it runs at -40 C (slow_cold) and
       125 C (fast_hot). A model compared at 27 C would label ff at 27 C as
       fast_hot and skip the hot supply spread of 6 to 9%.
     - dishonest figure
     - The model bench sweeps the rail at the corner's own temperature and
       fits its blocks there. Figures over temperature fit at every
       temperature of their grid.
     - model_agreement at every corner
     - met: the model bench fits its blocks at the corner's own
       temperature, at 27 C and at every point of its 15 C drift grid, and
       never sets the whole circuit's temperature. ``signoff run`` of the
       model bench on the extracted core gives 0.039, 0.131 and 0.034% at
       tt, slow_cold and fast_hot (``.ci/run``, 2026-12-25). The model's
       spread at fast_hot's own 125 C is 8.23%, against 3.61% at 27 C
   * - L4
     - Whole-circuit ``.noise`` runs through fully-on g5v0d10v5 switches in
       the trim mirror (XSin, XSfix and the segments on at the code), whose
       thermal noise the kit's model gives negative.
     - makes the noise row meaningless
     - The noise run prints each device's contribution, reports the total
       without the switch terms and bounds them by hand, saying so.
     - the noise bench and its comparison with the model
     - met: at tt and code 14 the five switch terms sum to -1.16 pA rms
       (0.1 Hz to 10 kHz) and are left out of the 798 pA total. The bound
       from each switch's channel resistance under its cascode is 0.92 pA.
       The model's 813 pA is 1.9% from the transistors (row noise_model,
       at most 20%)
   * - L5
     - A datasheet range over the three CI corners hides the recorded
       crossings: untrimmed 6.48 uA at ss with low R at 125 C (5.81 uA at
       the CI corners), supply spread 5.0% at 27 C and 9.86% at 125 C.
     - understates the part
     - Least and greatest over the CI corners and every recorded crossing,
       each naming its run. The supply spread at -40 and 125 C is printed as
       measured.
     - the datasheet's electrical table
     - met: the electrical table of doc/datasheet.rst gives the least and
       greatest over the sign-off corners and the crossings of
       ``make crossings``, each with its run, and the supply spread at -40
       and 125 C from ``make records`` and ``make crossings``
   * - L3
     - The heads of res_high_po have no temperature coefficient. R_V
       (210 kohm) cut into chain-length units gains about 64 kohm of heads,
       its coefficient falls from about 514 to about 357 ppm/C, and the
       output's drift rises by about 125 ppm/C: from 70 to about 195 ppm/C
       at tt (stretch 150) and from 157 to about 280 ppm/C at fast_hot.
     - blocks drift_stretch, erodes drift
     - Every split resistor other than the chain keeps its added heads under
       2% of its value (R_V as about eight long units), or the fit is rerun
       on the restated units.
     - the schematic rerun after the restatement, drift at every corner
     - met: R_IN as 8 units (added heads 1.7%), R_V as 10 (1.8%), Rb as
       12 (1.8%). The restatement moved the drift from 70 to 75 ppm/C at tt
       and from 157 to 164 ppm/C at fast_hot on the schematic, and the
       extracted core gives 74, 61 and 164 ppm/C at the three corners

Review of the second stage plan
-------------------------------

The plan for power-down, the output range and a bias-good that follows the
rail was reviewed before it was built. Figures in the last column are from
``signoff run signoff/toprailbias.toml`` in ``.ci/run`` on a clean clone
(2026-12-25), on the extracted core with the other blocks from their
schematics, unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 24 20 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Now
   * - S1
     - A 1 us pd pulse with both sides of each comparator off. The decision
       nodes keep their running state, so bg would rise the instant pd
       falls, and forcing bg low against the output stage draws current.
     - breaks the wake-up share and the idle current
     - In power-down room and sense are clamped to vss and knee to vdd, so
       each part qualifies again from its own current. bg is the NOR of bgn
       and pd, with a pd-gated PMOS in series with the pull-up.
     - wake_t90, wake_tbg, wake_bg_level and bg_over_wake after a long
       power-down and after a 1 us pulse at 2.7 and 5.5 V; pd_idd and
       pd_idd_hot from a transient; shutdown_tbg and shutdown_lead
     - met: after a long power-down and a 1 us
       pulse, every output reaches 90% in 1.87 to 4.66 us and bg asserts in
       2.67 to 7.20 us, the least output share while bg is high is 0.993 and
       the greatest 1.003. pd_idd is 5.1 to 6.5 nA (tt, slow_cold) and
       15.2 nA (fast_hot), and bg falls 0.2 to 2.0 ns after pd rises and 7.0 ns
       or more before any output is below 80%
   * - S2
     - A detector keyed to the rail's fall must fire on 2.7 to 1.6 V and not
       on 3.6 to 2.7 V, a window narrower than a threshold's spread.
     - a false "not good" at an allowed rail
     - A detector keyed to the rail's level, from its own resistor feed,
       holds the comparators at "not good" below what the headroom replica
       needs. pd turns it off.
     - dip_bg_level, dip_tbg, bg_over, step_bg, rail_trip and
       rail_trip_level at every corner; ``make crossings`` (modes) at the
       sheet extremes with every range
     - met at the three corners: the least output share while bg is high
       through the dips is 0.855, 0.827 and 0.840 at tt, slow_cold and
       fast_hot, bg is back 0.91 to 1.53 us after the rail returns, the
       greatest share while bg is high is 1.025, bg is never low through the
       steps to 2.7 V, and the detector releases at 2.246, 2.451 and
       1.954 V. Over ``make crossings`` (modes), 5 of 416 cases miss
       dip_bg_level at ff with high R (0.705 to 0.800), listed as
       biasgood_dip in signoff/pending
   * - S3
     - The whole-box figure (trimmed at 3.6 V and 27 C, run at 5.5 V and
       125 C) had no budget, and the climb was put down to the wrong cause.
     - fails the whole-box figure as planned
     - An 8% whole-box budget and a refit against the humps' shape at each
       temperature.
     - rows box_error to idd_box
     - met on the refitted core: every output within 3.22% of 5.00 uA over
       the box, supply_spread_hot 1.29 to 1.82% (the run under Results of
       the README)
   * - S4
     - The macro's LVS against a top netlist that holds ideal wire-load
       capacitors.
     - the macro can never pass LVS
     - The wire loads move into an include for the models configuration.
     - the macro's LVS, not built yet
     - open: blocks_layout in signoff/pending
   * - S5
     - The first landing that adds the pd switch or the clamps to the drawn
       core fails the core's LVS and every extracted row.
     - CI red, or rows without their extracted basis
     - A change to the drawn core lands with its redraw.
     - signoff/core.toml and signoff/toprailbias.toml in the same landing
     - met: the redrawn core with the head switch and its clamps
       landed with its layout, and ``signoff run signoff/core.toml`` ends
       SIGNOFF PASS (LVS 97 devices and 8 ports match, no DRC violation), and
       every row of signoff/toprailbias.toml runs on that extracted core

Review of the drawn core and the model
--------------------------------------

Figures in the last column are from the same run as the table above.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 24 20 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Now
   * - T1
     - Rail steps with 0.1 us edges collapse the outputs for about 0.5 us
       while bg stays high; rail rejection 12 to 28 %/V at 1 MHz.
     - outputs invalid while bg says good
     - Each mirror gate follows its rail, and I_IN cannot step faster than
       the core settles.
     - rows rail_step, rail_step_fast and ripple of the whole-box work
     - open, not built yet. bg no longer says good through it on a dip
       (dip_bg_level), but the outputs still collapse (step_least in the
       step bench, least output share 0.227 at tt, 0.053 at slow_cold and
       0.637 at fast_hot through steps from 5.5 and 3.6 V to 2.7 V with
       0.1 us edges, with bg high. The step_bg row holds that bg is not
       pulled low there)
   * - T2
     - Every digital pin is a bare gate, so the code is undefined at
       power-on.
     - start-up state undefined
     - Weak pulls that need no core current: pd to on, trim to 01110,
       range to 01.
     - pins_open, pins_open_t90, pins_open_tbg, pins_open_level and pin_pull
       at every corner
     - met: with every pin open the settled outputs equal
       those of code 14 at range 01 within 1.2e-5 %, every output reaches
       90% in 6.86 to 8.56 us and bg asserts in 7.93 to 10.46 us, with a
       least share of 0.995 while bg is high. A pin driven against its pull
       draws 1.01 to 1.55 uA at 5.5 V
   * - T3
     - After a dip to 1.2 V at tt, bg is high again while out0 is at 1.29 of
       its value.
     - bg asserts on an invalid output
     - bg's validity covers the top of the band too.
     - bg_over (start-up ramp and dips), bg_over_startup and bg_over_wake
     - met: the greatest output share while bg is high is 1.025
       over the start-up ramp and the dips (tt) and 1.003 over the wake-ups
   * - T4
     - The leg spread was quoted as at most 1.9% over 40 samples, while the
       same samples gave up to 2.88% peak to peak.
     - stale claim, matching not held
     - Restated from the run and held as a row.
     - leg_mismatch_out0 to leg_mismatch_out3 (one sigma of each output's
       deviation from the mean of the four, 40 samples, tt)
     - met: one sigma of each leg's deviation from the mean of the
       four is 0.0054, 0.0049, 0.0048 and 0.0047 for out0 to out3, against
       0.01
   * - T5
     - Supply current reaches 125 uA at fast_hot with the rail at 5.5 V and
       125 C; the row holds tt alone.
     - over the limit where a chip runs hot
     - Hold it over the box in the refit.
     - idd_box of the whole-box work
     - open, not built yet
   * - T6
     - ``make results`` shows nothing for minutes, runs the planted faults
       and exits 0 on a failing verdict.
     - first use misleads
     - Say what runs and how long, leave the faults to ``make test``, exit
       non-zero on SIGNOFF FAIL.
     - ``make results``
     - met: it runs ``signoff run --only lock,spec``, prints the table
       whatever the verdict and returns signoff's exit code

Review of the modes
-------------------

The landing of power-down, the range, the pin pulls and the rail detector was
rerun and probed with decks of schematic blocks (code 14, range 01, pins
through 1 kohm). Figures in the last column are from ``signoff run
signoff/toprailbias.toml`` in ``.ci/run`` on a clean clone (2026-12-25) (schematic blocks, extracted core).

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 24 20 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Row or run that covers it
     - Where it stands
   * - U1
     - pd held at 5.5 V: the rail draws 4.1 nA, but pd's driver sources
       1.30 uA into the always-on pull-down; pd_idd counted the rail alone.
     - power-down costs several times its stated figure
     - pd's pull-down is 24 long devices over a diode, as weak as pd_release
       allows; the power-down rows count the rail and every pin driver.
     - pd_idd, pd_idd_hot (rail and pin drivers, from a transient),
       pd_release
     - met: 76 nA at tt, 15 nA at slow_cold and 279 nA at fast_hot, from the rail and every pin driver together; a released pd wakes the part within 12.8 us
   * - U2
     - A keeper sank 30 to 96 uA from pd's driver on its edge; pd had three
       thresholds and no hysteresis, and a mid-rail pd drew up to 386 uA.
     - a weak driver cannot turn the part off
     - One input block with hysteresis whose buffered output and complement
       drive every device that the pin controls; no keeper.
     - pin_pull, pin_hysteresis, pin_edge_idd over 100 us pin ramps
     - pin_pull (at most 1.43 uA) and pin_hysteresis (at least 0.36 V) met; pin_edge_idd
       open at 169 (fast_hot) and 128 (tt) uA, listed: the part's own current at 5.5 V and
       range 11 is over 120 uA, the whole-box work's idd_box
   * - U3
     - rng0 between its thresholds put the rail on itrim and every output at
       0.001 uA with bg high; a range change kicked itrim.
     - every output lost while bg says good
     - The input block on the range pins; each group switched between its
       main and its cascode, so no gate moves; bg low before the switches.
     - pin_edge_bg, pin_edge_bg_range, range_settle, node_swing_range
     - met: bg is never high with an output out of its band through the
       pin ramps and every range change; the outputs settle within
       0.78 us
   * - U4
     - pd pulses of 8 to 16 ns collapsed the outputs while bg came back 0.3 us
       later, 1.1 us before them.
     - bg asserts on dead outputs
     - A presence that is reset when the sense current goes, pd or a range
       pin changes or pd is high; the planted fault presence_drop_removed
       removes the reset on the sense current.
     - pd_pulse_bg (5 to 200 ns at 2.7 and 5.5 V), the fault
     - met: least share while bg is high 0.954 or more; the fault is caught
   * - U5
     - A collapse of every leg read good for about 30 us; the 5.5 to 2.7 V
       step gave a least share of 0.106 with bg high.
     - bg blind to the legs
     - The same fast-dropping presence, and the step bench judged down and
       up and on its plateaus.
     - step_bg_level, step_bg_over
     - open, listed: the presence now falls within about 0.15 us of the
       legs, but the legs collapse within the 0.1 us edge (0.11 to 0.70 least,
       1.22 to 1.54 greatest share with bg high); the whole-box work decouples
       the gates
   * - U6
     - The detector's speed-up capacitor kicked its node 1.04 V above a
       5.5 V rail on every pd assertion.
     - gate oxide over its rating
     - The capacitor removed; every node of bias-good and the pin blocks
       held to 0.3 V beyond the rails.
     - node_swing over the power-down, dip, step, pin, range and pulse
       benches
     - every node of bias-good, the detector's among them, stays within
       0.3 V of the rails in every bench; node_swing_range and
       node_swing_pins met (0.27 V at most); node_swing_powerdown (0.33 V),
       node_swing_pulse (0.62 V), node_swing_dip (0.99 V) and
       node_swing_step (1.03 V) open on nodes of the pin inputs, listed with
       the attempts in the design notes
   * - U7
     - Pull stacks repeated at eight pins; up-steps not judged; no long
       power-down; headroom.sp copied bias-good; three comments overstated.
     - drawing eight copies; rows blind; comments not true
     - One input block and one pull cell a kind; up-steps and plateaus
       judged; wake_long; headroom.sp includes the netlists; the comments
       restated from runs.
     - wake_long, step_bg_over, the netlists
     - met: after 1 ms in power-down every output is at 90% within 4.95 us
       and bg within 6.17 us, least share 0.99999; the head switch's and
       the summing cascode's comments quote the figures that this review
       measured, and the branch cascode's its voltages from operating
       points of the whole circuit
   * - U8
     - The nagata row puts a B4 unit at the centre slot and B1 and B2 either
       side of M1's centroid.
     - minor: an offset over temperature gradients
     - B1 takes the centre slot when the core is redrawn for the refit.
     - the redraw's LVS and every extracted row
     - met: B1 sits in the centre slot of the redrawn core
   * - U9
     - A falling range pin held steady low half as long; bg rose again with
       outputs at 0.76.
     - bg asserts below 80%
     - Three L=20 NMOS limiters in series; a weaker change-line load.
     - range_bg's four rows
     - met at every corner, 2026-12-26
