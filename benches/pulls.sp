toprailbias pin pull currents with every pin driven against its pull
.include circuits/toprailbias.spice
Vrail vin 0 PWL(0 0 10u {vdd})
Rrail vin vdd 10

* Part a: trim 10001 and range 10, the complements of the defaults, with pd low
xa vdd 0 0 rng1_a rng0_a trim4_a trim3_a trim2_a trim1_a trim0_a 0 0 0 0 bg_a toprailbias
Ea4 high4 0 vin 0 1
Va4 high4 trim4_a 0
Va3 trim3_a 0 0
Va2 trim2_a 0 0
Va1 trim1_a 0 0
Ea0 high0 0 vin 0 1
Va0 high0 trim0_a 0
Ear1 highr1 0 vin 0 1
Var1 highr1 rng1_a 0
Var0 rng0_a 0 0

* Part b: pd high against its pull-down, the other pins at their defaults
xb vdd 0 pd_b 0 vin 0 vin vin vin 0 0 0 0 0 bg_b toprailbias
Epd highpd 0 vin 0 1
Vbpd highpd pd_b 0

.control
save i(va4) i(va3) i(va2) i(va1) i(va0) i(var1) i(var0) i(vbpd)
tran 100n 20u
wrdata pulls.txt i(va4) i(va3) i(va2) i(va1) i(va0) i(var1) i(var0) i(vbpd)
.endc
.end
