* dcmp42_4: dual-rail (DCVS) domino 4:2 compressor, drive 4. In evaluate (CLK high) with
* valid dual-rail codes on X1..X4 and CI: CO = maj(X1, X2, X3); the inner sum S1 = X1 ^ X2 ^ X3
* (not a pin); S = S1 ^ X4 ^ CI; C = maj(S1, X4, CI); all outputs 0 in precharge. Two full
* adders cascaded in one evaluate phase: the inner sum's rails drive the second adder's gates.
* Hand-written schematic (not derived from the layout). Tap columns between the rails tie the
* bodies to the rails: no VPB/VNB pins. Eight footed nfet_01v8_lvt rails sharing CLK, each
* product with its own footer, the late input (X3 in the first adder, S1 in the second) nearest
* DYN; hvt keeper and HI-skew inverter per rail.
.subckt dcmp42_4 X1_h X1_l X2_h X2_l X3_h X3_l X4_h X4_l CI_h CI_l CLK VGND VPWR S_h S_l C_h C_l CO_h CO_l
* rail CO_h: X3_h X1_h + X2_h X3_h + X1_h X2_h
XMCH1A DYN_CO_h X3_h N1 VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMCH1B N1 X1_h N2 VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMCH1F N2 CLK VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMCH2A DYN_CO_h X2_h N3 VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMCH2B N3 X3_h N4 VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMCH2F N4 CLK VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMCH3A DYN_CO_h X1_h N5 VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMCH3B N5 X2_h N6 VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMCH3F N6 CLK VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMCHP1 DYN_CO_h CLK VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMCHP2 DYN_CO_h CLK VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMCHK DYN_CO_h CO_h VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.0
XMCHN CO_h DYN_CO_h VGND VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMCHI CO_h DYN_CO_h VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.95 l=0.15
* rail CO_l: X3_l X1_l + X2_l X3_l + X1_l X2_l
XMCL1A DYN_CO_l X3_l N7 VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMCL1B N7 X1_l N8 VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMCL1F N8 CLK VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMCL2A DYN_CO_l X2_l N9 VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMCL2B N9 X3_l N10 VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMCL2F N10 CLK VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMCL3A DYN_CO_l X1_l N11 VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMCL3B N11 X2_l N12 VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMCL3F N12 CLK VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMCLP1 DYN_CO_l CLK VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMCLP2 DYN_CO_l CLK VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMCLK DYN_CO_l CO_l VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.0
XMCLN CO_l DYN_CO_l VGND VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMCLI CO_l DYN_CO_l VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.95 l=0.15
* rail S1_h: X3_h X1_l X2_l + X3_l X1_h X2_l + X3_l X1_l X2_h + X3_h X1_h X2_h
XMIH1A DYN_S1_h X3_h N13 VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMIH1B N13 X1_l N14 VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMIH1C N14 X2_l N15 VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMIH1F N15 CLK VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMIH2A DYN_S1_h X3_l N16 VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMIH2B N16 X1_h N17 VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMIH2C N17 X2_l N18 VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMIH2F N18 CLK VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMIH3A DYN_S1_h X3_l N19 VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMIH3B N19 X1_l N20 VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMIH3C N20 X2_h N21 VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMIH3F N21 CLK VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMIH4A DYN_S1_h X3_h N22 VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMIH4B N22 X1_h N23 VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMIH4C N23 X2_h N24 VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMIH4F N24 CLK VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMIHP1 DYN_S1_h CLK VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMIHP2 DYN_S1_h CLK VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMIHK DYN_S1_h S1_h VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.0
XMIHN S1_h DYN_S1_h VGND VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMIHI S1_h DYN_S1_h VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.95 l=0.15
* rail S1_l: X3_l X1_l X2_l + X3_h X1_h X2_l + X3_h X1_l X2_h + X3_l X1_h X2_h
XMIL1A DYN_S1_l X3_l N25 VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMIL1B N25 X1_l N26 VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMIL1C N26 X2_l N27 VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMIL1F N27 CLK VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMIL2A DYN_S1_l X3_h N28 VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMIL2B N28 X1_h N29 VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMIL2C N29 X2_l N30 VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMIL2F N30 CLK VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMIL3A DYN_S1_l X3_h N31 VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMIL3B N31 X1_l N32 VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMIL3C N32 X2_h N33 VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMIL3F N33 CLK VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMIL4A DYN_S1_l X3_l N34 VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMIL4B N34 X1_h N35 VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMIL4C N35 X2_h N36 VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMIL4F N36 CLK VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMILP1 DYN_S1_l CLK VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMILP2 DYN_S1_l CLK VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMILK DYN_S1_l S1_l VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.0
XMILN S1_l DYN_S1_l VGND VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMILI S1_l DYN_S1_l VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.95 l=0.15
* rail S_h: S1_h X4_l CI_l + S1_l X4_h CI_l + S1_l X4_l CI_h + S1_h X4_h CI_h
XMSH1A DYN_S_h S1_h N37 VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMSH1B N37 X4_l N38 VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMSH1C N38 CI_l N39 VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMSH1F N39 CLK VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMSH2A DYN_S_h S1_l N40 VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMSH2B N40 X4_h N41 VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMSH2C N41 CI_l N42 VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMSH2F N42 CLK VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMSH3A DYN_S_h S1_l N43 VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMSH3B N43 X4_l N44 VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMSH3C N44 CI_h N45 VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMSH3F N45 CLK VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMSH4A DYN_S_h S1_h N46 VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMSH4B N46 X4_h N47 VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMSH4C N47 CI_h N48 VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMSH4F N48 CLK VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMSHP1 DYN_S_h CLK VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMSHP2 DYN_S_h CLK VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMSHK DYN_S_h S_h VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.0
XMSHN S_h DYN_S_h VGND VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMSHI S_h DYN_S_h VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.95 l=0.15
* rail S_l: S1_l X4_l CI_l + S1_h X4_h CI_l + S1_h X4_l CI_h + S1_l X4_h CI_h
XMSL1A DYN_S_l S1_l N49 VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMSL1B N49 X4_l N50 VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMSL1C N50 CI_l N51 VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMSL1F N51 CLK VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMSL2A DYN_S_l S1_h N52 VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMSL2B N52 X4_h N53 VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMSL2C N53 CI_l N54 VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMSL2F N54 CLK VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMSL3A DYN_S_l S1_h N55 VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMSL3B N55 X4_l N56 VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMSL3C N56 CI_h N57 VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMSL3F N57 CLK VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMSL4A DYN_S_l S1_l N58 VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMSL4B N58 X4_h N59 VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMSL4C N59 CI_h N60 VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMSL4F N60 CLK VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMSLP1 DYN_S_l CLK VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMSLP2 DYN_S_l CLK VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMSLK DYN_S_l S_l VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.0
XMSLN S_l DYN_S_l VGND VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMSLI S_l DYN_S_l VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.95 l=0.15
* rail C_h: S1_h X4_h + CI_h S1_h + X4_h CI_h
XMKH1A DYN_C_h S1_h N61 VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMKH1B N61 X4_h N62 VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMKH1F N62 CLK VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMKH2A DYN_C_h CI_h N63 VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMKH2B N63 S1_h N64 VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMKH2F N64 CLK VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMKH3A DYN_C_h X4_h N65 VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMKH3B N65 CI_h N66 VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMKH3F N66 CLK VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMKHP1 DYN_C_h CLK VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMKHP2 DYN_C_h CLK VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMKHK DYN_C_h C_h VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.0
XMKHN C_h DYN_C_h VGND VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMKHI C_h DYN_C_h VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.95 l=0.15
* rail C_l: S1_l X4_l + CI_l S1_l + X4_l CI_l
XMKL1A DYN_C_l S1_l N67 VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMKL1B N67 X4_l N68 VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMKL1F N68 CLK VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMKL2A DYN_C_l CI_l N69 VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMKL2B N69 S1_l N70 VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMKL2F N70 CLK VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMKL3A DYN_C_l X4_l N71 VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMKL3B N71 CI_l N72 VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMKL3F N72 CLK VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMKLP1 DYN_C_l CLK VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMKLP2 DYN_C_l CLK VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMKLK DYN_C_l C_l VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.0
XMKLN C_l DYN_C_l VGND VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMKLI C_l DYN_C_l VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.95 l=0.15
.ends
