* fill_4: filler, rails and nwell only (no devices).
* Hand-written schematic (not derived from the layout).
.subckt fill_4 VGND VNB VPB VPWR
.ends
