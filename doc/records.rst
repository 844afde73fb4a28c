Long records
============

These records are of the present design, from ``make records``
(scripts/records.py) run on 2026-12-26 on the refitted core. They are too
long for CI, so they run from the model. The model is fitted to block runs
of the schematic's devices at every temperature that a record uses, on the
kit's combined continuous models, and each record is spot-checked at three
points against operating points of the whole circuit from the schematic
netlists (the core's schematic, not its extraction). A spot check is met
when the model lies within 2% of the output farthest from it, the limit
that model_agreement holds. That run met all 45 spot checks, and its worst
error was -0.13% (slow_cold process, 5.5 V, -40 C).

The tables below are copied from build/records/records.txt of that run. The
file also lists every spot check.

Every record runs at the process and sheet resistance of each sign-off
corner (tt, slow_cold and fast_hot) at the rail and temperature the record
names, not at the corner's own rail and temperature.

::

  Trim transfer at 3.6 V and 27 C, every code on its own trim mirror run (model)
  
    corner     code 0 (uA)  code 14 (uA)  code 31 (uA)   least step (nA)  greatest step (nA)  rises at every code  trim code (uA)  worst check (%)  misses
    tt              3.3226        4.9657        6.9487  116.3 (15 to 16)      117.7 (0 to 1)                  yes     14 (4.9657)            +0.01  0 of 3
    slow_cold       2.9647        4.4301        6.1981  103.7 (15 to 16)      105.0 (0 to 1)                  yes     19 (4.9509)            +0.01  0 of 3
    fast_hot        3.8678        5.7816        8.0918  135.5 (15 to 16)      137.0 (0 to 1)                  yes      8 (4.9625)            +0.01  0 of 3
  
  Box drift from -40 to 125 C, trimmed at 3.6 V and 27 C by the model, in 5 C steps (model)
  
    corner     code  rail (V)  least (uA)  greatest (uA)  box drift (ppm/C)  worst check (%)  misses
    tt           14       2.7      4.9574         5.0445              105.2            +0.02  0 of 3
    tt           14       5.5      4.9484         5.0374              107.8            -0.11  0 of 3
    slow_cold    19       2.7      4.9219         5.0398              142.8            +0.03  0 of 3
    slow_cold    19       5.5      4.8759         5.0071              160.5            -0.13  0 of 3
    fast_hot      8       2.7      4.9606         5.0325               86.9            +0.02  0 of 3
    fast_hot      8       5.5      5.0185         5.0447               31.6            -0.09  0 of 3
  
  Supply spread from 2.7 to 5.5 V, code 14, in 0.05 V steps (model)
  
    corner     temp (C)  at 2.7 V (uA)  at 5.5 V (uA)  spread (%)  worst check (%)  misses
    tt              -40         4.9878         4.9987        1.54            -0.11  0 of 3
    tt              125         4.9574         4.9484        1.44            -0.04  0 of 3
    slow_cold       -40         4.4554         4.4295        1.64            -0.13  0 of 3
    slow_cold       125         4.4069         4.3727        1.82            -0.05  0 of 3
    fast_hot        -40         5.7814         5.8389        2.08            -0.09  0 of 3
    fast_hot        125         5.7991         5.8399        1.08            -0.03  0 of 3
  
  Trim transfer at 3.6 V and 27 C, every code (model, uA)
  
    code      tt  slow_cold  fast_hot
    0     3.3226     2.9647    3.8678
    1     3.4403     3.0697    4.0049
    2     3.5579     3.1746    4.1419
    3     3.6755     3.2794    4.2788
    4     3.7930     3.3842    4.4157
    5     3.9105     3.4890    4.5525
    6     4.0279     3.5938    4.6893
    7     4.1453     3.6985    4.8260
    8     4.2625     3.8030    4.9625
    9     4.3798     3.9076    5.0992
    10    4.4971     4.0122    5.2358
    11    4.6143     4.1167    5.3723
    12    4.7315     4.2212    5.5088
    13    4.8486     4.3257    5.6452
    14    4.9657     4.4301    5.7816
    15    5.0827     4.5344    5.9179
    16    5.1991     4.6382    6.0534
    17    5.3160     4.7425    6.1897
    18    5.4329     4.8467    6.3259
    19    5.5498     4.9509    6.4620
    20    5.6666     5.0551    6.5981
    21    5.7834     5.1592    6.7341
    22    5.9001     5.2633    6.8701
    23    6.0168     5.3673    7.0061
    24    6.1333     5.4712    7.1418
    25    6.2499     5.5752    7.2777
    26    6.3665     5.6791    7.4135
    27    6.4830     5.7830    7.5493
    28    6.5995     5.8868    7.6849
    29    6.7159     5.9906    7.8206
    30    6.8323     6.0944    7.9562
    31    6.9487     6.1981    8.0918
  
  45 spot checks, 45 met, 0 MISSED, 719 s

The trim transfer rises at every code at every corner, and its steps stay
within 1.3% of each other. The model's trim codes (14, 19 and 8) are those
of the datasheet. Trimmed at 3.6 V and 27 C, the box drift stays under
143 ppm/C at 2.7 V and under 161 ppm/C at 5.5 V, and the supply spread at
code 14 stays under 2.1% at -40 and 125 C. The specification holds the
drift at 3.6 V and the spread at 27 C; the whole-box rows of the README's
Results (box_error to idd_box) hold the rest on transistors, and are met.
