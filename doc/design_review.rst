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
     - met: worst trimmed output 5.068 uA (fast_hot). Leg spread at most
       1.9% over 40 samples
   * - 4
     - Every corner, 10 us ramp. The knee comparison reads a starved summing
       stack as past the knee, so bg asserts at 20 to 50% of the output.
     - blocks biasgood_level
     - A headroom part holds bg low until a replica that needs more rail than
       the summing stack conducts.
     - startup at every corner, and ``make crossings`` (1 ms ramp, 0 to 2.7 V
       DC sweep at five process and sheet combinations, three temperatures)
     - met: least output while bg is high 0.88 (fast_hot), 0.864 at the
       crossings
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
