toprailbias rail steps down to the least rail and back up
.include circuits/toprailbias.spice

* Rail ramps to 5.5 V, steps to {vdd} at 40 us, up to 3.6 V at 70 us, down to {vdd} again at
* 100 us and up to 5.5 V at 130 us, every step with a 0.1 us edge
Vrail vin 0 PWL(0 0 10u 5.5 40u 5.5 40.1u {vdd} 70u {vdd} 70.1u 3.6 100u 3.6 100.1u {vdd} 130u {vdd}
+ 130.1u 5.5)
.include benches/harness.inc
.include benches/range01.inc
.include benches/swing.inc
.include benches/pd_low.inc

.control
save i(vmeas0) i(vmeas1) i(vmeas2) i(vmeas3) v(bg) v(vdd)
tran 10n 160u 0 50n
wrdata step.txt i(vmeas0) i(vmeas1) i(vmeas2) i(vmeas3) v(bg) v(vdd)
set wr_singlescale
set wr_vecnames
wrdata step_swing.txt all
.endc
.end
