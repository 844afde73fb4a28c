toprailbias start-up from a 10 us rail ramp with every digital pin open
.include circuits/toprailbias.spice

* Reference part with its pins driven to code 14, range 01 and pd low
Vrail vin 0 PWL(0 0 10u {vdd})
.include benches/harness.inc
.include benches/range01.inc
.include benches/pd_low.inc

* Second part with pd, the range and the trim pins open
Vrail_o vin_o 0 PWL(0 0 10u {vdd})
Rrail_o vin_o vdd_o 10
xopen vdd_o 0 pd_o rng1_o rng0_o trim4_o trim3_o trim2_o trim1_o trim0_o out0_o out1_o out2_o out3_o bg_o toprailbias
Vmeas0_o out0_o load0_o 0
Xload0_o load0_o load0_o 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vmeas1_o out1_o load1_o 0
Xload1_o load1_o load1_o 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vmeas2_o out2_o load2_o 0
Xload2_o load2_o load2_o 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vmeas3_o out3_o load3_o 0
Xload3_o load3_o load3_o 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbgp_o bgn_o bg_o vdd_o vdd_o sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbgn_o bgn_o bg_o 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
save i(vmeas0_o) i(vmeas1_o) i(vmeas2_o) i(vmeas3_o) v(bg_o) v(vdd_o) i(vmeas0) i(vmeas1) i(vmeas2) i(vmeas3)
tran 10n 40u 0 50n
wrdata pins_open.txt i(vmeas0_o) i(vmeas1_o) i(vmeas2_o) i(vmeas3_o) v(bg_o) v(vdd_o) i(vmeas0) i(vmeas1) i(vmeas2) i(vmeas3)
.endc
.end
