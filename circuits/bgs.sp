* hdr
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice
.option seed=1
.temp 27
* Multi-peak Nagata mirror
.subckt nagata vdd vss sum refa

* Input path
* R_IN sets I_IN to about 25 uA at 3.6 V; the casc segments above refa lift the cascode gate by R_c*I_IN
XRin vdd casc vss sky130_fd_pr__res_high_po w=1.41 l=400
XRc1 casc c_1 vss sky130_fd_pr__res_high_po w=1.41 l=1.717
XRc2 c_1 c_2 vss sky130_fd_pr__res_high_po w=1.41 l=1.717
XRc3 c_2 c_3 vss sky130_fd_pr__res_high_po w=1.41 l=1.717
XRc4 c_3 c_4 vss sky130_fd_pr__res_high_po w=1.41 l=1.717
XRc5 c_4 c_5 vss sky130_fd_pr__res_high_po w=1.41 l=1.717
XRc6 c_5 c_6 vss sky130_fd_pr__res_high_po w=1.41 l=1.717
XRc7 c_6 c_7 vss sky130_fd_pr__res_high_po w=1.41 l=1.717
XRc8 c_7 c_8 vss sky130_fd_pr__res_high_po w=1.41 l=1.717
XRc9 c_8 c_9 vss sky130_fd_pr__res_high_po w=1.41 l=1.717
XRc10 c_9 refa vss sky130_fd_pr__res_high_po w=1.41 l=1.717

* Tap chain
* Every segment is one 674 ohm unit (w=1.41 l=1.717, heads included), so the taps sit at 8, 12, 22 and 32 units
XRa1 refa a_1 vss sky130_fd_pr__res_high_po w=1.41 l=1.717
XRa2 a_1 a_2 vss sky130_fd_pr__res_high_po w=1.41 l=1.717
XRa3 a_2 a_3 vss sky130_fd_pr__res_high_po w=1.41 l=1.717
XRa4 a_3 a_4 vss sky130_fd_pr__res_high_po w=1.41 l=1.717
XRa5 a_4 a_5 vss sky130_fd_pr__res_high_po w=1.41 l=1.717
XRa6 a_5 a_6 vss sky130_fd_pr__res_high_po w=1.41 l=1.717
XRa7 a_6 a_7 vss sky130_fd_pr__res_high_po w=1.41 l=1.717
XRa8 a_7 tap1 vss sky130_fd_pr__res_high_po w=1.41 l=1.717
XRb1 tap1 b_1 vss sky130_fd_pr__res_high_po w=1.41 l=1.717
XRb2 b_1 b_2 vss sky130_fd_pr__res_high_po w=1.41 l=1.717
XRb3 b_2 b_3 vss sky130_fd_pr__res_high_po w=1.41 l=1.717
XRb4 b_3 tap2 vss sky130_fd_pr__res_high_po w=1.41 l=1.717
XRd1 tap2 d_1 vss sky130_fd_pr__res_high_po w=1.41 l=1.717
XRd2 d_1 d_2 vss sky130_fd_pr__res_high_po w=1.41 l=1.717
XRd3 d_2 d_3 vss sky130_fd_pr__res_high_po w=1.41 l=1.717
XRd4 d_3 d_4 vss sky130_fd_pr__res_high_po w=1.41 l=1.717
XRd5 d_4 d_5 vss sky130_fd_pr__res_high_po w=1.41 l=1.717
XRd6 d_5 d_6 vss sky130_fd_pr__res_high_po w=1.41 l=1.717
XRd7 d_6 d_7 vss sky130_fd_pr__res_high_po w=1.41 l=1.717
XRd8 d_7 d_8 vss sky130_fd_pr__res_high_po w=1.41 l=1.717
XRd9 d_8 d_9 vss sky130_fd_pr__res_high_po w=1.41 l=1.717
XRd10 d_9 tap3 vss sky130_fd_pr__res_high_po w=1.41 l=1.717
XRe1 tap3 e_1 vss sky130_fd_pr__res_high_po w=1.41 l=1.717
XRe2 e_1 e_2 vss sky130_fd_pr__res_high_po w=1.41 l=1.717
XRe3 e_2 e_3 vss sky130_fd_pr__res_high_po w=1.41 l=1.717
XRe4 e_3 e_4 vss sky130_fd_pr__res_high_po w=1.41 l=1.717
XRe5 e_4 e_5 vss sky130_fd_pr__res_high_po w=1.41 l=1.717
XRe6 e_5 e_6 vss sky130_fd_pr__res_high_po w=1.41 l=1.717
XRe7 e_6 e_7 vss sky130_fd_pr__res_high_po w=1.41 l=1.717
XRe8 e_7 e_8 vss sky130_fd_pr__res_high_po w=1.41 l=1.717
XRe9 e_8 e_9 vss sky130_fd_pr__res_high_po w=1.41 l=1.717
XRe10 e_9 bottom vss sky130_fd_pr__res_high_po w=1.41 l=1.717

* Input device
* 16 fingers of the W=1 L=4 unit that every branch uses, so corner shifts track
XM1 bottom refa vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 m=16 ad=0.5 as=0.5 pd=3 ps=3

* Branches
* Counts 1, 1, 4 and 3 stagger the four humps over the rail, temperature and sheet range
XB1 drain tap1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 m=1 ad=0.5 as=0.5 pd=3 ps=3
XB2 drain tap2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 m=1 ad=0.5 as=0.5 pd=3 ps=3
XB3 drain tap3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 m=4 ad=0.5 as=0.5 pd=3 ps=3
XB4 drain bottom vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 m=3 ad=0.5 as=0.5 pd=3 ps=3

* Branch cascode
* Wide and short so it works in weak inversion with about 0.1 V across the branches
XMcas sum casc drain vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=5 as=5 pd=11 ps=11
.ends nagata
* Summing mirror
.subckt summing_mirror vdd vss sum feed copy is knee

* Cascode bias
* S*Rb of 0.2 V or more keeps the mains saturated down to the 0.7 uA sum at slow and cold
XRb gate sum vss sky130_fd_pr__res_high_po w=0.69 l=530

* Diode
* Main unit W=1 L=8 keeps 0.26 uA a unit out of deep weak inversion for matching
XMd mid_d gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 m=5 ad=0.5 as=0.5 pd=3 ps=3
XCd gate sum mid_d vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=5 ad=1 as=1 pd=4 ps=4

* Nagata share to is
XMi mid_i gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 m=4 ad=0.5 as=0.5 pd=3 ps=3
XCi is sum mid_i vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=4 ad=1 as=1 pd=4 ps=4

* Ctat feed and copy
* 32 units each give 6.4 times the sum, so the ctat diode keeps current at -40 C
XMf mid_f gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 m=32 ad=0.5 as=0.5 pd=3 ps=3
XCf feed sum mid_f vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=32 ad=1 as=1 pd=4 ps=4
XMc mid_c gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 m=32 ad=0.5 as=0.5 pd=3 ps=3
XCc copy sum mid_c vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=32 ad=1 as=1 pd=4 ps=4

* Knee copy
XMk mid_k gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 m=2 ad=0.5 as=0.5 pd=3 ps=3
XCk knee sum mid_k vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=2 ad=1 as=1 pd=4 ps=4
.ends summing_mirror
* Ctat branch
.subckt ctat vss feed out

* Diode and R_V
* R_V of 210 kohm takes about 4 uA of the feed; the diode keeps the rest
XD feed feed vss vss sky130_fd_pr__nfet_g5v0d10v5 w=13.5 l=2 m=2 ad=6.75 as=6.75 pd=14.5 ps=14.5
XRv feed vss vss sky130_fd_pr__res_high_po w=0.69 l=444

* Diode current mirror
* Sinks feed minus VGS/R_V from the second copy at is, so VGS/R_V is what the block adds there
XM out feed vss vss sky130_fd_pr__nfet_g5v0d10v5 w=13.5 l=2 m=2 ad=6.75 as=6.75 pd=14.5 ps=14.5
.ends ctat
* Temperature-compensated core
* nagata.spice
* summing_mirror.spice
* ctat.spice
.subckt core vdd vss is knee refa hdrm

* Nagata sum
Xnagata vdd vss sum refa nagata

* Summing mirror
* Its copy output and the ctat sink meet at is, so only VGS/R_V of the copy arrives there
Xsumming vdd vss sum feed is is knee summing_mirror
Xctat vss feed is ctat

* Headroom replica
* A PMOS diode over an NMOS diode needs more rail than the summing stack, so it conducts last
XMr hdrm hdrm vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 m=5 ad=0.5 as=0.5 pd=3 ps=3
XNr rep_n rep_n rep_b vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3
XWr hdrm vss rep_n vss sky130_fd_pr__res_high_po w=0.69 l=2
XBr rep_b refa vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3
.ends core
* Trim mirror
.subckt trim_mirror vdd vss is itrim trim4 trim3 trim2 trim1 trim0

* Cascode bias
* is*Rb of 0.3 V at 5 uA keeps the mains saturated from code 0 to code 31
XRb is gate vss sky130_fd_pr__res_high_po w=0.69 l=127

* Diode
* 43 units of W=2 L=2, so code c gives (28 + c)/43 of is
XCin gate is mid_in vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=5 as=5 pd=11 ps=11
XSin mid_in vdd low_in vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=4 ps=4
XMin low_in gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 m=43 ad=1 as=1 pd=4 ps=4

* Fixed segment
* Its switch is always on to match the segments that the pins switch
XMfix low_fix gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 m=28 ad=1 as=1 pd=4 ps=4
XSfix low_fix vdd joint vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=4 ps=4

* Binary segments
XM0 low0 gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 m=1 ad=1 as=1 pd=4 ps=4
XS0 low0 trim0 joint vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=4 ps=4
XM1 low1 gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 m=2 ad=1 as=1 pd=4 ps=4
XS1 low1 trim1 joint vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=4 ps=4
XM2 low2 gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 m=4 ad=1 as=1 pd=4 ps=4
XS2 low2 trim2 joint vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=4 ps=4
XM3 low3 gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 m=8 ad=1 as=1 pd=4 ps=4
XS3 low3 trim3 joint vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=4 ps=4
XM4 low4 gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 m=16 ad=1 as=1 pd=4 ps=4
XS4 low4 trim4 joint vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=4 ps=4

* Output cascode
* Holds the segment drains still while itrim follows the rail
XCout itrim is joint vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=10 as=10 pd=21 ps=21
.ends trim_mirror
* Output legs
.subckt output_legs vdd vss itrim out0 out1 out2 out3 sense

* Cascode bias
* itrim*Rb of 0.3 V at 5 uA, as in the trim mirror
XRb gate itrim vss sky130_fd_pr__res_high_po w=0.69 l=127

* Diode
* Unit W=4 L=4 at 1 uA; 80 um2 a leg holds leg-to-leg mismatch near 1%
XMd mid_d gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 m=5 ad=2 as=2 pd=6 ps=6
XCd gate itrim mid_d vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 m=5 ad=2 as=2 pd=6 ps=6

* Legs
XM0 mid0 gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 m=5 ad=2 as=2 pd=6 ps=6
XC0 out0 itrim mid0 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 m=5 ad=2 as=2 pd=6 ps=6
XM1 mid1 gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 m=5 ad=2 as=2 pd=6 ps=6
XC1 out1 itrim mid1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 m=5 ad=2 as=2 pd=6 ps=6
XM2 mid2 gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 m=5 ad=2 as=2 pd=6 ps=6
XC2 out2 itrim mid2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 m=5 ad=2 as=2 pd=6 ps=6
XM3 mid3 gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 m=5 ad=2 as=2 pd=6 ps=6
XC3 out3 itrim mid3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 m=5 ad=2 as=2 pd=6 ps=6

* Sense leg
* One fifth of a leg, for the presence comparator
XMs mid_s gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 m=1 ad=2 as=2 pd=6 ps=6
XCs sense itrim mid_s vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 m=1 ad=2 as=2 pd=6 ps=6
.ends output_legs
* Bias-good comparator
.subckt biasgood vdd vss refa knee hdrm sense bg

* Knee part
* The M1 unit sinks I_IN/16; the knee copy falls below it once the humps flatten the sum
XKs knee refa vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3

* Knee hysteresis
* While bg is high a further I_IN/64 holds the knee against rail ripple
XKh knee_h refa vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=16 ad=0.5 as=0.5 pd=3 ps=3
XKsw knee bg knee_h vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

* Headroom part
* A copy of the replica diode against two thirds of its I_IN/16 share
XHp room hdrm vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 m=5 ad=0.5 as=0.5 pd=3 ps=3
XHs room refa vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=6 ad=0.5 as=0.5 pd=3 ps=3

* Presence part
* A weak I_IN/160 pull-down, so the sense leg must carry current for bg
XPs sense refa vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.25 as=0.25 pd=2 ps=2

* Knee inverter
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
XOp bg bgn vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XOn bg bgn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
.ends biasgood
* toprailbias
.subckt toprailbias vdd vss trim4 trim3 trim2 trim1 trim0 out0 out1 out2 out3 bg

* Blocks
Xcore vdd vss is knee refa hdrm core
Xtrim vdd vss is itrim trim4 trim3 trim2 trim1 trim0 trim_mirror
Xlegs vdd vss itrim out0 out1 out2 out3 sense output_legs
Xbiasgood vdd vss refa knee hdrm sense bg biasgood

* Wire loads
* Estimated routing at 1 fF for every 10 um of planned route between the blocks
Cw_is is vss 6f
Cw_itrim itrim vss 8f
Cw_refa refa vss 10f
Cw_knee knee vss 8f
Cw_hdrm hdrm vss 8f
Cw_sense sense vss 6f
Cw_out0 out0 vss 4f
Cw_out1 out1 vss 4f
Cw_out2 out2 vss 4f
Cw_out3 out3 vss 4f
Cw_bg bg vss 4f
.ends toprailbias
Vrail vdd 0 2.7
xdut vdd 0 0 vdd vdd vdd 0 out0 out1 out2 out3 bg toprailbias
* Output loads and bias-good load

* Loads
* Each output feeds the 1.8 V NMOS diode of the stage it biases, through a 0 V ammeter
Vmeas0 out0 load0 0
Xload0 load0 load0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vmeas1 out1 load1 0
Xload1 load1 load1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vmeas2 out2 load2 0
Xload2 load2 load2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vmeas3 out3 load3 0
Xload3 load3 load3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Bias-good inverter
Xbgp bgn bg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbgn bgn bg 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
dc vrail 0.8 2.8 0.05
wrdata bgs.txt i(vmeas0) v(bg) v(xdut.xbiasgood.room) v(xdut.xbiasgood.past) v(xdut.sense) v(xdut.refa)
.endc
.end
