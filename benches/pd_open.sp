toprailbias start-up with pd left open, then pd driven high and released
.include circuits/toprailbias.spice
Vrail vin 0 PWL(0 0 10u {vdd})
.include benches/harness.inc
.include benches/range01.inc

* pd driver
* Open through the ramp, driving pd high from 40 to 50 us, then released to high impedance, as a
* controller that loses its supply leaves it
Vdrive drive 0 {vdd}
Vconnect connect 0 PWL(0 0 40u 0 40.01u 1 50u 1 50.01u 0)
Sdrive drive pd connect 0 driver
.model driver sw vt=0.5 vh=0.1 ron=1k roff=1e13

.control
save i(vmeas0) i(vmeas1) i(vmeas2) i(vmeas3) v(bg) v(vdd)
tran 10n 80u 0 50n
wrdata pd_open.txt i(vmeas0) i(vmeas1) i(vmeas2) i(vmeas3) v(bg) v(vdd)
.endc
.end
