* Test input: a hand-made flat core in the form of an extracted netlist, not for simulation
.SUBCKT core VDD VSS pd pdb is knee refa hdrm

* Nagata, shortened
X0 VDD xnagata_casc VSS sky130_fd_pr__res_high_po w=1.41 l=400
X1 xnagata_casc refa VSS sky130_fd_pr__res_high_po w=1.41 l=17.17
X2 refa xnagata_bottom VSS sky130_fd_pr__res_high_po w=1.41 l=54.94
X3 xnagata_bottom refa VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 m=16 mult=16
+ ad=0.5 as=0.5 pd=3 ps=3
X4 xnagata_drain xnagata_bottom VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 m=9 mult=9 ad=0.5 as=0.5 pd=3 ps=3
X5 sum xnagata_casc xnagata_drain VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=5 as=5 pd=11 ps=11

* Summing mirror
X6 XSUMMING_GATE sum VSS sky130_fd_pr__res_high_po w=0.69 l=530
X7 xsumming_mid_d XSUMMING_GATE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 m=5 mult=5 ad=0.5 as=0.5 pd=3 ps=3
X8 XSUMMING_GATE sum xsumming_mid_d VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=5 mult=5 ad=1 as=1 pd=4 ps=4
X9 xsumming_mid_i XSUMMING_GATE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 m=4 mult=4 ad=0.5 as=0.5 pd=3 ps=3
X10 is sum xsumming_mid_i VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=4 mult=4 ad=1 as=1 pd=4 ps=4
X11 xsumming_mid_f XSUMMING_GATE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 m=32 mult=32 ad=0.5 as=0.5 pd=3 ps=3
X12 feed sum xsumming_mid_f VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=32 mult=32 ad=1 as=1 pd=4 ps=4
X13 xsumming_mid_c XSUMMING_GATE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 m=32 mult=32 ad=0.5 as=0.5 pd=3 ps=3
X14 is sum xsumming_mid_c VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=32 mult=32 ad=1 as=1 pd=4 ps=4
X15 xsumming_mid_k XSUMMING_GATE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 m=1 mult=1 ad=0.5 as=0.5 pd=3 ps=3
X16 knee sum xsumming_mid_k VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=1 mult=1 ad=1 as=1 pd=4 ps=4

* Ctat
X17 feed feed VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6.75 l=4 m=8 mult=8 ad=3.4 as=3.4 pd=7.75 ps=7.75
X18 feed VSS VSS sky130_fd_pr__res_high_po w=0.69 l=444
X19 is feed VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6.75 l=4 m=8 mult=8 ad=3.4 as=3.4 pd=7.75 ps=7.75

* Headroom replica
X20 hdrm hdrm VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 m=5 mult=5 ad=0.5 as=0.5 pd=3 ps=3
X21 hdrm hdrm rep_b VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=6 ps=6
X22 rep_b refa VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3

* Wiring
C0 XSUMMING_GATE VSS 1.2f
C1 sum VSS 0.8f
.ENDS core
