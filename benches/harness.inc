* Harness at the untrimmed code
* Each deck adds its range and power-down drive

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
.include benches/loads.inc
