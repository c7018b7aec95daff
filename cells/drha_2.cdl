* drha_2: dual-rail (DCVS) domino half adder, drive 2. In evaluate (CLK high) with valid
* dual-rail codes on A and B: S_h = A ^ B, S_l = !(A ^ B), C_h = A & B, C_l = !(A & B);
* all 0 in precharge. Hand-written schematic (not derived from the layout).
* Two shared nfet_01v8_lvt trees, each over two footers. Sum: B_h leads from F1 to N1,
* B_l from F2 to N2; from N1 (B high) A_l discharges DYN_S_h and A_h DYN_S_l, from N2
* (B low) A_h discharges DYN_S_h and A_l DYN_S_l. Carry: DYN_C_h - A_h - NC - B_h - F3
* (A and B high); DYN_C_l - B_l - F4 (B low), and DYN_C_l - A_l - NC (A low, B high).
* Per rail one precharge pmos, a long hvt keeper and a HI-skew output inverter. No tap
* inside: the row's taps tie VPB and VNB.
.subckt drha_2 A_h A_l B_h B_l CLK VGND VNB VPB VPWR S_h S_l C_h C_l
XMF1 F1 CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15
XMF2 F2 CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15
XMSB1 N1 B_h F1 VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15
XMSB2 N2 B_l F2 VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15
XMSA1 DYN_S_h A_l N1 VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15
XMSA2 DYN_S_h A_h N2 VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15
XMSA3 DYN_S_l A_h N1 VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15
XMSA4 DYN_S_l A_l N2 VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15
XMF3 F3 CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15
XMF4 F4 CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15
XMCBH NC B_h F3 VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15
XMCBL DYN_C_l B_l F4 VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15
XMCAH DYN_C_h A_h NC VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15
XMCAL DYN_C_l A_l NC VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15
XMSHP DYN_S_h CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.66 l=0.15
XMSHK DYN_S_h S_h VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.0
XMSHN S_h DYN_S_h VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMSHI S_h DYN_S_h VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMSLP DYN_S_l CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.66 l=0.15
XMSLK DYN_S_l S_l VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.0
XMSLN S_l DYN_S_l VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMSLI S_l DYN_S_l VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMCHP DYN_C_h CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.66 l=0.15
XMCHK DYN_C_h C_h VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.0
XMCHN C_h DYN_C_h VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMCHI C_h DYN_C_h VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMCLP DYN_C_l CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.66 l=0.15
XMCLK DYN_C_l C_l VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.0
XMCLN C_l DYN_C_l VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMCLI C_l DYN_C_l VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
.ends
