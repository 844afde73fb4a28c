* Summing mirror
.subckt summing_mirror vdd vss pdb sum feed copy is knee

* Cascode bias
* S*Rb is the mains' margin over saturation: 0.21 V at the least sum (slow_cold, 5.5 V) and up to
* 0.55 V (fast_hot), from operating points of the whole circuit with the extracted core
* Twelve units of the R_V unit, drawn in the n-well beside the decoupling
XRb1 gate b_1 vdd sky130_fd_pr__res_high_po_0p69 l=43.41
XRb2 b_1 b_2 vdd sky130_fd_pr__res_high_po_0p69 l=43.41
XRb3 b_2 b_3 vdd sky130_fd_pr__res_high_po_0p69 l=43.41
XRb4 b_3 b_4 vdd sky130_fd_pr__res_high_po_0p69 l=43.41
XRb5 b_4 b_5 vdd sky130_fd_pr__res_high_po_0p69 l=43.41
XRb6 b_5 b_6 vdd sky130_fd_pr__res_high_po_0p69 l=43.41
XRb7 b_6 b_7 vdd sky130_fd_pr__res_high_po_0p69 l=43.41
XRb8 b_7 b_8 vdd sky130_fd_pr__res_high_po_0p69 l=43.41
XRb9 b_8 b_9 vdd sky130_fd_pr__res_high_po_0p69 l=43.41
XRb10 b_9 b_10 vdd sky130_fd_pr__res_high_po_0p69 l=43.41
XRb11 b_10 b_11 vdd sky130_fd_pr__res_high_po_0p69 l=43.41
XRb12 b_11 sum vdd sky130_fd_pr__res_high_po_0p69 l=43.41

* Diode
* Main unit W=1 L=8 keeps 0.26 uA a unit out of deep weak inversion for matching
* Cascode unit W=2 L=1 has 16 times the W/L, so 0.1 V across it is enough
XMd mid_d gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 m=5 mult=5 ad=0.5 as=0.5 pd=3 ps=3
XCd gate sum mid_d vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=5 mult=5 ad=1 as=1 pd=4 ps=4

* Nagata share to is
* Four units give 0.8 of the sum, the share that the mix fit chose
XMi mid_i gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 m=4 mult=4 ad=0.5 as=0.5 pd=3 ps=3
XCi is sum mid_i vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=4 mult=4 ad=1 as=1 pd=4 ps=4

* Ctat feed and copy
* 29 units each give 5.8 times the sum, so the ctat diode keeps current at -40 C
XMf mid_f gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 m=29 mult=29 ad=0.5 as=0.5 pd=3 ps=3
XCf feed sum mid_f vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=29 mult=29 ad=1 as=1 pd=4 ps=4
XMc mid_c gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 m=29 mult=29 ad=0.5 as=0.5 pd=3 ps=3
XCc copy sum mid_c vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=29 mult=29 ad=1 as=1 pd=4 ps=4

* Knee copy
* One unit, a fifth of the sum, to stay well below the I_IN/16 knee sink once past the knee
XMk mid_k gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 m=1 mult=1 ad=0.5 as=0.5 pd=3 ps=3
XCk knee sum mid_k vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=1 mult=1 ad=1 as=1 pd=4 ps=4

* Rail decoupling
* Rb is drawn in the n-well, so its body capacitance follows vdd with gate and sum. The drawn core
* still puts about 8 fF (gate) and 40 fF (sum) on the vss side, which two W=20 L=10 units each to
* vdd (about 0.9 pF, slow and cold) hold on the rail through a step
XCgate vdd gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=10 m=2 mult=2 ad=10 as=10 pd=21 ps=21
XCsum vdd sum vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=10 m=2 mult=2 ad=10 as=10 pd=21 ps=21

* Power-down clamp
* Holds the mirror gate, and through Rb the cascode gate, at vdd
* Minimum size, since only leakage pulls against it in power-down
XKg gate pdb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
.ends summing_mirror
