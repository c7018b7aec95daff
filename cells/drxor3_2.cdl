* drxor3_2: dual-rail (DCVS) domino sum (3-input XOR/XNOR), drive 2. In evaluate (CLK
* high) with valid dual-rail codes on A, B and C: S_h = A ^ B ^ C, S_l = its complement;
* both 0 in precharge. Hand-written schematic (not derived from the layout).
* One shared nfet_01v8_lvt tree over two footers: C_h leads from footer node F1 to M1,
* C_l from F2 to M2; from M1 (C high) B_h leads to P and B_l to Q, from M2 (C low) B_l to
* P and B_h to Q (P: B ^ C low, Q: B ^ C high); from P A_h discharges DYN_S_h and A_l
* DYN_S_l, from Q A_l discharges DYN_S_h and A_h DYN_S_l. Per rail one precharge pmos, a
* long hvt keeper and a HI-skew output inverter; P and Q each precharged by a pmos of their
* own (a low state joins a rail to nodes an earlier evaluate discharged). No tap inside:
* the row's taps tie VPB and VNB.
.subckt drxor3_2 A_h A_l B_h B_l C_h C_l CLK VGND VNB VPB VPWR S_h S_l
XMF1 F1 CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15
XMF2 F2 CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15
XMC1 M1 C_h F1 VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15
XMC2 M2 C_l F2 VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15
XMB1 P B_h M1 VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15
XMB2 Q B_l M1 VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15
XMB3 P B_l M2 VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15
XMB4 Q B_h M2 VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15
XMA1 DYN_S_h A_h P VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15
XMA2 DYN_S_l A_l P VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15
XMA3 DYN_S_h A_l Q VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15
XMA4 DYN_S_l A_h Q VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15
XMHP DYN_S_h CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XMHK DYN_S_h S_h VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.0
XMHN S_h DYN_S_h VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMHI S_h DYN_S_h VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMLP DYN_S_l CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XMLK DYN_S_l S_l VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.0
XMLN S_l DYN_S_l VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMLI S_l DYN_S_l VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMPP P CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPQ Q CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
