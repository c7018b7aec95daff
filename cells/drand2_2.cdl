* drand2_2: dual-rail (DCVS) domino AND/NAND, drive 2. In evaluate (CLK high) with a
* valid dual-rail code on A and B: Y_h = A & B (A_h & B_h), Y_l = !(A & B) (A_l | B_l);
* both outputs 0 in precharge. Hand-written schematic (not derived from the layout).
* A tap column between the rails ties the bodies to the rails: no VPB/VNB pins.
* Two footed nfet_01v8_lvt rails sharing CLK, each with precharge, hvt keeper, HI-skew inverter.
.subckt drand2_2 A_h A_l B_h B_l CLK VGND VPWR Y_h Y_l
* rail h: DYN_Y_h - A_h - B_h - CLK - VGND
XMPREH DYN_Y_h CLK VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMEAH DYN_Y_h A_h N1 VGND sky130_fd_pr__nfet_01v8_lvt w=1.12 l=0.15
XMEBH N1 B_h N2 VGND sky130_fd_pr__nfet_01v8_lvt w=1.12 l=0.15
XMFTH N2 CLK VGND VGND sky130_fd_pr__nfet_01v8_lvt w=1.12 l=0.15
XMKH DYN_Y_h Y_h VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.0
XMNH Y_h DYN_Y_h VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPH Y_h DYN_Y_h VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
* rail l: DYN_Y_l - A_l - CLK - VGND and DYN_Y_l - B_l - CLK - VGND
XMEAL DYN_Y_l A_l N3 VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMFAL N3 CLK VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMPREAL DYN_Y_l CLK VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMEBL DYN_Y_l B_l N4 VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMFBL N4 CLK VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMPREBL DYN_Y_l CLK VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMKL DYN_Y_l Y_l VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.0
XMNL Y_l DYN_Y_l VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPL Y_l DYN_Y_l VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
.ends
