* decap_4: decoupling capacitor, one nmos of L 0.18 um with its gate on VPWR.
* Hand-written schematic (not derived from the layout).
.subckt decap_4 VGND VNB VPB VPWR
XMN VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=2.0 l=0.18
.ends
