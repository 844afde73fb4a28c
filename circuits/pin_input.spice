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
XSy y en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.21 as=0.21 pd=1.84 ps=1.84
* y rests at the rail in the running state of pd, so its capacitor goes there
XSc y vdd sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* Pin level
* y moves slowly through its switching point, so the first inverter has L=4 to bound its crowbar
XAp fast y vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.21 as=0.21 pd=1.84 ps=1.84
XAn fast y vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.21 as=0.21 pd=1.84 ps=1.84
XFp fastb fast vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
XFn fastb fast vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84

* Delay
* late follows the pin level through long limiters into 0.1 pF, tens of nanoseconds behind, so
* steady is low before any switch moves and a shorter pulse never reaches the outputs. late takes
* the level itself and its capacitor goes to vss, so the running state of pd (pin low) is the one
* that a rising rail and an operating point's gmin stepping both start from
XLpl late_u vss vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XLps late fastb late_u vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
XLns late fastb late_d vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
* Three L=20 devices in series make the NMOS limiter as weak as the one PMOS, so a falling pin holds
* steady low as long as a rising one (about 0.1 us at tt and 0.18 us at slow_cold), long enough for
* bias-good's presence to fall before steady returns
XLnl1 late_d vdd late_d1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XLnl2 late_d1 vdd late_d2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XLnl3 late_d2 vdd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XLc late vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* Outputs
* L=8 bounds the crowbar while late slews, then two stages square the edge
XHp held late vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.21 as=0.21 pd=1.84 ps=1.84
XHn held late vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.21 as=0.21 pd=1.84 ps=1.84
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
