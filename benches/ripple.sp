toprailbias ripple on the rail
.include circuits/toprailbias.spice

* Rail ramps to {vdd} over 10 us, and from 50 us 100 mV peak to peak at {freq} rides on it
Vrail ramp 0 PWL(0 0 10u {vdd})
Vripple vin ramp SIN(0 50m {freq} 50u)
.include benches/harness.inc
.include benches/range01.inc
.include benches/pd_low.inc

.control
save i(vmeas0) i(vmeas1) i(vmeas2) i(vmeas3) v(bg) v(vdd)
tran 10n 110u 0 20n
wrdata ripple.txt i(vmeas0) i(vmeas1) i(vmeas2) i(vmeas3) v(bg) v(vdd)
.endc
.end
