* Bias-good comparator
.subckt biasgood vdd vss pd pdb refa knee hdrm sense steady bg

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
* hdrm is the replica's PMOS gate and carries the replica's NMOS diode on its vss side, so a fall
* of the rail in 0.1 us left it behind and room fell with it for 0.14 us (step, slow_cold).
* Four units of W=10 L=10 to vdd (about 0.9 pF) hold it on the rail; eight held it so hard that
* room fell on the step up instead
XCroom vdd hdrm vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=10 m=4 mult=4 ad=5 as=5 pd=11 ps=11

* Presence part
* The sense leg against the trim mirror's reference sink meets at sense, a node of a few tens of
* femtofarads, so sense falls within about 0.1 us of the legs losing their current

* Presence delay
* delay is pulled to vdd when sense falls, while steady is low, in power-down and on a low rail, and
* an I_IN/64 sink discharges its 0.29 pF, so bg waits for steady presence, time for the decoupled
* mirror gates to settle after a dip. One reset takes delay to 90% of the rail in about 90 ns at tt
* and 0.15 us at slow_cold, within the change pulse of either pin edge. The resets are L=2.5,
* because a faster edge kicks present beyond the rail through the long inverter's gate capacitance
XTs delay sense vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
XTc delay steady vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
XTp delay pdb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
XTr delay rail_good vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
XQs delay refa vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=16 ad=0.5 as=0.5 pd=3 ps=3
XQc delay vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* Presence inverter
* delay falls slowly, so L=8 bounds the crowbar current
XPp present delay vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.21 as=0.21 pd=1.84 ps=1.84
XPn present delay vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.21 as=0.21 pd=1.84 ps=1.84
* present rests at the rail once bg is up, so its capacitor goes there and a rail step carries it
XPc present vdd sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* Knee inverter
* Minimum width with L=1 limits the crowbar current while the comparator nodes move slowly
XIkp past knee vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
XIkn past knee vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84

* Three-input NAND
XNp1 bgn room vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
XNp2 bgn present vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
XNp3 bgn past vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
XNn1 bgn room stack1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3
XNn2 stack1 present stack2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3
XNn3 stack2 past vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3
* The capacitor keeps bgn inside the rails when a clamp drops an input within nanoseconds
XNc bgn vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* Output gate
* Sized to drive one g5v0d10v5 inverter and the bg route
* bg is the NOR of bgn, pd, rail_low and change, so each of them pulls it low at once, ahead of the
* comparators, and nothing fights in power-down
XOl bg_l rail_low vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=4 ps=4
XOc bg_c change bg_l vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=4 ps=4
XOq bg_p pd bg_c vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=4 ps=4
XOp bg bgn bg_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=4 ps=4
XOn bg bgn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
XOd bg pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
XOr bg rail_low vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
XOx bg change vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.25 as=0.25 pd=2 ps=2

* Change line
* Every pin block pulls steady low while its level moves to its outputs. The load is L=20, so a
* pin block wins and the line draws under 10 uA at 5.5 V during that pulse and nothing else.
* steady then rises over some tens of nanoseconds, which lengthens the presence reset. The
* inverter's NMOS is L=2 to bound its crowbar current while steady rises through its threshold,
* and its PMOS stays short, so that change, and bg with it, follows the fall of steady at once
XWl steady vss vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XWp change steady vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
XWn change steady vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.21 as=0.21 pd=1.84 ps=1.84

* Power-down clamps
* Each decision node is held at "not good" (room and sense at vss, knee at vdd), so that every
* part must qualify again from its own current after pd falls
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
* pdb's edge reaches detect through Do and Dd and Dr's gate; 50 fF holds sink, and so rail_good,
* within 0.15 V of vss through it, where they fell 0.42 V below (powerdown, slow_cold, 5.5 V)
XSk sink vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* Drive rail_low
XDip rail_low rail_good vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XDin rail_low rail_good vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84

* Clamp the comparators on a low rail
* The same clamps as in power-down, so that the presence delay runs again after a dip
XLr room rail_low vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
XLs sense rail_low vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
XLk knee rail_good vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84

.ends biasgood
