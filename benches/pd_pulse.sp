toprailbias short pd pulses with the rail held
.include circuits/toprailbias.spice

* Rail ramps up with pd low, then pd pulses high for 5, 10, 20, 50, 100 and 200 ns at 30, 50, 70,
* 90, 110 and 130 us, every edge 1 ns through 1 kohm
Vrail vin 0 PWL(0 0 10u {vdd})
.include benches/harness.inc
.include benches/range01.inc
.include benches/swing.inc
Vpd ppd 0 PWL(0 0 30u 0 30.001u {vdd} 30.006u {vdd} 30.007u 0 50u 0 50.001u {vdd} 50.011u {vdd}
+ 50.012u 0 70u 0 70.001u {vdd} 70.021u {vdd} 70.022u 0 90u 0 90.001u {vdd} 90.051u {vdd}
+ 90.052u 0 110u 0 110.001u {vdd} 110.101u {vdd} 110.102u 0 130u 0 130.001u {vdd} 130.201u {vdd}
+ 130.202u 0)
Rpd ppd pd 1k

.control
save i(vmeas0) i(vmeas1) i(vmeas2) i(vmeas3) v(bg) v(vdd)
tran 10n 150u 0 50n
wrdata pd_pulse.txt i(vmeas0) i(vmeas1) i(vmeas2) i(vmeas3) v(bg) v(vdd)
set wr_singlescale
set wr_vecnames
wrdata pd_pulse_swing.txt all
.endc
.end
