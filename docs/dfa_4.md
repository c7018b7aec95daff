# dfa_4

footed domino cell, 54.28 x 5.44 um (118 sites of the vukka site).

Function: S_h = ((A_h&B_h&CI_h)|(A_h&B_l&CI_l)|(A_l&B_h&CI_l)|(A_l&B_l&CI_h))&CLK, S_l = ((A_h&B_h&CI_l)|(A_h&B_l&CI_h)|(A_l&B_h&CI_h)|(A_l&B_l&CI_l))&CLK, CO_h = ((A_h&B_h)|(A_h&CI_h)|(B_h&CI_h))&CLK, CO_l = ((A_l&B_l)|(A_l&CI_l)|(B_l&CI_l))&CLK (Y is 0 in precharge, CLK low; inputs must rise monotonically in evaluate)

## Pins

| pin | direction | C rise / fall (fF, tt) |
|---|---|---|
| A_h | input | 16.05 / 11.18 |
| A_l | input | 17.81 / 8.34 |
| B_h | input | 14.92 / 13.55 |
| B_l | input | 18.82 / 12.84 |
| CI_h | input | 13.89 / 8.90 |
| CI_l | input | 16.86 / 12.27 |
| CLK | input (clock) | 30.05 / 29.60 |
| S_h | output | |
| S_l | output | |
| CO_h | output | |
| CO_l | output | |
| VGND | supply | |
| VPWR | supply | |

## Devices (cells/dfa_4.cdl)

| name | d g s b | model | W (um) | L (um) | m |
|---|---|---|---|---|---|
| XMSH1A | DYN_S_h CI_h N1 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMSH1B | N1 A_l N2 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMSH1C | N2 B_l N3 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMSH1F | N3 CLK VGND VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMSH2A | DYN_S_h CI_l N4 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMSH2B | N4 A_h N5 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMSH2C | N5 B_l N6 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMSH2F | N6 CLK VGND VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMSH3A | DYN_S_h CI_l N7 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMSH3B | N7 A_l N8 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMSH3C | N8 B_h N9 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMSH3F | N9 CLK VGND VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMSH4A | DYN_S_h CI_h N10 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMSH4B | N10 A_h N11 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMSH4C | N11 B_h N12 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMSH4F | N12 CLK VGND VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMSHP1 | DYN_S_h CLK VPWR VPWR | pfet_01v8 | 0.42 | 0.15 | 1 |
| XMSHP2 | DYN_S_h CLK VPWR VPWR | pfet_01v8 | 0.42 | 0.15 | 1 |
| XMSHK | DYN_S_h S_h VPWR VPWR | pfet_01v8_hvt | 0.42 | 1 | 1 |
| XMSHN | S_h DYN_S_h VGND VGND | nfet_01v8 | 0.84 | 0.15 | 1 |
| XMSHI | S_h DYN_S_h VPWR VPWR | pfet_01v8 | 1.95 | 0.15 | 1 |
| XMSL1A | DYN_S_l CI_l N13 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMSL1B | N13 A_l N14 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMSL1C | N14 B_l N15 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMSL1F | N15 CLK VGND VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMSL2A | DYN_S_l CI_h N16 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMSL2B | N16 A_h N17 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMSL2C | N17 B_l N18 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMSL2F | N18 CLK VGND VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMSL3A | DYN_S_l CI_h N19 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMSL3B | N19 A_l N20 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMSL3C | N20 B_h N21 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMSL3F | N21 CLK VGND VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMSL4A | DYN_S_l CI_l N22 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMSL4B | N22 A_h N23 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMSL4C | N23 B_h N24 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMSL4F | N24 CLK VGND VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMSLP1 | DYN_S_l CLK VPWR VPWR | pfet_01v8 | 0.42 | 0.15 | 1 |
| XMSLP2 | DYN_S_l CLK VPWR VPWR | pfet_01v8 | 0.42 | 0.15 | 1 |
| XMSLK | DYN_S_l S_l VPWR VPWR | pfet_01v8_hvt | 0.42 | 1 | 1 |
| XMSLN | S_l DYN_S_l VGND VGND | nfet_01v8 | 0.84 | 0.15 | 1 |
| XMSLI | S_l DYN_S_l VPWR VPWR | pfet_01v8 | 1.95 | 0.15 | 1 |
| XMCH1A | DYN_CO_h CI_h N25 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMCH1B | N25 A_h N26 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMCH1F | N26 CLK VGND VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMCH2A | DYN_CO_h B_h N27 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMCH2B | N27 CI_h N28 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMCH2F | N28 CLK VGND VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMCH3A | DYN_CO_h A_h N29 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMCH3B | N29 B_h N30 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMCH3F | N30 CLK VGND VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMCHP1 | DYN_CO_h CLK VPWR VPWR | pfet_01v8 | 0.42 | 0.15 | 1 |
| XMCHP2 | DYN_CO_h CLK VPWR VPWR | pfet_01v8 | 0.42 | 0.15 | 1 |
| XMCHK | DYN_CO_h CO_h VPWR VPWR | pfet_01v8_hvt | 0.42 | 1 | 1 |
| XMCHN | CO_h DYN_CO_h VGND VGND | nfet_01v8 | 0.84 | 0.15 | 1 |
| XMCHI | CO_h DYN_CO_h VPWR VPWR | pfet_01v8 | 1.95 | 0.15 | 1 |
| XMCL1A | DYN_CO_l CI_l N31 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMCL1B | N31 A_l N32 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMCL1F | N32 CLK VGND VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMCL2A | DYN_CO_l B_l N33 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMCL2B | N33 CI_l N34 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMCL2F | N34 CLK VGND VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMCL3A | DYN_CO_l A_l N35 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMCL3B | N35 B_l N36 VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMCL3F | N36 CLK VGND VGND | nfet_01v8_lvt | 0.84 | 0.15 | 1 |
| XMCLP1 | DYN_CO_l CLK VPWR VPWR | pfet_01v8 | 0.42 | 0.15 | 1 |
| XMCLP2 | DYN_CO_l CLK VPWR VPWR | pfet_01v8 | 0.42 | 0.15 | 1 |
| XMCLK | DYN_CO_l CO_l VPWR VPWR | pfet_01v8_hvt | 0.42 | 1 | 1 |
| XMCLN | CO_l DYN_CO_l VGND VGND | nfet_01v8 | 0.84 | 0.15 | 1 |
| XMCLI | CO_l DYN_CO_l VPWR VPWR | pfet_01v8 | 1.95 | 0.15 | 1 |

Layout picture: `build/datasheet/dfa_4.png` (generated by `vukka datasheet dfa_4`).

## Timing and energy

At input slew 0.053 ns and load 4.18 fF (delays 50-50 %, transitions 20-80 %, internal energy per edge); full tables in lib/vukka__<corner>.lib.

| corner | arc | delay (ps) | transition (ps) | energy (fJ) |
|---|---|---|---|---|
| tt_025C_1v80 | CLK rise -> S_h rise (evaluate) | 175.0 | 67.5 | 1.90 |
| tt_025C_1v80 | CLK rise -> CO_l rise (evaluate) | 131.4 | 54.6 | -0.28 |
| tt_025C_1v80 | CLK rise -> S_l rise (evaluate) | 176.2 | 68.5 | 2.44 |
| tt_025C_1v80 | CLK rise -> CO_h rise (evaluate) | 133.0 | 55.6 | 0.45 |
| tt_025C_1v80 | A_h rise -> S_l rise (data) | 165.3 | 68.1 | 22.10 |
| tt_025C_1v80 | A_h rise -> CO_h rise (data) | 123.6 | 55.3 | 20.10 |
| tt_025C_1v80 | CLK fall -> S_l fall (precharge) | 166.1 | 51.2 | 60.58 |
| tt_025C_1v80 | CLK fall -> CO_h fall (precharge) | 146.2 | 45.7 | 53.78 |
| tt_025C_1v80 | A_h rise -> S_h rise (data) | 164.2 | 67.5 | 21.60 |
| tt_025C_1v80 | CLK fall -> S_h fall (precharge) | 165.7 | 50.6 | 60.24 |
| tt_025C_1v80 | A_l rise -> S_h rise (data) | 163.6 | 67.4 | 21.63 |
| tt_025C_1v80 | A_l rise -> CO_l rise (data) | 122.0 | 54.4 | 19.56 |
| tt_025C_1v80 | CLK fall -> CO_l fall (precharge) | 143.9 | 44.8 | 52.68 |
| tt_025C_1v80 | A_l rise -> S_l rise (data) | 164.8 | 68.2 | 22.09 |
| tt_025C_1v80 | B_h rise -> S_l rise (data) | 171.6 | 68.6 | 21.32 |
| tt_025C_1v80 | B_h rise -> CO_h rise (data) | 124.3 | 55.4 | 19.35 |
| tt_025C_1v80 | B_h rise -> S_h rise (data) | 169.9 | 67.9 | 20.87 |
| tt_025C_1v80 | B_l rise -> S_h rise (data) | 169.4 | 67.5 | 21.52 |
| tt_025C_1v80 | B_l rise -> CO_l rise (data) | 121.9 | 54.1 | 19.50 |
| tt_025C_1v80 | B_l rise -> S_l rise (data) | 170.6 | 68.1 | 21.98 |
| tt_025C_1v80 | CI_h rise -> S_l rise (data) | 147.3 | 68.0 | 22.04 |
| tt_025C_1v80 | CI_h rise -> CO_h rise (data) | 122.9 | 55.0 | 20.10 |
| tt_025C_1v80 | CI_h rise -> S_h rise (data) | 146.0 | 67.2 | 21.57 |
| tt_025C_1v80 | CI_l rise -> S_h rise (data) | 147.6 | 67.5 | 21.26 |
| tt_025C_1v80 | CI_l rise -> CO_l rise (data) | 122.4 | 54.4 | 19.26 |
| tt_025C_1v80 | CI_l rise -> S_l rise (data) | 148.6 | 67.7 | 21.76 |
| ss_100C_1v60 | CLK rise -> S_h rise (evaluate) | 280.5 | 100.2 | 1.78 |
| ss_100C_1v60 | CLK rise -> CO_l rise (evaluate) | 204.0 | 78.6 | 0.28 |
| ss_100C_1v60 | CLK rise -> S_l rise (evaluate) | 282.1 | 100.6 | 2.19 |
| ss_100C_1v60 | CLK rise -> CO_h rise (evaluate) | 206.7 | 80.0 | 0.74 |
| ss_100C_1v60 | A_h rise -> S_l rise (data) | 259.9 | 100.5 | 17.71 |
| ss_100C_1v60 | A_h rise -> CO_h rise (data) | 186.4 | 79.1 | 16.23 |
| ss_100C_1v60 | CLK fall -> S_l fall (precharge) | 241.3 | 76.5 | 48.39 |
| ss_100C_1v60 | CLK fall -> CO_h fall (precharge) | 212.0 | 69.1 | 42.99 |
| ss_100C_1v60 | A_h rise -> S_h rise (data) | 257.8 | 99.7 | 17.32 |
| ss_100C_1v60 | CLK fall -> S_h fall (precharge) | 240.6 | 76.0 | 48.14 |
| ss_100C_1v60 | A_l rise -> S_h rise (data) | 256.7 | 99.6 | 17.36 |
| ss_100C_1v60 | A_l rise -> CO_l rise (data) | 183.0 | 78.5 | 15.75 |
| ss_100C_1v60 | CLK fall -> CO_l fall (precharge) | 208.5 | 67.8 | 42.12 |
| ss_100C_1v60 | A_l rise -> S_l rise (data) | 258.8 | 100.5 | 17.71 |
| ss_100C_1v60 | B_h rise -> S_l rise (data) | 271.9 | 100.7 | 17.12 |
| ss_100C_1v60 | B_h rise -> CO_h rise (data) | 186.6 | 80.0 | 15.64 |
| ss_100C_1v60 | B_h rise -> S_h rise (data) | 269.0 | 99.6 | 16.77 |
| ss_100C_1v60 | B_l rise -> S_h rise (data) | 268.2 | 99.5 | 17.26 |
| ss_100C_1v60 | B_l rise -> CO_l rise (data) | 183.9 | 77.3 | 15.62 |
| ss_100C_1v60 | B_l rise -> S_l rise (data) | 270.2 | 100.5 | 17.62 |
| ss_100C_1v60 | CI_h rise -> S_l rise (data) | 224.5 | 99.0 | 17.71 |
| ss_100C_1v60 | CI_h rise -> CO_h rise (data) | 185.3 | 79.2 | 16.24 |
| ss_100C_1v60 | CI_h rise -> S_h rise (data) | 222.5 | 98.5 | 17.32 |
| ss_100C_1v60 | CI_l rise -> S_h rise (data) | 225.4 | 98.6 | 17.12 |
| ss_100C_1v60 | CI_l rise -> CO_l rise (data) | 184.0 | 78.5 | 15.53 |
| ss_100C_1v60 | CI_l rise -> S_l rise (data) | 226.8 | 98.9 | 17.51 |
| ff_n40C_1v95 | CLK rise -> S_h rise (evaluate) | 120.9 | 52.0 | 1.67 |
| ff_n40C_1v95 | CLK rise -> CO_l rise (evaluate) | 93.6 | 42.8 | -0.82 |
| ff_n40C_1v95 | CLK rise -> S_l rise (evaluate) | 121.6 | 52.6 | 2.16 |
| ff_n40C_1v95 | CLK rise -> CO_h rise (evaluate) | 94.9 | 43.6 | -0.53 |
| ff_n40C_1v95 | A_h rise -> S_l rise (data) | 117.3 | 52.8 | 25.57 |
| ff_n40C_1v95 | A_h rise -> CO_h rise (data) | 90.7 | 43.5 | 23.26 |
| ff_n40C_1v95 | CLK fall -> S_l fall (precharge) | 122.1 | 37.2 | 70.40 |
| ff_n40C_1v95 | CLK fall -> CO_h fall (precharge) | 107.9 | 33.3 | 62.07 |
| ff_n40C_1v95 | A_h rise -> S_h rise (data) | 116.4 | 52.2 | 25.04 |
| ff_n40C_1v95 | CLK fall -> S_h fall (precharge) | 121.7 | 36.9 | 69.45 |
| ff_n40C_1v95 | A_l rise -> S_h rise (data) | 115.9 | 52.1 | 25.07 |
| ff_n40C_1v95 | A_l rise -> CO_l rise (data) | 90.1 | 42.9 | 22.55 |
| ff_n40C_1v95 | CLK fall -> CO_l fall (precharge) | 106.2 | 32.6 | 60.75 |
| ff_n40C_1v95 | A_l rise -> S_l rise (data) | 116.9 | 52.8 | 25.65 |
| ff_n40C_1v95 | B_h rise -> S_l rise (data) | 119.9 | 52.7 | 24.69 |
| ff_n40C_1v95 | B_h rise -> CO_h rise (data) | 91.7 | 43.7 | 22.35 |
| ff_n40C_1v95 | B_h rise -> S_h rise (data) | 118.7 | 52.0 | 24.13 |
| ff_n40C_1v95 | B_l rise -> S_h rise (data) | 118.4 | 52.0 | 24.85 |
| ff_n40C_1v95 | B_l rise -> CO_l rise (data) | 89.5 | 42.7 | 22.33 |
| ff_n40C_1v95 | B_l rise -> S_l rise (data) | 119.3 | 52.6 | 25.38 |
| ff_n40C_1v95 | CI_h rise -> S_l rise (data) | 107.5 | 52.6 | 25.56 |
| ff_n40C_1v95 | CI_h rise -> CO_h rise (data) | 90.3 | 43.5 | 23.27 |
| ff_n40C_1v95 | CI_h rise -> S_h rise (data) | 106.7 | 51.8 | 24.95 |
| ff_n40C_1v95 | CI_l rise -> S_h rise (data) | 107.5 | 52.1 | 24.68 |
| ff_n40C_1v95 | CI_l rise -> CO_l rise (data) | 90.5 | 42.9 | 22.12 |
| ff_n40C_1v95 | CI_l rise -> S_l rise (data) | 108.3 | 52.5 | 25.22 |

Leakage (nW): tt_025C_1v80 39.28, ss_100C_1v60 55.32, ff_n40C_1v95 29.15

## Margins (vukka margin, criteria in vukka/spec.py)

margin PASS | tt: keeper 0.046 fight 0.02 share 0.009 noise dc 0.403 pulse 0.4 | ss: keeper 0.047 fight 0.019 share 0.014 noise dc 0.455 pulse 0.5 | hold holds > 10 us (no keeper: 1.95 V at end)
