* drxor2_2: dual-rail (DCVS) domino XOR/XNOR, drive 2. In evaluate (CLK high) with a valid
* dual-rail code on A and B: Y_h = A ^ B (A_h B_l + A_l B_h), Y_l = !(A ^ B) (A_h B_h + A_l B_l);
* both outputs 0 in precharge. Hand-written schematic (not derived from the layout).
* A tap column between the rails ties the bodies to the rails: no VPB/VNB pins.
* Two footed nfet_01v8_lvt rails sharing CLK, each branch with its own footer and precharge
* pmos; hvt keeper and HI-skew inverter per rail.
.subckt drxor2_2 A_h A_l B_h B_l CLK VGND VPWR Y_h Y_l
* rail h
XMH1A DYN_Y_h A_h N1 VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMH1B N1 B_l N2 VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMH1F N2 CLK VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMH2A DYN_Y_h A_l N3 VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMH2B N3 B_h N4 VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMH2F N4 CLK VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMHP1 DYN_Y_h CLK VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMHP2 DYN_Y_h CLK VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMHK DYN_Y_h Y_h VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.0
XMHN Y_h DYN_Y_h VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMHP Y_h DYN_Y_h VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
* rail l
XML1A DYN_Y_l A_h N5 VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XML1B N5 B_h N6 VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XML1F N6 CLK VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XML2A DYN_Y_l A_l N7 VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XML2B N7 B_l N8 VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XML2F N8 CLK VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMLP1 DYN_Y_l CLK VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMLP2 DYN_Y_l CLK VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMLK DYN_Y_l Y_l VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.0
XMLN Y_l DYN_Y_l VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMLP Y_l DYN_Y_l VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
.ends
