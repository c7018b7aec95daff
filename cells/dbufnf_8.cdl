* dbufnf_8: footless domino buffer, drive 8. Hand-written schematic (not derived from the layout).
* CLK low: precharge, DYN high, Y low. CLK high: evaluate, Y = A (A must be monotonic
* rising during evaluate). Keeper: long-channel hvt pmos from Y back to DYN.
* Footless: no clock footer, so A must be low throughout precharge (drive it from a
* domino output or a launch cell), else precharge fights the pull-down.
.subckt dbufnf_8 A CLK VGND VNB VPB VPWR Y
XMPRE DYN CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMEV DYN A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.12 l=0.15
XMK DYN Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=1.0
XMN Y DYN VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=2
XMP Y DYN VPWR VPB sky130_fd_pr__pfet_01v8 w=1.95 l=0.15 m=2
.ends
