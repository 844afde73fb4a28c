toprailbias wake-up after a long power-down from running
.include circuits/toprailbias.spice

* Rail ramps up with pd low, pd rises at 30 us, stays high for 1 ms and falls at 1030 us, every pd
* edge 10 ns through 1 kohm
Vrail vin 0 PWL(0 0 10u {vdd})
.include benches/harness.inc
.include benches/range01.inc
Vpd ppd 0 PWL(0 0 30u 0 30.01u {vdd} 1030u {vdd} 1030.01u 0)
Rpd ppd pd 1k

.control
save i(vmeas0) i(vmeas1) i(vmeas2) i(vmeas3) v(bg) v(vdd)
tran 10n 1060u 0 500n
wrdata wake_long.txt i(vmeas0) i(vmeas1) i(vmeas2) i(vmeas3) v(bg) v(vdd)
.endc
.end
