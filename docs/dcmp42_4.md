# dcmp42_4

footed domino cell, 106.72 x 5.44 um (232 sites of the vukka site).

Function: S_h = ((CI_h&X1_h&X2_h&X3_h&X4_h)|(CI_h&X1_h&X2_h&X3_l&X4_l)|(CI_h&X1_h&X2_l&X3_h&X4_l)|(CI_h&X1_h&X2_l&X3_l&X4_h)|(CI_h&X1_l&X2_h&X3_h&X4_l)|(CI_h&X1_l&X2_h&X3_l&X4_h)|(CI_h&X1_l&X2_l&X3_h&X4_h)|(CI_h&X1_l&X2_l&X3_l&X4_l)|(CI_l&X1_h&X2_h&X3_h&X4_l)|(CI_l&X1_h&X2_h&X3_l&X4_h)|(CI_l&X1_h&X2_l&X3_h&X4_h)|(CI_l&X1_h&X2_l&X3_l&X4_l)|(CI_l&X1_l&X2_h&X3_h&X4_h)|(CI_l&X1_l&X2_h&X3_l&X4_l)|(CI_l&X1_l&X2_l&X3_h&X4_l)|(CI_l&X1_l&X2_l&X3_l&X4_h))&CLK, S_l = ((CI_h&X1_h&X2_h&X3_h&X4_l)|(CI_h&X1_h&X2_h&X3_l&X4_h)|(CI_h&X1_h&X2_l&X3_h&X4_h)|(CI_h&X1_h&X2_l&X3_l&X4_l)|(CI_h&X1_l&X2_h&X3_h&X4_h)|(CI_h&X1_l&X2_h&X3_l&X4_l)|(CI_h&X1_l&X2_l&X3_h&X4_l)|(CI_h&X1_l&X2_l&X3_l&X4_h)|(CI_l&X1_h&X2_h&X3_h&X4_h)|(CI_l&X1_h&X2_h&X3_l&X4_l)|(CI_l&X1_h&X2_l&X3_h&X4_l)|(CI_l&X1_h&X2_l&X3_l&X4_h)|(CI_l&X1_l&X2_h&X3_h&X4_l)|(CI_l&X1_l&X2_h&X3_l&X4_h)|(CI_l&X1_l&X2_l&X3_h&X4_h)|(CI_l&X1_l&X2_l&X3_l&X4_l))&CLK, C_h = ((CI_h&X1_h&X2_h&X3_h)|(CI_h&X1_h&X2_l&X3_l)|(CI_h&X1_l&X2_h&X3_l)|(CI_h&X1_l&X2_l&X3_h)|(CI_h&X4_h)|(X1_h&X2_h&X3_h&X4_h)|(X1_h&X2_l&X3_l&X4_h)|(X1_l&X2_h&X3_l&X4_h)|(X1_l&X2_l&X3_h&X4_h))&CLK, C_l = ((CI_l&X1_h&X2_h&X3_l)|(CI_l&X1_h&X2_l&X3_h)|(CI_l&X1_l&X2_h&X3_h)|(CI_l&X1_l&X2_l&X3_l)|(CI_l&X4_l)|(X1_h&X2_h&X3_l&X4_l)|(X1_h&X2_l&X3_h&X4_l)|(X1_l&X2_h&X3_h&X4_l)|(X1_l&X2_l&X3_l&X4_l))&CLK, CO_h = ((X1_h&X2_h)|(X1_h&X3_h)|(X2_h&X3_h))&CLK, CO_l = ((X1_l&X2_l)|(X1_l&X3_l)|(X2_l&X3_l))&CLK (Y is 0 in precharge, CLK low; inputs must rise monotonically in evaluate)

## Pins

| pin | direction | C rise / fall (fF, tt) |
|---|---|---|
| X1_h | input | 18.03 / 12.24 |
| X1_l | input | 16.01 / 11.88 |
| X2_h | input | 18.50 / 17.06 |
| X2_l | input | 14.16 / 10.47 |
| X3_h | input | 15.32 / 13.84 |
| X3_l | input | 16.55 / 8.10 |
| X4_h | input | 15.83 / 11.76 |
| X4_l | input | 15.90 / 14.72 |
| CI_h | input | 16.26 / 11.96 |
| CI_l | input | 18.65 / 14.04 |
| CLK | input (clock) | 61.41 / 60.39 |
| S_h | output | |
| S_l | output | |
| C_h | output | |
| C_l | output | |
| CO_h | output | |
| CO_l | output | |
| VGND | supply | |
| VPWR | supply | |

## Devices (cells/dcmp42_4.cdl)

| name | d g s b | model | W (um) | L (um) | m |
|---|---|---|---|---|---|
| XMCH1A | DYN_CO_h X3_h N1 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMCH1B | N1 X1_h N2 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMCH1F | N2 CLK VGND VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMCH2A | DYN_CO_h X2_h N3 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMCH2B | N3 X3_h N4 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMCH2F | N4 CLK VGND VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMCH3A | DYN_CO_h X1_h N5 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMCH3B | N5 X2_h N6 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMCH3F | N6 CLK VGND VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMCHP1 | DYN_CO_h CLK VPWR VPWR | pfet_01v8 | 0.42 | 0.15 | 1 |
| XMCHP2 | DYN_CO_h CLK VPWR VPWR | pfet_01v8 | 0.42 | 0.15 | 1 |
| XMCHK | DYN_CO_h CO_h VPWR VPWR | pfet_01v8_hvt | 0.42 | 1 | 1 |
| XMCHN | CO_h DYN_CO_h VGND VGND | nfet_01v8 | 0.84 | 0.15 | 1 |
| XMCHI | CO_h DYN_CO_h VPWR VPWR | pfet_01v8 | 1.95 | 0.15 | 1 |
| XMCL1A | DYN_CO_l X3_l N7 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMCL1B | N7 X1_l N8 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMCL1F | N8 CLK VGND VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMCL2A | DYN_CO_l X2_l N9 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMCL2B | N9 X3_l N10 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMCL2F | N10 CLK VGND VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMCL3A | DYN_CO_l X1_l N11 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMCL3B | N11 X2_l N12 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMCL3F | N12 CLK VGND VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMCLP1 | DYN_CO_l CLK VPWR VPWR | pfet_01v8 | 0.42 | 0.15 | 1 |
| XMCLP2 | DYN_CO_l CLK VPWR VPWR | pfet_01v8 | 0.42 | 0.15 | 1 |
| XMCLK | DYN_CO_l CO_l VPWR VPWR | pfet_01v8_hvt | 0.42 | 1 | 1 |
| XMCLN | CO_l DYN_CO_l VGND VGND | nfet_01v8 | 0.84 | 0.15 | 1 |
| XMCLI | CO_l DYN_CO_l VPWR VPWR | pfet_01v8 | 1.95 | 0.15 | 1 |
| XMIH1A | DYN_S1_h X3_h N13 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMIH1B | N13 X1_l N14 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMIH1C | N14 X2_l N15 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMIH1F | N15 CLK VGND VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMIH2A | DYN_S1_h X3_l N16 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMIH2B | N16 X1_h N17 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMIH2C | N17 X2_l N18 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMIH2F | N18 CLK VGND VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMIH3A | DYN_S1_h X3_l N19 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMIH3B | N19 X1_l N20 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMIH3C | N20 X2_h N21 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMIH3F | N21 CLK VGND VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMIH4A | DYN_S1_h X3_h N22 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMIH4B | N22 X1_h N23 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMIH4C | N23 X2_h N24 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMIH4F | N24 CLK VGND VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMIHP1 | DYN_S1_h CLK VPWR VPWR | pfet_01v8 | 0.42 | 0.15 | 1 |
| XMIHP2 | DYN_S1_h CLK VPWR VPWR | pfet_01v8 | 0.42 | 0.15 | 1 |
| XMIHK | DYN_S1_h S1_h VPWR VPWR | pfet_01v8_hvt | 0.42 | 1 | 1 |
| XMIHN | S1_h DYN_S1_h VGND VGND | nfet_01v8 | 0.84 | 0.15 | 1 |
| XMIHI | S1_h DYN_S1_h VPWR VPWR | pfet_01v8 | 1.95 | 0.15 | 1 |
| XMIL1A | DYN_S1_l X3_l N25 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMIL1B | N25 X1_l N26 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMIL1C | N26 X2_l N27 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMIL1F | N27 CLK VGND VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMIL2A | DYN_S1_l X3_h N28 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMIL2B | N28 X1_h N29 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMIL2C | N29 X2_l N30 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMIL2F | N30 CLK VGND VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMIL3A | DYN_S1_l X3_h N31 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMIL3B | N31 X1_l N32 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMIL3C | N32 X2_h N33 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMIL3F | N33 CLK VGND VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMIL4A | DYN_S1_l X3_l N34 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMIL4B | N34 X1_h N35 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMIL4C | N35 X2_h N36 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMIL4F | N36 CLK VGND VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMILP1 | DYN_S1_l CLK VPWR VPWR | pfet_01v8 | 0.42 | 0.15 | 1 |
| XMILP2 | DYN_S1_l CLK VPWR VPWR | pfet_01v8 | 0.42 | 0.15 | 1 |
| XMILK | DYN_S1_l S1_l VPWR VPWR | pfet_01v8_hvt | 0.42 | 1 | 1 |
| XMILN | S1_l DYN_S1_l VGND VGND | nfet_01v8 | 0.84 | 0.15 | 1 |
| XMILI | S1_l DYN_S1_l VPWR VPWR | pfet_01v8 | 1.95 | 0.15 | 1 |
| XMSH1A | DYN_S_h S1_h N37 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMSH1B | N37 X4_l N38 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMSH1C | N38 CI_l N39 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMSH1F | N39 CLK VGND VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMSH2A | DYN_S_h S1_l N40 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMSH2B | N40 X4_h N41 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMSH2C | N41 CI_l N42 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMSH2F | N42 CLK VGND VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMSH3A | DYN_S_h S1_l N43 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMSH3B | N43 X4_l N44 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMSH3C | N44 CI_h N45 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMSH3F | N45 CLK VGND VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMSH4A | DYN_S_h S1_h N46 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMSH4B | N46 X4_h N47 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMSH4C | N47 CI_h N48 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMSH4F | N48 CLK VGND VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMSHP1 | DYN_S_h CLK VPWR VPWR | pfet_01v8 | 0.42 | 0.15 | 1 |
| XMSHP2 | DYN_S_h CLK VPWR VPWR | pfet_01v8 | 0.42 | 0.15 | 1 |
| XMSHK | DYN_S_h S_h VPWR VPWR | pfet_01v8_hvt | 0.42 | 1 | 1 |
| XMSHN | S_h DYN_S_h VGND VGND | nfet_01v8 | 0.84 | 0.15 | 1 |
| XMSHI | S_h DYN_S_h VPWR VPWR | pfet_01v8 | 1.95 | 0.15 | 1 |
| XMSL1A | DYN_S_l S1_l N49 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMSL1B | N49 X4_l N50 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMSL1C | N50 CI_l N51 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMSL1F | N51 CLK VGND VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMSL2A | DYN_S_l S1_h N52 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMSL2B | N52 X4_h N53 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMSL2C | N53 CI_l N54 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMSL2F | N54 CLK VGND VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMSL3A | DYN_S_l S1_h N55 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMSL3B | N55 X4_l N56 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMSL3C | N56 CI_h N57 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMSL3F | N57 CLK VGND VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMSL4A | DYN_S_l S1_l N58 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMSL4B | N58 X4_h N59 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMSL4C | N59 CI_h N60 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMSL4F | N60 CLK VGND VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMSLP1 | DYN_S_l CLK VPWR VPWR | pfet_01v8 | 0.42 | 0.15 | 1 |
| XMSLP2 | DYN_S_l CLK VPWR VPWR | pfet_01v8 | 0.42 | 0.15 | 1 |
| XMSLK | DYN_S_l S_l VPWR VPWR | pfet_01v8_hvt | 0.42 | 1 | 1 |
| XMSLN | S_l DYN_S_l VGND VGND | nfet_01v8 | 0.84 | 0.15 | 1 |
| XMSLI | S_l DYN_S_l VPWR VPWR | pfet_01v8 | 1.95 | 0.15 | 1 |
| XMKH1A | DYN_C_h S1_h N61 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMKH1B | N61 X4_h N62 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMKH1F | N62 CLK VGND VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMKH2A | DYN_C_h CI_h N63 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMKH2B | N63 S1_h N64 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMKH2F | N64 CLK VGND VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMKH3A | DYN_C_h X4_h N65 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMKH3B | N65 CI_h N66 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMKH3F | N66 CLK VGND VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMKHP1 | DYN_C_h CLK VPWR VPWR | pfet_01v8 | 0.42 | 0.15 | 1 |
| XMKHP2 | DYN_C_h CLK VPWR VPWR | pfet_01v8 | 0.42 | 0.15 | 1 |
| XMKHK | DYN_C_h C_h VPWR VPWR | pfet_01v8_hvt | 0.42 | 1 | 1 |
| XMKHN | C_h DYN_C_h VGND VGND | nfet_01v8 | 0.84 | 0.15 | 1 |
| XMKHI | C_h DYN_C_h VPWR VPWR | pfet_01v8 | 1.95 | 0.15 | 1 |
| XMKL1A | DYN_C_l S1_l N67 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMKL1B | N67 X4_l N68 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMKL1F | N68 CLK VGND VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMKL2A | DYN_C_l CI_l N69 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMKL2B | N69 S1_l N70 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMKL2F | N70 CLK VGND VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMKL3A | DYN_C_l X4_l N71 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMKL3B | N71 CI_l N72 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMKL3F | N72 CLK VGND VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMKLP1 | DYN_C_l CLK VPWR VPWR | pfet_01v8 | 0.42 | 0.15 | 1 |
| XMKLP2 | DYN_C_l CLK VPWR VPWR | pfet_01v8 | 0.42 | 0.15 | 1 |
| XMKLK | DYN_C_l C_l VPWR VPWR | pfet_01v8_hvt | 0.42 | 1 | 1 |
| XMKLN | C_l DYN_C_l VGND VGND | nfet_01v8 | 0.84 | 0.15 | 1 |
| XMKLI | C_l DYN_C_l VPWR VPWR | pfet_01v8 | 1.95 | 0.15 | 1 |

Layout picture: `build/datasheet/dcmp42_4.png` (generated by `vukka datasheet dcmp42_4`).

## Timing and energy

At input slew 0.053 ns and load 4.18 fF (delays 50-50 %, transitions 20-80 %, internal energy per edge); full tables in lib/vukka__<corner>.lib.

| corner | arc | delay (ps) | transition (ps) | energy (fJ) |
|---|---|---|---|---|
| tt_025C_1v80 | CLK rise -> S_h rise (evaluate) | 392.8 | 69.8 | 53.86 |
| tt_025C_1v80 | CLK rise -> C_l rise (evaluate) | 131.1 | 54.2 | -21.62 |
| tt_025C_1v80 | CLK rise -> CO_l rise (evaluate) | 133.3 | 55.5 | -18.16 |
| tt_025C_1v80 | CLK rise -> S_l rise (evaluate) | 393.2 | 69.9 | 53.27 |
| tt_025C_1v80 | CLK rise -> C_h rise (evaluate) | 360.5 | 56.9 | 54.35 |
| tt_025C_1v80 | CLK rise -> CO_h rise (evaluate) | 131.6 | 54.5 | -18.80 |
| tt_025C_1v80 | X1_h rise -> S_h rise (data) | 378.7 | 69.5 | 101.60 |
| tt_025C_1v80 | X1_h rise -> C_l rise (data) | 349.7 | 55.9 | 97.00 |
| tt_025C_1v80 | X1_h rise -> CO_h rise (data) | 121.6 | 54.4 | 19.65 |
| tt_025C_1v80 | CLK fall -> S_h fall (precharge) | 188.6 | 54.7 | 133.85 |
| tt_025C_1v80 | CLK fall -> C_l fall (precharge) | 155.8 | 46.8 | 120.95 |
| tt_025C_1v80 | CLK fall -> CO_h fall (precharge) | 144.0 | 45.0 | 71.69 |
| tt_025C_1v80 | X1_h rise -> S_l rise (data) | 385.6 | 70.0 | 98.60 |
| tt_025C_1v80 | X1_h rise -> C_h rise (data) | 352.5 | 57.5 | 96.41 |
| tt_025C_1v80 | CLK fall -> S_l fall (precharge) | 189.7 | 55.2 | 140.36 |
| tt_025C_1v80 | CLK fall -> C_h fall (precharge) | 154.8 | 47.7 | 127.41 |
| tt_025C_1v80 | X1_l rise -> S_l rise (data) | 385.9 | 69.9 | 99.74 |
| tt_025C_1v80 | X1_l rise -> C_h rise (data) | 353.0 | 57.5 | 96.49 |
| tt_025C_1v80 | X1_l rise -> CO_l rise (data) | 124.4 | 55.6 | 20.07 |
| tt_025C_1v80 | CLK fall -> CO_l fall (precharge) | 146.9 | 45.8 | 72.56 |
| tt_025C_1v80 | X1_l rise -> S_h rise (data) | 385.2 | 69.8 | 101.73 |
| tt_025C_1v80 | X1_l rise -> C_l rise (data) | 350.8 | 56.0 | 96.90 |
| tt_025C_1v80 | X2_h rise -> S_h rise (data) | 389.7 | 70.1 | 100.55 |
| tt_025C_1v80 | X2_h rise -> C_l rise (data) | 355.4 | 56.1 | 96.84 |
| tt_025C_1v80 | X2_h rise -> CO_h rise (data) | 122.3 | 54.6 | 19.50 |
| tt_025C_1v80 | X2_h rise -> S_l rise (data) | 391.3 | 70.1 | 98.79 |
| tt_025C_1v80 | X2_h rise -> C_h rise (data) | 358.2 | 57.5 | 96.56 |
| tt_025C_1v80 | X2_l rise -> S_l rise (data) | 391.9 | 70.1 | 97.97 |
| tt_025C_1v80 | X2_l rise -> C_h rise (data) | 358.8 | 57.5 | 95.94 |
| tt_025C_1v80 | X2_l rise -> CO_l rise (data) | 124.0 | 55.2 | 19.60 |
| tt_025C_1v80 | X2_l rise -> S_h rise (data) | 390.0 | 69.7 | 99.89 |
| tt_025C_1v80 | X2_l rise -> C_l rise (data) | 355.6 | 56.1 | 96.43 |
| tt_025C_1v80 | X3_h rise -> S_h rise (data) | 366.6 | 70.0 | 104.27 |
| tt_025C_1v80 | X3_h rise -> C_l rise (data) | 332.2 | 55.9 | 96.95 |
| tt_025C_1v80 | X3_h rise -> CO_h rise (data) | 121.5 | 54.4 | 19.70 |
| tt_025C_1v80 | X3_h rise -> S_l rise (data) | 367.7 | 70.1 | 97.13 |
| tt_025C_1v80 | X3_h rise -> C_h rise (data) | 334.5 | 57.7 | 96.66 |
| tt_025C_1v80 | X3_l rise -> S_l rise (data) | 368.9 | 70.2 | 102.14 |
| tt_025C_1v80 | X3_l rise -> C_h rise (data) | 335.8 | 57.5 | 96.45 |
| tt_025C_1v80 | X3_l rise -> CO_l rise (data) | 124.0 | 55.2 | 20.10 |
| tt_025C_1v80 | X3_l rise -> S_h rise (data) | 367.5 | 70.1 | 104.06 |
| tt_025C_1v80 | X3_l rise -> C_l rise (data) | 333.2 | 56.0 | 96.93 |
| tt_025C_1v80 | X4_h rise -> S_l rise (data) | 165.8 | 68.6 | 25.97 |
| tt_025C_1v80 | X4_h rise -> C_h rise (data) | 124.1 | 55.6 | 20.57 |
| tt_025C_1v80 | X4_h rise -> S_h rise (data) | 165.4 | 68.7 | 25.74 |
| tt_025C_1v80 | X4_l rise -> S_h rise (data) | 165.3 | 68.6 | 26.20 |
| tt_025C_1v80 | X4_l rise -> C_l rise (data) | 121.7 | 54.3 | 21.11 |
| tt_025C_1v80 | X4_l rise -> S_l rise (data) | 165.5 | 69.0 | 26.32 |
| tt_025C_1v80 | CI_h rise -> S_l rise (data) | 168.8 | 68.4 | 17.31 |
| tt_025C_1v80 | CI_h rise -> C_h rise (data) | 123.9 | 55.1 | 20.30 |
| tt_025C_1v80 | CI_h rise -> S_h rise (data) | 168.5 | 68.7 | 17.25 |
| tt_025C_1v80 | CI_l rise -> S_h rise (data) | 170.5 | 68.7 | 25.24 |
| tt_025C_1v80 | CI_l rise -> C_l rise (data) | 121.7 | 54.4 | 20.10 |
| tt_025C_1v80 | CI_l rise -> S_l rise (data) | 170.7 | 68.8 | 25.26 |
| ss_100C_1v60 | CLK rise -> S_h rise (evaluate) | 621.0 | 101.4 | 42.58 |
| ss_100C_1v60 | CLK rise -> C_l rise (evaluate) | 203.6 | 78.5 | -16.84 |
| ss_100C_1v60 | CLK rise -> CO_l rise (evaluate) | 206.9 | 80.0 | -14.08 |
| ss_100C_1v60 | CLK rise -> S_l rise (evaluate) | 621.7 | 101.4 | 42.05 |
| ss_100C_1v60 | CLK rise -> C_h rise (evaluate) | 569.4 | 80.6 | 43.30 |
| ss_100C_1v60 | CLK rise -> CO_h rise (evaluate) | 204.4 | 78.6 | -14.47 |
| ss_100C_1v60 | X1_h rise -> S_h rise (data) | 592.6 | 101.4 | 80.52 |
| ss_100C_1v60 | X1_h rise -> C_l rise (data) | 544.4 | 80.4 | 76.63 |
| ss_100C_1v60 | X1_h rise -> CO_h rise (data) | 183.3 | 78.0 | 15.80 |
| ss_100C_1v60 | CLK fall -> S_h fall (precharge) | 274.8 | 81.4 | 107.03 |
| ss_100C_1v60 | CLK fall -> C_l fall (precharge) | 226.3 | 69.7 | 96.18 |
| ss_100C_1v60 | CLK fall -> CO_h fall (precharge) | 208.7 | 67.8 | 57.19 |
| ss_100C_1v60 | X1_h rise -> S_l rise (data) | 604.5 | 101.6 | 77.97 |
| ss_100C_1v60 | X1_h rise -> C_h rise (data) | 550.8 | 81.8 | 76.37 |
| ss_100C_1v60 | CLK fall -> S_l fall (precharge) | 276.2 | 81.8 | 112.32 |
| ss_100C_1v60 | CLK fall -> C_h fall (precharge) | 224.2 | 71.2 | 101.37 |
| ss_100C_1v60 | X1_l rise -> S_l rise (data) | 605.7 | 101.9 | 78.92 |
| ss_100C_1v60 | X1_l rise -> C_h rise (data) | 552.1 | 81.8 | 76.27 |
| ss_100C_1v60 | X1_l rise -> CO_l rise (data) | 186.6 | 79.5 | 16.15 |
| ss_100C_1v60 | CLK fall -> CO_l fall (precharge) | 213.1 | 68.9 | 57.81 |
| ss_100C_1v60 | X1_l rise -> S_h rise (data) | 604.4 | 101.7 | 80.72 |
| ss_100C_1v60 | X1_l rise -> C_l rise (data) | 546.7 | 80.4 | 76.57 |
| ss_100C_1v60 | X2_h rise -> S_h rise (data) | 613.5 | 101.7 | 79.68 |
| ss_100C_1v60 | X2_h rise -> C_l rise (data) | 555.7 | 80.4 | 76.53 |
| ss_100C_1v60 | X2_h rise -> CO_h rise (data) | 183.5 | 78.8 | 15.75 |
| ss_100C_1v60 | X2_h rise -> S_l rise (data) | 616.1 | 101.6 | 78.23 |
| ss_100C_1v60 | X2_h rise -> C_h rise (data) | 562.6 | 81.9 | 76.16 |
| ss_100C_1v60 | X2_l rise -> S_l rise (data) | 617.2 | 101.6 | 77.68 |
| ss_100C_1v60 | X2_l rise -> C_h rise (data) | 563.5 | 81.6 | 75.81 |
| ss_100C_1v60 | X2_l rise -> CO_l rise (data) | 187.0 | 78.6 | 15.77 |
| ss_100C_1v60 | X2_l rise -> S_h rise (data) | 613.9 | 101.8 | 79.05 |
| ss_100C_1v60 | X2_l rise -> C_l rise (data) | 556.1 | 80.4 | 76.23 |
| ss_100C_1v60 | X3_h rise -> S_h rise (data) | 567.8 | 101.5 | 83.24 |
| ss_100C_1v60 | X3_h rise -> C_l rise (data) | 510.0 | 80.6 | 76.54 |
| ss_100C_1v60 | X3_h rise -> CO_h rise (data) | 183.2 | 77.9 | 15.83 |
| ss_100C_1v60 | X3_h rise -> S_l rise (data) | 569.6 | 101.7 | 76.83 |
| ss_100C_1v60 | X3_h rise -> C_h rise (data) | 516.1 | 82.2 | 76.51 |
| ss_100C_1v60 | X3_l rise -> S_l rise (data) | 572.2 | 101.4 | 81.40 |
| ss_100C_1v60 | X3_l rise -> C_h rise (data) | 518.6 | 82.1 | 76.32 |
| ss_100C_1v60 | X3_l rise -> CO_l rise (data) | 186.0 | 79.7 | 16.20 |
| ss_100C_1v60 | X3_l rise -> S_h rise (data) | 569.6 | 101.8 | 82.88 |
| ss_100C_1v60 | X3_l rise -> C_l rise (data) | 511.6 | 80.4 | 76.66 |
| ss_100C_1v60 | X4_h rise -> S_l rise (data) | 260.2 | 101.3 | 20.77 |
| ss_100C_1v60 | X4_h rise -> C_h rise (data) | 186.3 | 79.9 | 16.76 |
| ss_100C_1v60 | X4_h rise -> S_h rise (data) | 259.9 | 100.9 | 20.45 |
| ss_100C_1v60 | X4_l rise -> S_h rise (data) | 259.5 | 101.5 | 20.82 |
| ss_100C_1v60 | X4_l rise -> C_l rise (data) | 183.4 | 77.3 | 16.80 |
| ss_100C_1v60 | X4_l rise -> S_l rise (data) | 259.9 | 101.6 | 20.90 |
| ss_100C_1v60 | CI_h rise -> S_l rise (data) | 267.7 | 101.1 | 13.76 |
| ss_100C_1v60 | CI_h rise -> C_h rise (data) | 186.8 | 79.3 | 16.44 |
| ss_100C_1v60 | CI_h rise -> S_h rise (data) | 266.9 | 101.0 | 13.72 |
| ss_100C_1v60 | CI_l rise -> S_h rise (data) | 269.8 | 101.4 | 20.00 |
| ss_100C_1v60 | CI_l rise -> C_l rise (data) | 182.3 | 78.5 | 16.07 |
| ss_100C_1v60 | CI_l rise -> S_l rise (data) | 270.2 | 101.1 | 20.03 |
| ff_n40C_1v95 | CLK rise -> S_h rise (evaluate) | 276.8 | 54.1 | 62.09 |
| ff_n40C_1v95 | CLK rise -> C_l rise (evaluate) | 93.4 | 42.8 | -26.84 |
| ff_n40C_1v95 | CLK rise -> CO_l rise (evaluate) | 94.9 | 43.6 | -22.43 |
| ff_n40C_1v95 | CLK rise -> S_l rise (evaluate) | 277.1 | 54.1 | 62.47 |
| ff_n40C_1v95 | CLK rise -> C_h rise (evaluate) | 254.8 | 45.1 | 64.79 |
| ff_n40C_1v95 | CLK rise -> CO_h rise (evaluate) | 93.7 | 42.9 | -22.56 |
| ff_n40C_1v95 | X1_h rise -> S_h rise (data) | 270.8 | 54.2 | 119.23 |
| ff_n40C_1v95 | X1_h rise -> C_l rise (data) | 251.4 | 44.1 | 114.06 |
| ff_n40C_1v95 | X1_h rise -> CO_h rise (data) | 89.3 | 42.9 | 22.61 |
| ff_n40C_1v95 | CLK fall -> S_h fall (precharge) | 137.8 | 40.7 | 154.06 |
| ff_n40C_1v95 | CLK fall -> C_l fall (precharge) | 114.7 | 34.2 | 140.76 |
| ff_n40C_1v95 | CLK fall -> CO_h fall (precharge) | 106.2 | 32.9 | 83.74 |
| ff_n40C_1v95 | X1_h rise -> S_l rise (data) | 275.1 | 54.4 | 115.63 |
| ff_n40C_1v95 | X1_h rise -> C_h rise (data) | 252.4 | 45.5 | 113.10 |
| ff_n40C_1v95 | CLK fall -> S_l fall (precharge) | 138.6 | 40.8 | 162.63 |
| ff_n40C_1v95 | CLK fall -> C_h fall (precharge) | 114.0 | 35.0 | 147.38 |
| ff_n40C_1v95 | X1_l rise -> S_l rise (data) | 275.4 | 54.3 | 116.90 |
| ff_n40C_1v95 | X1_l rise -> C_h rise (data) | 252.8 | 45.5 | 113.26 |
| ff_n40C_1v95 | X1_l rise -> CO_l rise (data) | 91.7 | 43.7 | 23.04 |
| ff_n40C_1v95 | CLK fall -> CO_l fall (precharge) | 108.2 | 33.3 | 84.00 |
| ff_n40C_1v95 | X1_l rise -> S_h rise (data) | 274.8 | 54.4 | 119.14 |
| ff_n40C_1v95 | X1_l rise -> C_l rise (data) | 252.1 | 44.1 | 113.84 |
| ff_n40C_1v95 | X2_h rise -> S_h rise (data) | 276.5 | 54.3 | 118.11 |
| ff_n40C_1v95 | X2_h rise -> C_l rise (data) | 253.7 | 44.0 | 113.73 |
| ff_n40C_1v95 | X2_h rise -> CO_h rise (data) | 90.3 | 43.0 | 22.51 |
| ff_n40C_1v95 | X2_h rise -> S_l rise (data) | 277.4 | 54.4 | 115.98 |
| ff_n40C_1v95 | X2_h rise -> C_h rise (data) | 254.9 | 45.4 | 113.45 |
| ff_n40C_1v95 | X2_l rise -> S_l rise (data) | 277.7 | 54.1 | 115.08 |
| ff_n40C_1v95 | X2_l rise -> C_h rise (data) | 255.0 | 45.4 | 112.41 |
| ff_n40C_1v95 | X2_l rise -> CO_l rise (data) | 90.9 | 43.6 | 22.59 |
| ff_n40C_1v95 | X2_l rise -> S_h rise (data) | 276.7 | 54.4 | 117.11 |
| ff_n40C_1v95 | X2_l rise -> C_l rise (data) | 253.8 | 44.0 | 113.25 |
| ff_n40C_1v95 | X3_h rise -> S_h rise (data) | 264.8 | 54.4 | 121.56 |
| ff_n40C_1v95 | X3_h rise -> C_l rise (data) | 242.0 | 44.1 | 113.88 |
| ff_n40C_1v95 | X3_h rise -> CO_h rise (data) | 89.2 | 42.8 | 22.59 |
| ff_n40C_1v95 | X3_h rise -> S_l rise (data) | 265.5 | 54.4 | 114.15 |
| ff_n40C_1v95 | X3_h rise -> C_h rise (data) | 242.9 | 45.4 | 113.34 |
| ff_n40C_1v95 | X3_l rise -> S_l rise (data) | 266.1 | 54.4 | 118.98 |
| ff_n40C_1v95 | X3_l rise -> C_h rise (data) | 243.6 | 45.5 | 113.26 |
| ff_n40C_1v95 | X3_l rise -> CO_l rise (data) | 91.6 | 43.7 | 23.08 |
| ff_n40C_1v95 | X3_l rise -> S_h rise (data) | 265.3 | 54.1 | 121.25 |
| ff_n40C_1v95 | X3_l rise -> C_l rise (data) | 242.5 | 44.0 | 113.91 |
| ff_n40C_1v95 | X4_h rise -> S_l rise (data) | 117.5 | 53.0 | 30.41 |
| ff_n40C_1v95 | X4_h rise -> C_h rise (data) | 91.5 | 43.7 | 23.66 |
| ff_n40C_1v95 | X4_h rise -> S_h rise (data) | 117.3 | 52.8 | 30.21 |
| ff_n40C_1v95 | X4_l rise -> S_h rise (data) | 117.1 | 52.8 | 30.82 |
| ff_n40C_1v95 | X4_l rise -> C_l rise (data) | 89.3 | 42.7 | 24.47 |
| ff_n40C_1v95 | X4_l rise -> S_l rise (data) | 117.4 | 52.8 | 30.88 |
| ff_n40C_1v95 | CI_h rise -> S_l rise (data) | 118.4 | 52.6 | 20.27 |
| ff_n40C_1v95 | CI_h rise -> C_h rise (data) | 91.0 | 43.7 | 23.28 |
| ff_n40C_1v95 | CI_h rise -> S_h rise (data) | 118.1 | 52.5 | 20.28 |
| ff_n40C_1v95 | CI_l rise -> S_h rise (data) | 119.2 | 52.8 | 29.61 |
| ff_n40C_1v95 | CI_l rise -> C_l rise (data) | 89.8 | 42.9 | 23.24 |
| ff_n40C_1v95 | CI_l rise -> S_l rise (data) | 119.4 | 52.7 | 29.64 |

Leakage (nW): tt_025C_1v80 54.60, ss_100C_1v60 80.87, ff_n40C_1v95 38.93

## Margins (vukka margin, criteria in vukka/spec.py)

margin PASS | tt: keeper 0.046 fight 0.02 share 0.046 noise dc 0.403 pulse 0.4 | ss: keeper 0.047 fight 0.019 share 0.064 noise dc 0.455 pulse 0.5 | hold holds > 10 us (no keeper: 1.95 V at end)
