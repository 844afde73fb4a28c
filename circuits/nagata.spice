* Multi-peak Nagata mirror
.subckt nagata vdd vss pd sum refa

* Head switch
* pd cuts I_IN here. Three fingers of W=20 keep its on-resistance under 0.2% of R_IN (0.213% of
* the shorter R_IN of the first cut at ss with low R and 125 C), so the output moves by about
* 0.04%. One finger, with little overdrive on a rail ramp, delayed I_IN enough to raise the
* output share at bias-good's assertion by 0.007
XSin in_0 pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 m=3 mult=3 ad=10 as=10 pd=21 ps=21

* Input path
* R_IN sets I_IN to about 18 uA at 3.6 V; the casc segments above refa lift the cascode gate by R_c*I_IN
* R_IN is drawn as eight long units, so its seven added heads stay under 2% of its value
XRin1 in_0 in_1 vss sky130_fd_pr__res_high_po_1p41 l=67.945
XRin2 in_1 in_2 vss sky130_fd_pr__res_high_po_1p41 l=67.945
XRin3 in_2 in_3 vss sky130_fd_pr__res_high_po_1p41 l=67.945
XRin4 in_3 in_4 vss sky130_fd_pr__res_high_po_1p41 l=67.945
XRin5 in_4 in_5 vss sky130_fd_pr__res_high_po_1p41 l=67.945
XRin6 in_5 in_6 vss sky130_fd_pr__res_high_po_1p41 l=67.945
XRin7 in_6 in_7 vss sky130_fd_pr__res_high_po_1p41 l=67.945
XRin8 in_7 casc vss sky130_fd_pr__res_high_po_1p41 l=67.945
XRc1 casc c_1 vss sky130_fd_pr__res_high_po_1p41 l=1.715
XRc2 c_1 c_2 vss sky130_fd_pr__res_high_po_1p41 l=1.715
XRc3 c_2 c_3 vss sky130_fd_pr__res_high_po_1p41 l=1.715
XRc4 c_3 c_4 vss sky130_fd_pr__res_high_po_1p41 l=1.715
XRc5 c_4 c_5 vss sky130_fd_pr__res_high_po_1p41 l=1.715
XRc6 c_5 c_6 vss sky130_fd_pr__res_high_po_1p41 l=1.715
XRc7 c_6 c_7 vss sky130_fd_pr__res_high_po_1p41 l=1.715
XRc8 c_7 c_8 vss sky130_fd_pr__res_high_po_1p41 l=1.715
XRc9 c_8 c_9 vss sky130_fd_pr__res_high_po_1p41 l=1.715
XRc10 c_9 c_10 vss sky130_fd_pr__res_high_po_1p41 l=1.715
XRc11 c_10 c_11 vss sky130_fd_pr__res_high_po_1p41 l=1.715
XRc12 c_11 c_12 vss sky130_fd_pr__res_high_po_1p41 l=1.715
XRc13 c_12 c_13 vss sky130_fd_pr__res_high_po_1p41 l=1.715
XRc14 c_13 c_14 vss sky130_fd_pr__res_high_po_1p41 l=1.715
XRc15 c_14 refa vss sky130_fd_pr__res_high_po_1p41 l=1.715

* Tap chain
* Every segment is one 673 ohm unit (w=1.41, body l=1.715, heads included), so the taps sit at 8, 11, 24 and 31 units
XRa1 refa a_1 vss sky130_fd_pr__res_high_po_1p41 l=1.715
XRa2 a_1 a_2 vss sky130_fd_pr__res_high_po_1p41 l=1.715
XRa3 a_2 a_3 vss sky130_fd_pr__res_high_po_1p41 l=1.715
XRa4 a_3 a_4 vss sky130_fd_pr__res_high_po_1p41 l=1.715
XRa5 a_4 a_5 vss sky130_fd_pr__res_high_po_1p41 l=1.715
XRa6 a_5 a_6 vss sky130_fd_pr__res_high_po_1p41 l=1.715
XRa7 a_6 a_7 vss sky130_fd_pr__res_high_po_1p41 l=1.715
XRa8 a_7 tap1 vss sky130_fd_pr__res_high_po_1p41 l=1.715
XRb1 tap1 b_1 vss sky130_fd_pr__res_high_po_1p41 l=1.715
XRb2 b_1 b_2 vss sky130_fd_pr__res_high_po_1p41 l=1.715
XRb3 b_2 tap2 vss sky130_fd_pr__res_high_po_1p41 l=1.715
XRd1 tap2 d_1 vss sky130_fd_pr__res_high_po_1p41 l=1.715
XRd2 d_1 d_2 vss sky130_fd_pr__res_high_po_1p41 l=1.715
XRd3 d_2 d_3 vss sky130_fd_pr__res_high_po_1p41 l=1.715
XRd4 d_3 d_4 vss sky130_fd_pr__res_high_po_1p41 l=1.715
XRd5 d_4 d_5 vss sky130_fd_pr__res_high_po_1p41 l=1.715
XRd6 d_5 d_6 vss sky130_fd_pr__res_high_po_1p41 l=1.715
XRd7 d_6 d_7 vss sky130_fd_pr__res_high_po_1p41 l=1.715
XRd8 d_7 d_8 vss sky130_fd_pr__res_high_po_1p41 l=1.715
XRd9 d_8 d_9 vss sky130_fd_pr__res_high_po_1p41 l=1.715
XRd10 d_9 d_10 vss sky130_fd_pr__res_high_po_1p41 l=1.715
XRd11 d_10 d_11 vss sky130_fd_pr__res_high_po_1p41 l=1.715
XRd12 d_11 d_12 vss sky130_fd_pr__res_high_po_1p41 l=1.715
XRd13 d_12 tap3 vss sky130_fd_pr__res_high_po_1p41 l=1.715
XRe1 tap3 e_1 vss sky130_fd_pr__res_high_po_1p41 l=1.715
XRe2 e_1 e_2 vss sky130_fd_pr__res_high_po_1p41 l=1.715
XRe3 e_2 e_3 vss sky130_fd_pr__res_high_po_1p41 l=1.715
XRe4 e_3 e_4 vss sky130_fd_pr__res_high_po_1p41 l=1.715
XRe5 e_4 e_5 vss sky130_fd_pr__res_high_po_1p41 l=1.715
XRe6 e_5 e_6 vss sky130_fd_pr__res_high_po_1p41 l=1.715
XRe7 e_6 bottom vss sky130_fd_pr__res_high_po_1p41 l=1.715

* Input device
* 16 fingers of the W=1 L=4 unit that every branch uses, so corner shifts track
XM1 bottom refa vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 m=16 mult=16 ad=0.5 as=0.5 pd=3 ps=3

* Branches
* Counts 1, 1, 4 and 5 and the taps above stagger the four humps over the rail, temperature and sheet
* range; make fit chose them, with R_IN, R_c, R_V and the feed and copy counts, on the model over the
* whole box at tt, ss and ff with both sheet extremes
XB1 drain tap1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 m=1 mult=1 ad=0.5 as=0.5 pd=3 ps=3
XB2 drain tap2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 m=1 mult=1 ad=0.5 as=0.5 pd=3 ps=3
XB3 drain tap3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 m=4 mult=4 ad=0.5 as=0.5 pd=3 ps=3
XB4 drain bottom vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 m=5 mult=5 ad=0.5 as=0.5 pd=3 ps=3

* Branch cascode
* Wide and short, so its gate-source voltage (0.78 to 1.06 V) stays well below its gate, refa lifted
* by R_c*I_IN (1.10 to 1.57 V): the branches' shared drain sits at 0.25 V or more, above their
* weak-inversion saturation voltage of about 0.1 V. The lift itself is 0.12 to 0.31 V (operating
* points of the whole circuit with the extracted core, 2.7 and 5.5 V, tt, slow_cold and fast_hot)
XMcas sum casc drain vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=5 as=5 pd=11 ps=11

* Power-down clamp
* Holds refa, and through the chain every branch gate, at vss while I_IN is cut
* Minimum size, since it holds the node against the off switch's leakage only
XKa refa pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
.ends nagata
