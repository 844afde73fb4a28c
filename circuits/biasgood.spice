* Bias-good comparator
.subckt biasgood vdd vss pd pdb refa knee hdrm sense bg

* Knee part
* The M1 unit sinks I_IN/16; the knee copy (a fifth of the sum) falls below it once the humps flatten the sum
XKs knee refa vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3

* Knee hysteresis
* While bg is high a further I_IN/64 holds the knee against rail ripple
XKh knee_h refa vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=16 ad=0.5 as=0.5 pd=3 ps=3
XKsw knee bg knee_h vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

* Headroom part
* A copy of the replica diode against four fifths of its I_IN/16 share. Hot and fast, the
* outputs at 5.5 V settle 8% above their 2.7 V value, so bg waits for 90% of the latter
XHp room hdrm vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 m=5 mult=5 ad=0.5 as=0.5 pd=3 ps=3
XHs room refa vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=5 ad=0.5 as=0.5 pd=3 ps=3

* Presence part
* A weak I_IN/160 pull-down, so the sense leg must carry current for bg
XPs sense refa vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.25 as=0.25 pd=2 ps=2

* Presence delay
* On a fast rail ramp the legs' gate slews last, so the sense leg must charge 1 pF to the NAND
* threshold first, which takes about 1 us at the full sense current
XCp sense vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* Knee inverter
* Minimum width with L=1 limits the crowbar current while the comparator nodes move slowly
XIkp past knee vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
XIkn past knee vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84

* Three-input NAND
XNp1 bgn room vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
XNp2 bgn sense vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
XNp3 bgn past vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
XNn1 bgn room stack1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3
XNn2 stack1 sense stack2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3
XNn3 stack2 past vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3

* Output inverter
* Sized to drive one g5v0d10v5 inverter and the bg route
* bg is the NOR of bgn and pd, so pd pulls it low at once and nothing fights in power-down
XOq bg_p pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=4 ps=4
XOp bg bgn bg_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=4 ps=4
XOn bg bgn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
XOd bg pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.25 as=0.25 pd=2 ps=2

* Power-down clamps
* Each decision node is held at "not good" (room and sense at vss, knee at vdd), so that every
* part must qualify again from its own current after pd falls
XCr room pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
XCs sense pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
XCk knee pdb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84

* pd inverter
* Makes pdb for the PMOS clamps and the pin pulls of every block
XIpp pdb pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=4 ps=4
XIpn pdb pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

* pd pull-down
* The stack of the trim pins' pulls with every gate on the rail, so an open pd leaves the
* reference on; a pull-down biased from the core would vanish in power-down and latch it off
XPa1 pd vdd pd_d1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XPa2 pd_d1 vdd pd_d2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XPa3 pd_d2 vdd pd_d3 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XPa4 pd_d3 vdd pd_d4 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XPa5 pd_d4 vdd pd_d5 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XPa6 pd_d5 vdd pd_d6 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XPa7 pd_d6 vdd pd_d7 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XPa8 pd_d7 vdd pd_d8 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XPa9 pd_d8 vdd pd_d9 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XPa10 pd_d9 vdd pd_d10 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XPa11 pd_d10 vdd pd_d11 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XPa12 pd_d11 vdd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
.ends biasgood
