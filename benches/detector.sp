toprailbias rail detector against a slowly rising rail
.include circuits/toprailbias.spice
* Rail swept from 0 to {vdd} through a unit sweep
Vsweep sweep 0 0
Erail vin 0 sweep 0 {vdd}
.include benches/harness.inc
.include benches/range01.inc
.include benches/pd_low.inc

.control
save i(vmeas0) i(vmeas1) i(vmeas2) i(vmeas3) v(xdut.xbiasgood.rail_low) v(vdd)
dc vsweep 0 1 0.004
wrdata detector.txt i(vmeas0) i(vmeas1) i(vmeas2) i(vmeas3) v(xdut.xbiasgood.rail_low) v(vdd)
.endc
.end
