* tie_1: HI ties to VPWR through a pmos whose gate is LO; LO ties to VGND through an
* nmos whose gate is HI.
* Hand-written schematic (not derived from the layout).
.subckt tie_1 HI LO VGND VNB VPB VPWR
XMN LO HI VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP HI LO VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
