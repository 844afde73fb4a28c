* Trim mirror
.subckt trim_mirror vdd vss pd pdb is itrim trim4 trim3 trim2 trim1 trim0

* Cascode bias
* is*Rb of 0.3 V at 5 uA keeps the mains saturated from code 0 to code 31
XRb is gate vss sky130_fd_pr__res_high_po w=0.69 l=127

* Diode
* 43 units of W=2 L=4, so code c gives (28 + c)/43 of is
* The input switch matches the segment switches, and the W=10 L=1 cascode needs about 0.1 V
XCin gate is mid_in vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=5 as=5 pd=11 ps=11
XSin mid_in vdd low_in vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=4 ps=4
XMin low_in gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 m=43 mult=43 ad=1 as=1 pd=4 ps=4

* Fixed segment
* Its switch is always on to match the segments that the pins switch
XMfix low_fix gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 m=28 mult=28 ad=1 as=1 pd=4 ps=4
XSfix low_fix vdd joint vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=4 ps=4

* Binary segments
* Switches of W=2 L=0.5 drop millivolts at 0.1 uA a unit, far below the cascode's margin
XM0 low0 gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 m=1 mult=1 ad=1 as=1 pd=4 ps=4
XS0 low0 trim0 joint vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=4 ps=4
XM1 low1 gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 m=2 mult=2 ad=1 as=1 pd=4 ps=4
XS1 low1 trim1 joint vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=4 ps=4
XM2 low2 gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 m=4 mult=4 ad=1 as=1 pd=4 ps=4
XS2 low2 trim2 joint vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=4 ps=4
XM3 low3 gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 m=8 mult=8 ad=1 as=1 pd=4 ps=4
XS3 low3 trim3 joint vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=4 ps=4
XM4 low4 gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 m=16 mult=16 ad=1 as=1 pd=4 ps=4
XS4 low4 trim4 joint vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=4 ps=4

* Output cascode
* Holds the segment drains still while itrim follows the rail; twice the input cascode for code 31
XCout itrim is joint vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=10 as=10 pd=21 ps=21

* Power-down clamp
* Holds the mirror gate at vss so that nothing in the stage floats while the core is off
XKg gate pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

* Pin pulls to the untrimmed code 01110
* Twelve W=0.42 L=20 NMOS in series hold a pin driven high to about 1.6 uA at 5.5 V, and four
* W=0.42 L=20 PMOS a pin driven low; pd and pdb release them in power-down, where the pins are driven
XPa1 trim4 vdd trim4_d1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XPa2 trim4_d1 vdd trim4_d2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XPa3 trim4_d2 vdd trim4_d3 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XPa4 trim4_d3 vdd trim4_d4 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XPa5 trim4_d4 vdd trim4_d5 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XPa6 trim4_d5 vdd trim4_d6 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XPa7 trim4_d6 vdd trim4_d7 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XPa8 trim4_d7 vdd trim4_d8 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XPa9 trim4_d8 vdd trim4_d9 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XPa10 trim4_d9 vdd trim4_d10 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XPa11 trim4_d10 vdd trim4_d11 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XPa12 trim4_d11 pdb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84

XPb1 trim3_u1 pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XPb2 trim3_u2 vss trim3_u1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XPb3 trim3_u3 vss trim3_u2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XPb4 trim3 vss trim3_u3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84

XPc1 trim2_u1 pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XPc2 trim2_u2 vss trim2_u1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XPc3 trim2_u3 vss trim2_u2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XPc4 trim2 vss trim2_u3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84

XPd1 trim1_u1 pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XPd2 trim1_u2 vss trim1_u1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XPd3 trim1_u3 vss trim1_u2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XPd4 trim1 vss trim1_u3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84

XPe1 trim0 vdd trim0_d1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XPe2 trim0_d1 vdd trim0_d2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XPe3 trim0_d2 vdd trim0_d3 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XPe4 trim0_d3 vdd trim0_d4 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XPe5 trim0_d4 vdd trim0_d5 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XPe6 trim0_d5 vdd trim0_d6 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XPe7 trim0_d6 vdd trim0_d7 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XPe8 trim0_d7 vdd trim0_d8 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XPe9 trim0_d8 vdd trim0_d9 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XPe10 trim0_d9 vdd trim0_d10 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XPe11 trim0_d10 vdd trim0_d11 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XPe12 trim0_d11 pdb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
.ends trim_mirror
