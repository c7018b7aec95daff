* decap_8: decoupling capacitor, one nmos of L 1.56 um with its gate on VPWR, and a substrate
* and an nwell tap at its left edge (the bodies are the rails: no VPB/VNB pins).
* Hand-written schematic (not derived from the layout).
.subckt decap_8 VGND VPWR
XMN VGND VPWR VGND VGND sky130_fd_pr__nfet_01v8 w=2.0 l=1.56
.ends
