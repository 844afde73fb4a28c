* Output legs
.subckt output_legs vdd vss itrim out0 out1 out2 out3 sense

* Cascode bias
* itrim*Rb of 0.3 V at 5 uA, as in the trim mirror
XRb gate itrim vss sky130_fd_pr__res_high_po w=0.69 l=127

* Diode
* Unit W=8 L=8 at 1 uA; 320 um2 a leg holds leg-to-leg mismatch under 1%
* Cascodes W=4 L=1 a unit; an L=2 cascode lost the rail rejection at slow_cold
XMd mid_d gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 m=5 mult=5 ad=4 as=4 pd=10 ps=10
XCd gate itrim mid_d vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 m=5 mult=5 ad=2 as=2 pd=6 ps=6

* Legs
XM0 mid0 gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 m=5 mult=5 ad=4 as=4 pd=10 ps=10
XC0 out0 itrim mid0 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 m=5 mult=5 ad=2 as=2 pd=6 ps=6
XM1 mid1 gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 m=5 mult=5 ad=4 as=4 pd=10 ps=10
XC1 out1 itrim mid1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 m=5 mult=5 ad=2 as=2 pd=6 ps=6
XM2 mid2 gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 m=5 mult=5 ad=4 as=4 pd=10 ps=10
XC2 out2 itrim mid2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 m=5 mult=5 ad=2 as=2 pd=6 ps=6
XM3 mid3 gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 m=5 mult=5 ad=4 as=4 pd=10 ps=10
XC3 out3 itrim mid3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 m=5 mult=5 ad=2 as=2 pd=6 ps=6

* Sense leg
* One fifth of a leg, for the presence comparator
XMs mid_s gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 m=1 mult=1 ad=4 as=4 pd=10 ps=10
XCs sense itrim mid_s vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 m=1 mult=1 ad=2 as=2 pd=6 ps=6
.ends output_legs
