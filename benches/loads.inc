* Output loads and bias-good load

* Loads
* Each output feeds the 1.8 V NMOS diode of the stage it biases, through a 0 V ammeter
Vmeas0 out0 load0 0
Xload0 load0 load0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vmeas1 out1 load1 0
Xload1 load1 load1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vmeas2 out2 load2 0
Xload2 load2 load2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vmeas3 out3 load3 0
Xload3 load3 load3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Bias-good inverter
Xbgp bgn bg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbgn bgn bg 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
