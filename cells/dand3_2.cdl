* dand3_2: footed domino AND3, drive 2: Y = A&B&C in evaluate (CLK high), 0 in precharge.
* Hand-written schematic (not derived from the layout). Inputs must be monotonic rising
* during evaluate. Evaluation stack DYN-A-B-C-CLK-VGND in nfet_01v8_lvt; keeper: long hvt pmos.
.subckt dand3_2 A B C CLK VGND VNB VPB VPWR Y
XMPRE DYN CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XMEA DYN A N1 VNB sky130_fd_pr__nfet_01v8_lvt w=1.12 l=0.15
XMEB N1 B N2 VNB sky130_fd_pr__nfet_01v8_lvt w=1.12 l=0.15
XMEC N2 C N3 VNB sky130_fd_pr__nfet_01v8_lvt w=1.12 l=0.15
XMFT N3 CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.12 l=0.15
XMK DYN Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.0
XMN Y DYN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP Y DYN VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
.ends
