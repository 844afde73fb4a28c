* Trim mirror
.subckt trim_mirror vdd vss pd is itrim sink trim4 trim3 trim2 trim1 trim0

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

* Rail decoupling
* The PMOS copies that feed is lose current for a moment on a fast rail fall, and the gate, with
* little capacitance of its own, dropped 17 mV with them (0.1 us step, slow_cold, schematic).
* Capacitors to vss of 7 and 4 units of W=10 L=10 (about 2 and 1.1 pF) hold gate and is
XCgate vss gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 m=7 mult=7 ad=5 as=5 pd=11 ps=11
XCis vss is vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 m=4 mult=4 ad=5 as=5 pd=11 ps=11

* Power-down clamp
* Holds the mirror gate at vss so that nothing in the stage floats while the core is off
XKg gate pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

* Presence reference
* Two units sink is/21.5 from the sense node, a half of the sense leg at range 00 and code 14 and an
* eighth at range 11, so bias-good sees the legs carry current against the core's own current
XMp sink gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 m=2 mult=2 ad=1 as=1 pd=4 ps=4
.ends trim_mirror
