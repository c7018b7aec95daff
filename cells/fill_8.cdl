* fill_8: filler, rails and nwell only (no devices).
* Hand-written schematic (not derived from the layout).
.subckt fill_8 VGND VNB VPB VPWR
.ends
