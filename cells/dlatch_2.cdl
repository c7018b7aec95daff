* dlatch_2: domino-to-static boundary latch, drive 2. Transparent while CLK is high
* (Q = D), holds Q while CLK is low (the domino precharge), so that static logic after a
* domino stage sees a stable level. Hand-written schematic (not derived from the layout).
* Clocked-inverter latch: X = !D while CLK = 1, X = !Q while CLK = 0, Q = !X; CB = !CLK.
.subckt dlatch_2 CLK D VGND VNB VPB VPWR Q
* clock inverter
XMCN CB CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMCP CB CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
* input branch: X = !D while CLK is high
XMIN1 N1 CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMIN2 X D N1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMIP1 P1 CB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMIP2 X D P1 VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
* feedback branch: X = !Q while CLK is low
XMFN1 X Q N2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMFN2 N2 CB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMFP1 X Q P2 VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMFP2 P2 CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
* output inverter
XMON Q X VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMOP Q X VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
.ends
