toprailbias start-up at range 00 from a 10 us rail ramp
.include circuits/toprailbias.spice
Vrail vin 0 PWL(0 0 10u {vdd})
.include benches/harness.inc
.include benches/range00.inc
.include benches/pd_low.inc

.control
save i(vmeas0) i(vmeas1) i(vmeas2) i(vmeas3) v(bg) i(vrail) v(vdd)
tran 10n 40u 0 50n
wrdata startup.txt i(vmeas0) i(vmeas1) i(vmeas2) i(vmeas3) v(bg) i(vrail) v(vdd)
.endc
.end
