* Output legs
.subckt output_legs vdd vss pdb rng1b rng0b itrim out0 out1 out2 out3 sense

* Cascode bias
* itrim*Rb of 0.4 V at 5 uA sets the itrim node that far below the diode gate. The trim output
* cascode and the leg cascodes then see less drain voltage at the top of the rail, where their
* impact-ionization current grows steeply and adds to the output. Main and cascode still hold
* the output within 1% up to 0.3 V below a 2.7 V rail at range 11, slow and cold
* Rb lies in the legs' n-well, so its body capacitance follows the rail with the gate
XRb gate itrim vdd sky130_fd_pr__res_high_po w=0.69 l=170

* Diode
* Ten units of W=4 L=8 at 0.5 uA, the current density of a W=8 L=8 unit at 1 uA. The 320 um2
* of a leg at range 01 holds leg-to-leg mismatch under 1%
* Cascodes W=2 L=1 a unit, at the same density. Keep the cascode length off 2 um, which is a seam
* of the kit's PMOS length bins. There the ss model gives the cascode a drain-to-body current of
* a quarter of the leg
XMd mid_d gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 m=10 mult=10 ad=2 as=2 pd=6 ps=6
XSd join_d vss mid_d vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=4 as=4 pd=10 ps=10
XCd gate itrim join_d vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=10 mult=10 ad=1 as=1 pd=4 ps=4

* Legs
* A leg is a base group of 5 units, a group of 5 switched by rng0 and one of 10 switched by rng1,
* so range r gives (r + 1) x 5 units against the diode's 10 and every unit keeps the diode's
* density. Each group is switched between its main and its cascode, so every gate stays where it
* is at every range and a change of range moves no charge on gate or itrim. Every group and the
* diode have a switch of W=0.8 um a unit, always on where no range bit drives it, so every main
* sees the same drain voltage
XM0 mid0 gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 m=5 mult=5 ad=2 as=2 pd=6 ps=6
XS0 join0 vss mid0 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=6 ps=6
XC0 out0 itrim join0 vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=5 mult=5 ad=1 as=1 pd=4 ps=4
XM0r0 mid0_r0 gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 m=5 mult=5 ad=2 as=2 pd=6 ps=6
XS0r0 join0_r0 rng0b mid0_r0 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=6 ps=6
XC0r0 out0 itrim join0_r0 vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=5 mult=5 ad=1 as=1 pd=4 ps=4
XM0r1 mid0_r1 gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 m=10 mult=10 ad=2 as=2 pd=6 ps=6
XS0r1 join0_r1 rng1b mid0_r1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=4 as=4 pd=10 ps=10
XC0r1 out0 itrim join0_r1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=10 mult=10 ad=1 as=1 pd=4 ps=4

XM1 mid1 gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 m=5 mult=5 ad=2 as=2 pd=6 ps=6
XS1 join1 vss mid1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=6 ps=6
XC1 out1 itrim join1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=5 mult=5 ad=1 as=1 pd=4 ps=4
XM1r0 mid1_r0 gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 m=5 mult=5 ad=2 as=2 pd=6 ps=6
XS1r0 join1_r0 rng0b mid1_r0 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=6 ps=6
XC1r0 out1 itrim join1_r0 vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=5 mult=5 ad=1 as=1 pd=4 ps=4
XM1r1 mid1_r1 gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 m=10 mult=10 ad=2 as=2 pd=6 ps=6
XS1r1 join1_r1 rng1b mid1_r1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=4 as=4 pd=10 ps=10
XC1r1 out1 itrim join1_r1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=10 mult=10 ad=1 as=1 pd=4 ps=4

XM2 mid2 gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 m=5 mult=5 ad=2 as=2 pd=6 ps=6
XS2 join2 vss mid2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=6 ps=6
XC2 out2 itrim join2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=5 mult=5 ad=1 as=1 pd=4 ps=4
XM2r0 mid2_r0 gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 m=5 mult=5 ad=2 as=2 pd=6 ps=6
XS2r0 join2_r0 rng0b mid2_r0 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=6 ps=6
XC2r0 out2 itrim join2_r0 vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=5 mult=5 ad=1 as=1 pd=4 ps=4
XM2r1 mid2_r1 gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 m=10 mult=10 ad=2 as=2 pd=6 ps=6
XS2r1 join2_r1 rng1b mid2_r1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=4 as=4 pd=10 ps=10
XC2r1 out2 itrim join2_r1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=10 mult=10 ad=1 as=1 pd=4 ps=4

XM3 mid3 gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 m=5 mult=5 ad=2 as=2 pd=6 ps=6
XS3 join3 vss mid3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=6 ps=6
XC3 out3 itrim join3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=5 mult=5 ad=1 as=1 pd=4 ps=4
XM3r0 mid3_r0 gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 m=5 mult=5 ad=2 as=2 pd=6 ps=6
XS3r0 join3_r0 rng0b mid3_r0 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=6 ps=6
XC3r0 out3 itrim join3_r0 vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=5 mult=5 ad=1 as=1 pd=4 ps=4
XM3r1 mid3_r1 gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 m=10 mult=10 ad=2 as=2 pd=6 ps=6
XS3r1 join3_r1 rng1b mid3_r1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=4 as=4 pd=10 ps=10
XC3r1 out3 itrim join3_r1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=10 mult=10 ad=1 as=1 pd=4 ps=4

* Sense leg
* One fifth of a leg at every range (1, 1 and 2 units), for the presence comparator
XMs mid_s gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=2 as=2 pd=6 ps=6
XSs join_s vss mid_s vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.8 l=0.5 ad=0.4 as=0.4 pd=2.8 ps=2.8
XCs sense itrim join_s vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=4 ps=4
XMsr0 mid_s_r0 gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=2 as=2 pd=6 ps=6
XSsr0 join_s_r0 rng0b mid_s_r0 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.8 l=0.5 ad=0.4 as=0.4 pd=2.8 ps=2.8
XCsr0 sense itrim join_s_r0 vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=4 ps=4
XMsr1 mid_s_r1 gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 m=2 mult=2 ad=2 as=2 pd=6 ps=6
XSsr1 join_s_r1 rng1b mid_s_r1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=0.5 ad=0.8 as=0.8 pd=3.6 ps=3.6
XCsr1 sense itrim join_s_r1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=2 mult=2 ad=1 as=1 pd=4 ps=4

* Rail decoupling
* The leg cascodes' gate-drain overlap ties itrim to the outputs, tens of femtofarads on the vss
* side, which a falling rail would discharge through the diode. Capacitors to vdd of 15 and 8 units
* of W=10 L=10 (about 3.3 and 1.8 pF, slow and cold) make itrim and the gate follow the rail. Larger
* ones hold a 0.1 us step closer but recharge slower after a dip, which bias-good must wait out
XCitrim vdd itrim vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=10 m=15 mult=15 ad=5 as=5 pd=11 ps=11
XCgate vdd gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=10 m=8 mult=8 ad=5 as=5 pd=11 ps=11

* Power-down clamp
* Holds the mirror gate at vdd so that nothing in the stage floats while the core is off
XKg gate pdb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
.ends output_legs
