toprailbias outputs at the untrimmed code
.include circuits/toprailbias.spice
Vrail vin 0 {vdd}
.include benches/harness.inc
.include benches/range01.inc
.include benches/pd_low.inc

.control
save i(vmeas0) i(vmeas1) i(vmeas2) i(vmeas3)
op
wrdata untrimmed.txt i(vmeas0) i(vmeas1) i(vmeas2) i(vmeas3)
.endc
.end
