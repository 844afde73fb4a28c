toprailbias outputs against a slow rail ramp
.include circuits/toprailbias.spice
* Rail held at 2.7 V, ramped to 5.5 V at 0.05 V/ms and held
Vrail vin 0 PWL(0 2.7 20u 2.7 56020u 5.5)
.include benches/harness.inc
.include benches/range01.inc
.include benches/pd_low.inc

* Gear, because trapezoidal steps far longer than the circuit's time constants can ring
.option method=gear

.control
save v(vin) i(vmeas0) i(vmeas1) i(vmeas2) i(vmeas3)
tran 200u 56040u 0 200u
wrdata supply.txt v(vin) i(vmeas0) i(vmeas1) i(vmeas2) i(vmeas3)
.endc
.end
