toprailbias outputs at the untrimmed code and range 00
.include circuits/toprailbias.spice
Vrail vin 0 {vdd}
.include benches/harness.inc
.include benches/range00.inc
.include benches/pd_low.inc

.control
save i(vmeas0) i(vmeas1) i(vmeas2) i(vmeas3)
op
wrdata untrimmed.txt i(vmeas0) i(vmeas1) i(vmeas2) i(vmeas3)
.endc
.end
