Long records
============

These records are too long for CI, so ``make records`` (scripts/records.py)
runs them from the model. The model is fitted to block runs of the
schematic's devices at every temperature that a record uses, on the kit's
combined continuous models, and each record is spot-checked at three points
against operating points of the whole circuit from the schematic netlists.
A spot check is met when the model lies within 2% of the output farthest
from it, the limit that model_agreement holds. The last run met all 45 spot
checks, and its worst error was -0.13% (slow_cold process, 5.5 V, -40 C).

The tables below are copied from build/records/records.txt of that run. The
file also lists every spot check and the 32-code transfer at each corner.

Every record runs at the process and sheet resistance of each sign-off
corner (tt, slow_cold and fast_hot) at the rail and temperature the record
names, not at the corner's own rail and temperature.

::

  Trim transfer at 3.6 V and 27 C, every code on its own trim mirror run (model)
  
    corner     code 0 (uA)  code 14 (uA)  code 31 (uA)   least step (nA)  greatest step (nA)  rises at every code  trim code (uA)  worst check (%)  misses
    tt              3.2916        4.9188        6.8825  115.2 (15 to 16)      116.5 (0 to 1)                  yes     15 (5.0348)            +0.01  0 of 3
    slow_cold       2.9313        4.3796        6.1268  102.5 (30 to 31)      103.7 (0 to 1)                  yes     20 (4.9973)            +0.01  0 of 3
    fast_hot        3.8429        5.7439        8.0386  134.6 (15 to 16)      136.1 (0 to 1)                  yes      9 (5.0661)            +0.01  0 of 3
  
  Box drift from -40 to 125 C, trimmed at 3.6 V and 27 C by the model, in 5 C steps (model)
  
    corner     code  rail (V)  least (uA)  greatest (uA)  box drift (ppm/C)  worst check (%)  misses
    tt           15       2.7      5.0174         5.0886               85.2            +0.02  0 of 3
    tt           15       5.5      4.9732         5.3211              407.8            -0.10  0 of 3
    slow_cold    20       2.7      4.9589         5.0656              128.6            +0.03  0 of 3
    slow_cold    20       5.5      4.8662         5.1587              350.2            -0.13  0 of 3
    fast_hot      9       2.7      5.0430         5.1090               78.5            +0.01  0 of 3
    fast_hot      9       5.5      5.0614         5.5105              515.1            -0.08  0 of 3
  
  Supply spread from 2.7 to 5.5 V, code 14, in 0.05 V steps (model)
  
    corner     temp (C)  at 2.7 V (uA)  at 5.5 V (uA)  spread (%)  worst check (%)  misses
    tt              -40         4.9306         4.8597        2.08            -0.10  0 of 3
    tt              125         4.9024         5.2007        6.01            -0.02  0 of 3
    slow_cold       -40         4.4048         4.2694        3.37            -0.13  0 of 3
    slow_cold       125         4.3494         4.5316        4.28            -0.03  0 of 3
    fast_hot        -40         5.7195         5.7324        1.32            -0.08  0 of 3
    fast_hot        125         5.7519         6.2356        8.22            +0.02  0 of 3
  
  Trim transfer at 3.6 V and 27 C, every code (model, uA)
  
    code      tt  slow_cold  fast_hot
    0     3.2916     2.9313    3.8429
    1     3.4081     3.0350    3.9791
    2     3.5246     3.1387    4.1151
    3     3.6411     3.2424    4.2512
    4     3.7575     3.3460    4.3871
    5     3.8738     3.4496    4.5230
    6     3.9901     3.5531    4.6589
    7     4.1064     3.6566    4.7947
    8     4.2225     3.7599    4.9303
    9     4.3387     3.8633    5.0661
    10    4.4548     3.9666    5.2017
    11    4.5709     4.0700    5.3373
    12    4.6869     4.1732    5.4729
    13    4.8029     4.2764    5.6084
    14    4.9188     4.3796    5.7439
    15    5.0348     4.4828    5.8793
    16    5.1500     4.5853    6.0139
    17    5.2658     4.6884    6.1492
    18    5.3815     4.7914    6.2845
    19    5.4973     4.8944    6.4198
    20    5.6129     4.9973    6.5549
    21    5.7286     5.1002    6.6900
    22    5.8442     5.2030    6.8251
    23    5.9597     5.3059    6.9602
    24    6.0751     5.4085    7.0950
    25    6.1905     5.5112    7.2299
    26    6.3060     5.6139    7.3648
    27    6.4214     5.7166    7.4997
    28    6.5367     5.8192    7.6344
    29    6.6520     5.9218    7.7692
    30    6.7672     6.0243    7.9039
    31    6.8825     6.1268    8.0386
  
  45 spot checks, 45 met, 0 MISSED, 221 s

The trim transfer rises at every code at every corner, and its steps stay
within 1.3% of each other. The box drift at 2.7 V stays under 130 ppm/C. At
5.5 V it reaches 408 ppm/C at tt and 515 ppm/C at fast_hot, and the supply
spread at 125 C reaches 6.01% at tt and 8.22% at fast_hot. Both come from
the climb of the output at the top of the rail when hot, which the design
notes trace to the first nagata branch. The specification holds the drift at
3.6 V and the spread at 27 C, where both are met, and the case is listed in
signoff/pending (supply_spread_hot).
