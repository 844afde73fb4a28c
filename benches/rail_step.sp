toprailbias rail steps down to the least rail and back up with 1 us edges
.include circuits/toprailbias.spice

* Rail ramps to 5.5 V, steps to {vdd} at 40 us, up to 3.6 V at 70 us, down to {vdd} again at
* 100 us and up to 5.5 V at 130 us, every step with a 1 us edge
Vrail vin 0 PWL(0 0 10u 5.5 40u 5.5 41u {vdd} 70u {vdd} 71u 3.6 100u 3.6 101u {vdd} 130u {vdd}
+ 131u 5.5)
.include benches/harness.inc
.include benches/range01.inc
.include benches/pd_low.inc

.control
save i(vmeas0) i(vmeas1) i(vmeas2) i(vmeas3) v(bg) v(vdd)
tran 20n 160u 0 100n
wrdata rail_step.txt i(vmeas0) i(vmeas1) i(vmeas2) i(vmeas3) v(bg) v(vdd)
.endc
.end
