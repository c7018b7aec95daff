* buf_4: Static buffer, Y = A: inverter X = !A (n 0.65 / p 1.0 x1), inverter Y = !X (n 1.3 / p 1.95 x2).
* Hand-written schematic (not derived from the layout).
.subckt buf_4 A VGND VNB VPB VPWR Y
XMN1 X A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
XMP1 X A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 m=1
XMN2 Y X VGND VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 m=2
XMP2 Y X VPWR VPB sky130_fd_pr__pfet_01v8 w=1.95 l=0.15 m=2
.ends
