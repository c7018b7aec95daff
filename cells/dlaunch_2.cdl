* dlaunch_2: launch gate, Y = Q & CLK (static NAND2 X = !(Q & CLK), then inverter).
* Hand-written schematic (not derived from the layout). Drives domino inputs from a flop
* output Q so that they are low whenever CLK is low (precharge) and follow Q in evaluate.
.subckt dlaunch_2 CLK Q VGND VNB VPB VPWR Y
XMNQ X Q N1 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMNC N1 CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMPQ X Q VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMPC X CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMN Y X VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMP Y X VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
