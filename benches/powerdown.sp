toprailbias power-down, wake-up and shut-down with the rail held
.include circuits/toprailbias.spice

* Rail ramps up in power-down, then pd falls at 15 us, pulses high for 1 us at 50 us, and
* rises for good at 85 us; every pd edge takes 10 ns
Vrail vin 0 PWL(0 0 10u {vdd})
.include benches/harness.inc
.include benches/range01.inc
.include benches/swing.inc
Vpd ppd 0 PWL(0 0 10u {vdd} 15u {vdd} 15.01u 0 50u 0 50.01u {vdd} 51u {vdd} 51.01u 0 85u 0 85.01u {vdd})
Rpd ppd pd 1k

.control
save i(vmeas0) i(vmeas1) i(vmeas2) i(vmeas3) v(bg) i(vrail) v(vdd) v(ppd) i(vpd) i(vtrim4) i(etrim3) i(etrim2) i(etrim1) i(vtrim0) i(vrng1) i(erng0)
tran 10n 100u 0 50n
wrdata powerdown.txt i(vmeas0) i(vmeas1) i(vmeas2) i(vmeas3) v(bg) i(vrail) v(vdd) v(ppd) i(vpd) i(vtrim4) i(etrim3) i(etrim2) i(etrim1) i(vtrim0) i(vrng1) i(erng0)
set wr_singlescale
set wr_vecnames
wrdata powerdown_swing.txt all
.endc
.end
