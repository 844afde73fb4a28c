* Ctat branch
.subckt ctat vss feed out

* Diode and R_V
* R_V of about 205 kohm takes about 4 uA of the feed; the diode keeps the rest
* Eight fingers of W=6.75 L=4 keep the W/L of the fit at 216 um2 for matching
XD feed feed vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6.75 l=4 m=8 mult=8 ad=3.4 as=3.4 pd=7.75 ps=7.75
* Ten long units keep the nine added heads, which have no temperature coefficient, under 2% of R_V
XRv1 feed v_1 vss sky130_fd_pr__res_high_po_0p69 l=42.41
XRv2 v_1 v_2 vss sky130_fd_pr__res_high_po_0p69 l=42.41
XRv3 v_2 v_3 vss sky130_fd_pr__res_high_po_0p69 l=42.41
XRv4 v_3 v_4 vss sky130_fd_pr__res_high_po_0p69 l=42.41
XRv5 v_4 v_5 vss sky130_fd_pr__res_high_po_0p69 l=42.41
XRv6 v_5 v_6 vss sky130_fd_pr__res_high_po_0p69 l=42.41
XRv7 v_6 v_7 vss sky130_fd_pr__res_high_po_0p69 l=42.41
XRv8 v_7 v_8 vss sky130_fd_pr__res_high_po_0p69 l=42.41
XRv9 v_8 v_9 vss sky130_fd_pr__res_high_po_0p69 l=42.41
XRv10 v_9 vss vss sky130_fd_pr__res_high_po_0p69 l=42.41

* Diode current mirror
* Sinks feed minus VGS/R_V from the second copy at is, so VGS/R_V is what the block adds there
* Same size and orientation as the diode, since its error lands whole on the output
XM out feed vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6.75 l=4 m=8 mult=8 ad=3.4 as=3.4 pd=7.75 ps=7.75
.ends ctat
