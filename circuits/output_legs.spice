* Output legs
.subckt output_legs vdd vss itrim out0 out1 out2 out3 sense

* Cascode bias
* itrim*Rb of 0.4 V at 5 uA sets the itrim node that far below the diode gate. The trim output
* cascode and the leg cascodes then see less drain voltage at the top of the rail, where their
* impact-ionization current grows steeply and adds to the output
XRb gate itrim vss sky130_fd_pr__res_high_po w=0.69 l=170

* Diode
* Unit W=8 L=8 at 1 uA; 320 um2 a leg holds leg-to-leg mismatch under 1%
* Cascodes W=4 L=1 a unit. Keep the cascode length off 2 um, which is a seam of the kit's PMOS
* length bins: there the ss model gives the cascode a drain-to-body current of a quarter of the leg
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
