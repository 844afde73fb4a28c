toprailbias outputs against the rail
.include circuits/toprailbias.spice
Vrail vin 0 {vdd}
.include benches/harness.inc
.include benches/range01.inc
.include benches/pd_low.inc

.control
save i(vmeas0) i(vmeas1) i(vmeas2) i(vmeas3)
dc vrail 2.7 5.5 0.05
wrdata supply.txt i(vmeas0) i(vmeas1) i(vmeas2) i(vmeas3)
.endc
.end
