* decap_8: decoupling capacitor, one nmos of L 2.02 um with its gate on VPWR.
* Hand-written schematic (not derived from the layout).
.subckt decap_8 VGND VNB VPB VPWR
XMN VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=2.0 l=2.02
.ends
