* Pin input
.subckt pin_input vdd vss pin en enb out outb steady

* Schmitt trigger
* A long device in each input pair holds the crowbar current of a pin parked mid-rail to a few
* microamperes, and the short one sits at y, where its gate capacitance kicks y least. The
* feedback devices set thresholds of about 1.6 and 1.1 V at 2.7 V and 3.1 and 2.5 V at 5.5 V.
* en and enb cut it off with y parked high when the pin may float in power-down
XSp1 sp1 pin top vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=5 ad=0.21 as=0.21 pd=1.84 ps=1.84
XSp2 y pin sp1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
XSn2 y pin sn1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
XSn1 sn1 pin foot vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=15 ad=0.21 as=0.21 pd=1.84 ps=1.84
XSfp sp1 y vss vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XSfn sn1 y vdd vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XSh top enb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XSf foot en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* L=0.5 parks y with the least channel charge dumped into it when en rises
XSy y en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
* y rests high for a pin read low and low for a pin read high, so half of its capacitance goes to
* each rail: a rail step moves it by half as much either way, and its drive takes up the rest.
* 36 fF in all holds the kick of a 1 ns pin edge at 5.5 V through the input devices to about 0.5 V,
* and a larger one would leave y further behind a rail step
XSc y vdd sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XSd y vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* Pin level
* y moves slowly through its switching point, so the first inverter has L=4 to bound its crowbar
XAp fast y vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.21 as=0.21 pd=1.84 ps=1.84
XAn fast y vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.21 as=0.21 pd=1.84 ps=1.84
* y's fast edge when it is parked couples through the L=4 channels, and 32 fF takes the charge
XAc fast vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XFp fastb fast vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
XFn fastb fast vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84

* Delay
* Nine inverters of L=4, each node with 18 fF to vss, put late behind fastb (late takes the pin
* level): the outputs follow the pin 40 to 64 ns after it crosses half the rail at 5.5 V and 100 to
* 173 ns at 2.7 V, so steady is low for long enough to reset bias-good's presence delay before any
* switch moves. Each node has its own drive, so a rail step of 28 V/us leaves none of them more
* than about 0.15 V beyond its rail, where one slow node with a 0.1 pF capacitor sat 1 V above a
* falling rail. The pull-ups are twice as wide to match the pull-downs. d1 has 50 fF, as fastb's
* edge is sharp when y is parked and kicked it 0.32 V above the rail through the first channels
XL1p d1 fastb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=4 ad=0.42 as=0.42 pd=2.84 ps=2.84
XL1n d1 fastb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.21 as=0.21 pd=1.84 ps=1.84
XL1c d1 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XL2p d2 d1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=4 ad=0.42 as=0.42 pd=2.84 ps=2.84
XL2n d2 d1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.21 as=0.21 pd=1.84 ps=1.84
XL2c d2 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XL3p d3 d2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=4 ad=0.42 as=0.42 pd=2.84 ps=2.84
XL3n d3 d2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.21 as=0.21 pd=1.84 ps=1.84
XL3c d3 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XL4p d4 d3 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=4 ad=0.42 as=0.42 pd=2.84 ps=2.84
XL4n d4 d3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.21 as=0.21 pd=1.84 ps=1.84
XL4c d4 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XL5p d5 d4 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=4 ad=0.42 as=0.42 pd=2.84 ps=2.84
XL5n d5 d4 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.21 as=0.21 pd=1.84 ps=1.84
XL5c d5 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XL6p d6 d5 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=4 ad=0.42 as=0.42 pd=2.84 ps=2.84
XL6n d6 d5 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.21 as=0.21 pd=1.84 ps=1.84
XL6c d6 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XL7p d7 d6 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=4 ad=0.42 as=0.42 pd=2.84 ps=2.84
XL7n d7 d6 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.21 as=0.21 pd=1.84 ps=1.84
XL7c d7 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XL8p d8 d7 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=4 ad=0.42 as=0.42 pd=2.84 ps=2.84
XL8n d8 d7 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.21 as=0.21 pd=1.84 ps=1.84
XL8c d8 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XL9p late d8 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=4 ad=0.42 as=0.42 pd=2.84 ps=2.84
XL9n late d8 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.21 as=0.21 pd=1.84 ps=1.84
XL9c late vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* Outputs
* late's edges are short, so held is a plain inverter: a long one kicked held 1 V beyond the rails
* through its channel charge. Two more stages drive the switches
XHp held late vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
XHn held late vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
XGp heldb held vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
XGn heldb held vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
XRp outb heldb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=1 ad=0.42 as=0.42 pd=2.84 ps=2.84
XRn outb heldb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
XQp out outb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=1 ad=0.42 as=0.42 pd=2.84 ps=2.84
XQn out outb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84

* Change
* differ is the exclusive OR of the pin level and the outputs, from two transmission gates, so no
* node floats. It pulls the shared steady line low while the two differ
XXn1 differ fast outb vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
XXp1 differ fastb outb vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
XXn2 differ fastb out vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
XXp2 differ fast out vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
XCd steady differ vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
.ends pin_input
