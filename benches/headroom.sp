toprailbias core at low rail against bias-good's headroom copy
.include circuits/core.spice
Vrail vin 0 {vdd}
Rrail vin vdd 10

* Core, power-down released
xcore vdd 0 0 vdd is knee refa hdrm core

* Trim mirror input path
* Rb, cascode, always-on switch and the 43-unit diode, as in the trim mirror
Vmeas is is_load 0
XRb is_load gate 0 sky130_fd_pr__res_high_po w=0.69 l=127
XCin gate is_load mid_in 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=5 as=5 pd=11 ps=11
XSin mid_in vdd low_in 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=4 ps=4
XMin low_in gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 m=43 mult=43 ad=1 as=1 pd=4 ps=4

* Bias-good inputs
* The knee sink and the headroom copy, sized as in bias-good
XKs knee refa 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3
XHp room hdrm vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 m=5 mult=5 ad=0.5 as=0.5 pd=3 ps=3
XHs room refa 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=5 ad=0.5 as=0.5 pd=3 ps=3

.control
save i(vmeas) v(room) v(vdd)
dc vrail 0.5 2.7 0.01
wrdata headroom.txt i(vmeas) v(room) v(vdd)
.endc
.end
