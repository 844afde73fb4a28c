* Harness at the untrimmed code and range 01

* Rail source resistance
Rrail vin vdd 10
xdut vdd 0 pd rng1 rng0 trim4 trim3 trim2 trim1 trim0 out0 out1 out2 out3 bg toprailbias

* Trim code 01110
* Each pin follows the rail through 1 kohm, as a pad strap would
Vtrim4 pin4 0 0
Rtrim4 pin4 trim4 1k
Etrim3 pin3 0 vin 0 1
Rtrim3 pin3 trim3 1k
Etrim2 pin2 0 vin 0 1
Rtrim2 pin2 trim2 1k
Etrim1 pin1 0 vin 0 1
Rtrim1 pin1 trim1 1k
Vtrim0 pin0 0 0
Rtrim0 pin0 trim0 1k

* Range code 01
Vrng1 prng1 0 0
Rrng1 prng1 rng1 1k
Erng0 prng0 0 vin 0 1
Rrng0 prng0 rng0 1k

* Power-down held low
Vpd ppd 0 0
Rpd ppd pd 1k
.include benches/loads.inc
