* clkbuf_16: Clock buffer, Y = A: inverter X = !A (n 1.0 / p 1.95 x2), inverter Y = !X (n 1.0 / p 1.95 x8).
* Hand-written schematic (not derived from the layout).
.subckt clkbuf_16 A VGND VNB VPB VPWR Y
XMN1 X A VGND VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 m=2
XMP1 X A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.95 l=0.15 m=2
XMN2 Y X VGND VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 m=8
XMP2 Y X VPWR VPB sky130_fd_pr__pfet_01v8 w=1.95 l=0.15 m=8
.ends
