* Temperature-compensated core
.include nagata.spice
.include summing_mirror.spice
.include ctat.spice
.subckt core vdd vss pd pdb is knee refa hdrm

* Nagata sum
Xnagata vdd vss pd sum refa nagata

* Summing mirror
* Its copy output and the ctat sink meet at is, so only VGS/R_V of the copy arrives there
Xsumming vdd vss pdb sum feed is is knee summing_mirror
Xctat vss feed is ctat

* Headroom replica
* A PMOS diode over an NMOS diode needs more rail than the summing stack, so it conducts last
XMr hdrm hdrm vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 m=5 mult=5 ad=0.5 as=0.5 pd=3 ps=3
XNr hdrm hdrm rep_b vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=6 ps=6
XBr rep_b refa vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3

* Power-down clamp
* Holds the replica's gate, which bias-good mirrors, at vdd
* Minimum size, since only leakage pulls against it in power-down
XKh hdrm pdb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
.ends core
