* drxor2_2: dual-rail (DCVS) domino XOR/XNOR, drive 2. In evaluate (CLK high) with a valid
* dual-rail code on A and B: Y_h = A ^ B (A_h B_l + A_l B_h), Y_l = !(A ^ B) (A_h B_h + A_l B_l);
* both outputs 0 in precharge. Hand-written schematic (not derived from the layout).
* One shared nfet_01v8_lvt tree over two footers: B_h leads from footer node F1 to N1,
* B_l from F2 to N2; from N1 (B high) A_l discharges DYN_Y_h and A_h DYN_Y_l, from N2
* (B low) A_h discharges DYN_Y_h and A_l DYN_Y_l. Per rail one precharge pmos, a long hvt
* keeper and a HI-skew output inverter. No tap inside: the row's taps tie VPB and VNB.
.subckt drxor2_2 A_h A_l B_h B_l CLK VGND VNB VPB VPWR Y_h Y_l
XMF1 F1 CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15
XMF2 F2 CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15
XMB1 N1 B_h F1 VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15
XMB2 N2 B_l F2 VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15
XMA1 DYN_Y_h A_l N1 VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15
XMA2 DYN_Y_h A_h N2 VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15
XMA3 DYN_Y_l A_h N1 VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15
XMA4 DYN_Y_l A_l N2 VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15
XMHP DYN_Y_h CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XMHK DYN_Y_h Y_h VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.0
XMHN Y_h DYN_Y_h VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMHI Y_h DYN_Y_h VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMLP DYN_Y_l CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XMLK DYN_Y_l Y_l VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.0
XMLN Y_l DYN_Y_l VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMLI Y_l DYN_Y_l VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
.ends
