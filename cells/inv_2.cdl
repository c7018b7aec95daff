* inv_2: static inverter, Y = !A, 1 finger(s) of n 1.3 / p 1.95 um.
* Hand-written schematic (not derived from the layout).
.subckt inv_2 A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 m=1
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.95 l=0.15 m=1
.ends
