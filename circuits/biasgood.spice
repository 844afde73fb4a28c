* Bias-good comparator
.subckt biasgood vdd vss pd pdb refa knee hdrm sense bg

* Knee part
* The M1 unit sinks I_IN/16; the knee copy (a fifth of the sum) falls below it once the humps flatten the sum
XKs knee refa vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3

* Knee hysteresis
* While bg is high a further I_IN/64 holds the knee against rail ripple
XKh knee_h refa vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=16 ad=0.5 as=0.5 pd=3 ps=3
XKsw knee bg knee_h vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

* Headroom part
* A copy of the replica diode against four fifths of its I_IN/16 share. Hot and fast, the
* outputs at 5.5 V settle 8% above their 2.7 V value, so bg waits for 90% of the latter
XHp room hdrm vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 m=5 mult=5 ad=0.5 as=0.5 pd=3 ps=3
XHs room refa vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=5 ad=0.5 as=0.5 pd=3 ps=3

* Presence part
* A weak pull-down of about I_IN/400, so the sense leg must carry current for bg. Two devices in
* series, because I_IN grows with the rail while the sense leg carries 0.5 uA at range 00, and a
* single W=0.5 L=20 device (I_IN/160) left that leg a margin of a quarter at 5.5 V, which made
* the presence delay 14 to 23 us
XPs sense refa sense_s vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XPt sense_s refa vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84

* Presence delay
* On a fast rail ramp the legs' gate slews last, so the sense leg must charge 1 pF to the NAND
* threshold first, which takes about 1 us at the full sense current
XCp sense vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* Knee inverter
* Minimum width with L=1 limits the crowbar current while the comparator nodes move slowly
XIkp past knee vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
XIkn past knee vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84

* Three-input NAND
XNp1 bgn room vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
XNp2 bgn sense vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
XNp3 bgn past vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
XNn1 bgn room stack1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3
XNn2 stack1 sense stack2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3
XNn3 stack2 past vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3

* Output gate
* Sized to drive one g5v0d10v5 inverter and the bg route
* bg is the NOR of bgn, pd and rail_low, so pd and a low rail pull it low at once, ahead of the
* comparators, and nothing fights in power-down
XOl bg_l rail_low vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=4 ps=4
XOq bg_p pd bg_l vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=4 ps=4
XOp bg bgn bg_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=4 ps=4
XOn bg bgn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
XOd bg pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
XOr bg rail_low vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.25 as=0.25 pd=2 ps=2

* Power-down clamps
* Each decision node is held at "not good" (room and sense at vss, knee at vdd), so that every
* part must qualify again from its own current after pd falls
* The sense clamp empties the 1 pF delay in about 0.1 us, well inside a 1 us pd pulse
XCr room pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
XCs sense pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
XCk knee pdb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84

* Detect a low rail
* The sensor Ds sits between the rail and the diode node detect, so it trips near an NMOS and a PMOS
* gate voltage, the need of the headroom replica, and it follows a 0.1 us rail edge that the comparator
* nodes miss once the core's currents collapse. The trip runs from 1.83 V (ff, high R, 125 C) to
* 2.53 V (ss, low R, -40 C), below 2.7 V less 50 mV of ripple.
* Ten 162 kohm units feed detect with 1.0 uA at 2.7 V and 2.6 uA at 5.5 V
XRd1 vdd detect_1 vss sky130_fd_pr__res_high_po_0p35 l=161.6
XRd2 detect_1 detect_2 vss sky130_fd_pr__res_high_po_0p35 l=161.6
XRd3 detect_2 detect_3 vss sky130_fd_pr__res_high_po_0p35 l=161.6
XRd4 detect_3 detect_4 vss sky130_fd_pr__res_high_po_0p35 l=161.6
XRd5 detect_4 detect_5 vss sky130_fd_pr__res_high_po_0p35 l=161.6
XRd6 detect_5 detect_6 vss sky130_fd_pr__res_high_po_0p35 l=161.6
XRd7 detect_6 detect_7 vss sky130_fd_pr__res_high_po_0p35 l=161.6
XRd8 detect_7 detect_8 vss sky130_fd_pr__res_high_po_0p35 l=161.6
XRd9 detect_8 detect_9 vss sky130_fd_pr__res_high_po_0p35 l=161.6
XRd10 detect_9 detect vss sky130_fd_pr__res_high_po_0p35 l=161.6
* Dd is the M1 unit; Do cuts it in power-down, so detect rises to the rail and Rd carries nothing
XDd detect detect detect_off vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3
XDo detect_off pdb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* Rs holds the sink Dr to 1.3 uA at 2.7 V and 2.3 uA at 5.5 V, where a plain mirror of Dd grows with the rail
XDs rail_good detect vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.8 l=1.2 ad=0.4 as=0.4 pd=2.8 ps=2.8
XDr rail_good detect sink vss sky130_fd_pr__nfet_g5v0d10v5 w=1.68 l=1.5 ad=0.84 as=0.84 pd=3.68 ps=3.68
XRs sink vss vss sky130_fd_pr__res_high_po_0p35 l=100

* Drive rail_low
* The capacitor kicks detect up as rail_low rises, which speeds the edge with no static hysteresis
XDip rail_low rail_good vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XDin rail_low rail_good vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
XDf rail_low detect sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* Clamp the comparators on a low rail
* The same clamps as in power-down, so that the 1 pF presence delay runs again after a dip
XLr room rail_low vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
XLs sense rail_low vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
XLk knee rail_good vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84

* pd inverter
* Makes pdb for the PMOS clamps and the pin pulls of every block
XIpp pdb pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=4 ps=4
XIpn pdb pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

* pd pull-down
* The stack of the trim pins' pulls with every gate on the rail, so an open pd leaves the
* reference on; a pull-down biased from the core would vanish in power-down and latch it off
* The PMOS gates on pd in the other blocks couple an open pd to 0.6 of a rising rail. The capacitor
* holds it under the inverter's threshold until pdb is up, and Ph then holds it at vss.
XPh pd pdb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.21 as=0.21 pd=1.84 ps=1.84
XPc pd vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XPa1 pd vdd pd_d1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XPa2 pd_d1 vdd pd_d2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XPa3 pd_d2 vdd pd_d3 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XPa4 pd_d3 vdd pd_d4 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XPa5 pd_d4 vdd pd_d5 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XPa6 pd_d5 vdd pd_d6 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XPa7 pd_d6 vdd pd_d7 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XPa8 pd_d7 vdd pd_d8 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XPa9 pd_d8 vdd pd_d9 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XPa10 pd_d9 vdd pd_d10 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XPa11 pd_d10 vdd pd_d11 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XPa12 pd_d11 vdd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
.ends biasgood
