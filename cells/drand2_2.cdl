* drand2_2: dual-rail (DCVS) domino AND/NAND, drive 2. In evaluate (CLK high) with a
* valid dual-rail code on A and B: Y_h = A & B (A_h & B_h), Y_l = !(A & B) (A_l | B_l);
* both outputs 0 in precharge. Hand-written schematic (not derived from the layout).
* One shared nfet_01v8_lvt tree over two footers: DYN_Y_h - A_h - N - B_h - F1 (A and B
* high); DYN_Y_l - B_l - F2 (B low), and DYN_Y_l - A_l - N onto the same node N (A low, B
* high). Per rail one precharge pmos, a long hvt keeper and a HI-skew output inverter.
* No tap inside: the row's taps tie VPB and VNB.
.subckt drand2_2 A_h A_l B_h B_l CLK VGND VNB VPB VPWR Y_h Y_l
XMF1 F1 CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15
XMF2 F2 CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15
XMBH N B_h F1 VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15
XMBL DYN_Y_l B_l F2 VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15
XMAH DYN_Y_h A_h N VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15
XMAL DYN_Y_l A_l N VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15
XMHP DYN_Y_h CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.66 l=0.15
XMHK DYN_Y_h Y_h VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.0
XMHN Y_h DYN_Y_h VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMHI Y_h DYN_Y_h VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMLP DYN_Y_l CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.66 l=0.15
XMLK DYN_Y_l Y_l VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.0
XMLN Y_l DYN_Y_l VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMLI Y_l DYN_Y_l VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
.ends
