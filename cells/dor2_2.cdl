* dor2_2: footed domino OR2, drive 2: Y = A | B in evaluate (CLK high), 0 in precharge.
* Hand-written schematic (not derived from the layout). Inputs must be monotonic rising
* during evaluate. Every input an nfet_01v8_lvt from DYN to the footer node N1, one
* footer for all; one precharge pmos; keeper: long hvt pmos.
.subckt dor2_2 A B CLK VGND VNB VPB VPWR Y
XMF N1 CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMEA DYN A N1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMEB DYN B N1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMPRE DYN CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMK DYN Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.0
XMN Y DYN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP Y DYN VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
.ends
