* tap_1: well tap; the substrate and the nwell tie to the rails (no devices).
* Hand-written schematic (not derived from the layout).
.subckt tap_1 VGND VPWR
.ends
