* Output legs
.subckt output_legs vdd vss pd pdb rng1 rng0 itrim out0 out1 out2 out3 sense

* Cascode bias
* itrim*Rb of 0.4 V at 5 uA sets the itrim node that far below the diode gate. The trim output
* cascode and the leg cascodes then see less drain voltage at the top of the rail, where their
* impact-ionization current grows steeply and adds to the output. Main and cascode still hold
* the output within 1% up to 0.3 V below a 2.7 V rail at range 11, slow and cold
XRb gate itrim vss sky130_fd_pr__res_high_po w=0.69 l=170

* Diode
* Ten units of W=4 L=8 at 0.5 uA, the current density of a W=8 L=8 unit at 1 uA. The 320 um2
* of a leg at range 01 holds leg-to-leg mismatch under 1%
* Cascodes W=2 L=1 a unit, at the same density. Keep the cascode length off 2 um, which is a seam
* of the kit's PMOS length bins. There the ss model gives the cascode a drain-to-body current of
* a quarter of the leg
XMd mid_d gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 m=10 mult=10 ad=2 as=2 pd=6 ps=6
XCd gate itrim mid_d vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=10 mult=10 ad=1 as=1 pd=4 ps=4

* Legs
* A leg is a base group of 5 units, a group of 5 switched by rng0 and one of 10 switched by rng1,
* so range r gives (r + 1) x 5 units against the diode's 10 and every unit keeps the diode's
* density. Each group is switched at its cascode gate, so every main stays on the one gate net
* at every range and an off group's main rests at zero drain voltage
XM0 mid0 gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 m=5 mult=5 ad=2 as=2 pd=6 ps=6
XC0 out0 itrim mid0 vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=5 mult=5 ad=1 as=1 pd=4 ps=4
XM0r0 mid0_r0 gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 m=5 mult=5 ad=2 as=2 pd=6 ps=6
XC0r0 out0 casc_r0 mid0_r0 vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=5 mult=5 ad=1 as=1 pd=4 ps=4
XM0r1 mid0_r1 gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 m=10 mult=10 ad=2 as=2 pd=6 ps=6
XC0r1 out0 casc_r1 mid0_r1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=10 mult=10 ad=1 as=1 pd=4 ps=4

XM1 mid1 gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 m=5 mult=5 ad=2 as=2 pd=6 ps=6
XC1 out1 itrim mid1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=5 mult=5 ad=1 as=1 pd=4 ps=4
XM1r0 mid1_r0 gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 m=5 mult=5 ad=2 as=2 pd=6 ps=6
XC1r0 out1 casc_r0 mid1_r0 vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=5 mult=5 ad=1 as=1 pd=4 ps=4
XM1r1 mid1_r1 gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 m=10 mult=10 ad=2 as=2 pd=6 ps=6
XC1r1 out1 casc_r1 mid1_r1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=10 mult=10 ad=1 as=1 pd=4 ps=4

XM2 mid2 gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 m=5 mult=5 ad=2 as=2 pd=6 ps=6
XC2 out2 itrim mid2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=5 mult=5 ad=1 as=1 pd=4 ps=4
XM2r0 mid2_r0 gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 m=5 mult=5 ad=2 as=2 pd=6 ps=6
XC2r0 out2 casc_r0 mid2_r0 vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=5 mult=5 ad=1 as=1 pd=4 ps=4
XM2r1 mid2_r1 gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 m=10 mult=10 ad=2 as=2 pd=6 ps=6
XC2r1 out2 casc_r1 mid2_r1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=10 mult=10 ad=1 as=1 pd=4 ps=4

XM3 mid3 gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 m=5 mult=5 ad=2 as=2 pd=6 ps=6
XC3 out3 itrim mid3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=5 mult=5 ad=1 as=1 pd=4 ps=4
XM3r0 mid3_r0 gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 m=5 mult=5 ad=2 as=2 pd=6 ps=6
XC3r0 out3 casc_r0 mid3_r0 vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=5 mult=5 ad=1 as=1 pd=4 ps=4
XM3r1 mid3_r1 gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 m=10 mult=10 ad=2 as=2 pd=6 ps=6
XC3r1 out3 casc_r1 mid3_r1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=10 mult=10 ad=1 as=1 pd=4 ps=4

* Sense leg
* One fifth of a leg at every range (1, 1 and 2 units), for the presence comparator
XMs mid_s gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=2 as=2 pd=6 ps=6
XCs sense itrim mid_s vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=4 ps=4
XMsr0 mid_s_r0 gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=2 as=2 pd=6 ps=6
XCsr0 sense casc_r0 mid_s_r0 vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=4 ps=4
XMsr1 mid_s_r1 gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 m=2 mult=2 ad=2 as=2 pd=6 ps=6
XCsr1 sense casc_r1 mid_s_r1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=2 mult=2 ad=1 as=1 pd=4 ps=4

* Range bit 0 cascode switch
* The transmission gate passes itrim from about 0.9 V at 2.7 V to about 4 V at 5.5 V, which
* takes both devices. Minimum sizes, because the cascode gates draw no current. The inverter
* has L=1 to limit its crowbar current while a pin moves, and its supply passes a PMOS that pd
* turns off, because the pulls are released in power-down and a pin may then float mid-rail
XI0q rng0_s pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
XI0p rng0_b rng0 rng0_s vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
XI0n rng0_b rng0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
XT0n casc_r0 rng0 itrim vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
XT0p casc_r0 rng0_b itrim vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
XU0 casc_r0 rng0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84

* Range bit 1 cascode switch
XI1q rng1_s pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
XI1p rng1_b rng1 rng1_s vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
XI1n rng1_b rng1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
XT1n casc_r1 rng1 itrim vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
XT1p casc_r1 rng1_b itrim vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
XU1 casc_r1 rng1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84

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
