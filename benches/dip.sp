toprailbias rail dips to 1.6 V and 1.2 V
.include circuits/toprailbias.spice

* Rail ramps to {vdd}, dips to 1.6 V at 40 us and to 1.2 V at 80 us, each held 10 us with
* 0.1 us edges
Vrail vin 0 PWL(0 0 10u {vdd} 40u {vdd} 40.1u 1.6 50.1u 1.6 50.2u {vdd} 80u {vdd} 80.1u 1.2 90.1u 1.2 90.2u {vdd})
.include benches/harness.inc
.include benches/range01.inc
.include benches/swing.inc
.include benches/pd_low.inc

.control
save i(vmeas0) i(vmeas1) i(vmeas2) i(vmeas3) v(bg) v(vdd)
tran 10n 120u 0 50n
wrdata dip.txt i(vmeas0) i(vmeas1) i(vmeas2) i(vmeas3) v(bg) v(vdd)
set wr_singlescale
set wr_vecnames
wrdata dip_swing.txt all
.endc
.end
