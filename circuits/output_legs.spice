* Output legs
.subckt output_legs vdd vss pd pdb rng1 rng0 itrim out0 out1 out2 out3 sense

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

* Power-down clamp
* Holds the mirror gate at vdd so that nothing in the stage floats while the core is off
XKg gate pdb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

* Pin pulls to range 01
* The stacks of the trim pins' pulls; pd and pdb release them in power-down, where the pins are driven
XPa1 rng1 vdd rng1_d1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XPa2 rng1_d1 vdd rng1_d2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XPa3 rng1_d2 vdd rng1_d3 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XPa4 rng1_d3 vdd rng1_d4 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XPa5 rng1_d4 vdd rng1_d5 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XPa6 rng1_d5 vdd rng1_d6 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XPa7 rng1_d6 vdd rng1_d7 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XPa8 rng1_d7 vdd rng1_d8 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XPa9 rng1_d8 vdd rng1_d9 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XPa10 rng1_d9 vdd rng1_d10 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XPa11 rng1_d10 vdd rng1_d11 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XPa12 rng1_d11 pdb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84

XPb1 rng0_u1 pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XPb2 rng0_u2 vss rng0_u1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XPb3 rng0_u3 vss rng0_u2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XPb4 rng0 vss rng0_u3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
.ends output_legs
