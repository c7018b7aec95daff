* dmaj3_2: footed domino majority of three, drive 2: Y = AB + BC + CA in evaluate (CLK
* high), 0 in precharge. Hand-written schematic (not derived from the layout). Inputs must
* be monotonic rising during evaluate. One shared nfet_01v8_lvt tree over one footer:
* DYN-A-X-B-N1 (AB) and DYN-C-Z, Z-A-N1, Z-B-N1 (C(A+B)); one precharge pmos; keeper:
* long hvt pmos.
.subckt dmaj3_2 A B C CLK VGND VNB VPB VPWR Y
XMF N1 CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.98 l=0.15
XMEA1 DYN A X VNB sky130_fd_pr__nfet_01v8_lvt w=0.98 l=0.15
XMEB1 X B N1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.98 l=0.15
XMEC DYN C Z VNB sky130_fd_pr__nfet_01v8_lvt w=0.98 l=0.15
XMEA2 Z A N1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.98 l=0.15
XMEB2 Z B N1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.98 l=0.15
XMPRE DYN CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMK DYN Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.0
XMN Y DYN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP Y DYN VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
.ends
