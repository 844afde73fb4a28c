toprailbias output compliance at range 11 with every output held at 2.2 V
.include circuits/toprailbias.spice

* Reference part into the diode loads
Vrail vin 0 PWL(0 0 10u {vdd})
.include benches/harness.inc
.include benches/range11.inc
.include benches/pd_low.inc

* Second part with its outputs held at 2.2 V
Vrail_h vin_h 0 PWL(0 0 10u {vdd})
Rrail_h vin_h vdd_h 10
xheld vdd_h 0 0 vdd_h vdd_h 0 vdd_h vdd_h vdd_h 0 out0_h out1_h out2_h out3_h bg_h toprailbias
Vhold0 out0_h 0 2.2
Vhold1 out1_h 0 2.2
Vhold2 out2_h 0 2.2
Vhold3 out3_h 0 2.2

.control
save i(vmeas0) i(vmeas1) i(vmeas2) i(vmeas3) i(vhold0) i(vhold1) i(vhold2) i(vhold3)
tran 10n 40u 0 50n
wrdata compliance.txt i(vmeas0) i(vmeas1) i(vmeas2) i(vmeas3) i(vhold0) i(vhold1) i(vhold2) i(vhold3)
.endc
.end
