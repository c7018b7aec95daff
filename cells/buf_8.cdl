* buf_8: Static buffer, Y = A: inverter X = !A (n 1.3 / p 1.95 x1), inverter Y = !X (n 1.3 / p 1.95 x4).
* Hand-written schematic (not derived from the layout).
.subckt buf_8 A VGND VNB VPB VPWR Y
XMN1 X A VGND VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 m=1
XMP1 X A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.95 l=0.15 m=1
XMN2 Y X VGND VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 m=4
XMP2 Y X VPWR VPB sky130_fd_pr__pfet_01v8 w=1.95 l=0.15 m=4
.ends
