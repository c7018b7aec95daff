* drha_2: dual-rail (DCVS) domino half adder, drive 2. In evaluate (CLK high) with a valid
* dual-rail code on A and B: S_h = A ^ B, S_l = !(A ^ B), C_h = A & B, C_l = !(A & B);
* all outputs 0 in precharge. Hand-written schematic (not derived from the layout).
* Tap columns between the rails tie the bodies to the rails: no VPB/VNB pins.
* Four footed nfet_01v8_lvt rails sharing CLK; hvt keeper and HI-skew inverter per rail.
.subckt drha_2 A_h A_l B_h B_l CLK VGND VPWR S_h S_l C_h C_l
* rail S_h: A_h B_l + A_l B_h
XMSH1A DYN_S_h A_h N1 VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMSH1B N1 B_l N2 VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMSH1F N2 CLK VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMSH2A DYN_S_h A_l N3 VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMSH2B N3 B_h N4 VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMSH2F N4 CLK VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMSHP1 DYN_S_h CLK VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMSHP2 DYN_S_h CLK VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMSHK DYN_S_h S_h VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.0
XMSHN S_h DYN_S_h VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMSHP S_h DYN_S_h VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
* rail S_l: A_h B_h + A_l B_l
XMSL1A DYN_S_l A_h N5 VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMSL1B N5 B_h N6 VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMSL1F N6 CLK VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMSL2A DYN_S_l A_l N7 VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMSL2B N7 B_l N8 VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMSL2F N8 CLK VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMSLP1 DYN_S_l CLK VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMSLP2 DYN_S_l CLK VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMSLK DYN_S_l S_l VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.0
XMSLN S_l DYN_S_l VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMSLP S_l DYN_S_l VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
* rail C_h: A_h B_h
XMCH1A DYN_C_h A_h N9 VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMCH1B N9 B_h N10 VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMCH1F N10 CLK VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMCHP DYN_C_h CLK VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMCHK DYN_C_h C_h VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.0
XMCHN C_h DYN_C_h VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMCHP2 C_h DYN_C_h VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
* rail C_l: A_l + B_l
XMCL1A DYN_C_l A_l N11 VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMCL1F N11 CLK VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMCL2A DYN_C_l B_l N12 VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMCL2F N12 CLK VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMCLP1 DYN_C_l CLK VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMCLP2 DYN_C_l CLK VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMCLK DYN_C_l C_l VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.0
XMCLN C_l DYN_C_l VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMCLP C_l DYN_C_l VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
.ends
