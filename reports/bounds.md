# Bounds of the domino cells (vukka/bounds.py)

At ss (footed hold: every Liberty corner), on the Magic-extracted (C) netlists; criteria in vukka/spec.py MARGIN. Enforced: keeper current <= 0.12 of the weakest pull-down path's (worst rail); dynamic node to 90% VDD within 385 ps of CLK's fall at the largest Liberty load; footed hold <= 0.1 VDD; the output below 10% VDD within the clock's low phase (2000 ps) at the largest Liberty load (the output's max_capacitance, vukka/precharge.py) and the committed Liberty's min_pulse_width_low of CLK covering the precharge. Reported: the keeper's slow-down of the slowest evaluate arc (against the same cell whose keepers carry a thousandth of their current, their charges and so their gate load kept) - no fraction separates today's cells from the planted keeper at L 0.15 (dbuf_2: +7.3 %), see vukka/spec.py MARGIN.

| cell | kind | keeper ratio | slowest arc | with keeper ps | no fight ps | slow-down | max over arcs | load fF | dyn ps | out ps | precharge ps | Liberty mpw_low ps | mpw/precharge | hold max VDD (tt/ss/ff) | enforced pass |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| dand2_2 | footed domino | 0.0335 ok | CLK -> Y | 171.9 | 169.7 | +1.30% | +3.08% | 87 | 318.6 ok | 1958.9 | 1958.9 within | 1998.1 | 1.020 | 0.0038/0.0028/0.0038 ok | yes |
| dand2_4 | footed domino | 0.0478 ok | CLK -> Y | 168.2 | 165.0 | +1.98% | +2.87% | 220 | 246.4 ok | 1956.2 | 1956.2 within | 1995.4 | 1.020 | 0.0036/0.0034/0.0029 ok | yes |
| dand3_2 | footed domino | 0.0442 ok | CLK -> Y | 201.5 | 198.7 | +1.41% | +8.19% | 92 | 232.0 ok | 1958.4 | 1958.4 within | 1997.4 | 1.020 | 0.004/0.005/0.004 ok | yes |
| dand3_4 | footed domino | 0.063 ok | CLK -> Y | 198.6 | 194.1 | +2.34% | +8.62% | 216 | 270.9 ok | 1950.4 | 1950.4 within | 1989.5 | 1.020 | 0.0036/0.0043/0.003 ok | yes |
| dand4_2 | footed domino | 0.0551 ok | CLK -> Y | 239.5 | 235.7 | +1.65% | +11.88% | 89 | 273.3 ok | 1947.8 | 1947.8 within | 1986.8 | 1.020 | 0.0045/0.0058/0.0042 ok | yes |
| dand4_4 | footed domino | 0.0787 ok | CLK -> Y | 239.7 | 233.7 | +2.57% | +12.66% | 212 | 309.3 ok | 1957.3 | 1957.3 within | 1996.5 | 1.020 | 0.0037/0.005/0.0031 ok | yes |
| dbuf_2 | footed domino | 0.0322 ok | CLK -> Y | 152.4 | 150.2 | +1.47% | +1.47% | 92 | 224.6 ok | 1946.8 | 1946.8 within | 1985.5 | 1.020 | 0.0013/0.0018/0.0011 ok | yes |
| dbuf_4 | footed domino | 0.033 ok | CLK -> Y | 132.9 | 131.2 | +1.34% | +1.34% | 226 | 208.0 ok | 1960.1 | 1960.1 within | 1999.4 | 1.020 | 0.0013/0.0017/0.0016 ok | yes |
| dbuf_8 | footed domino | 0.0421 ok | CLK -> Y | 128.6 | 126.4 | +1.70% | +1.70% | 452 | 224.0 ok | 1959.4 | 1959.4 within | 1998.7 | 1.020 | 0.0014/0.0012/0.0014 ok | yes |
| dbufnf_2 | footless domino | 0.0187 ok | A -> Y | 124.9 | 126.8 | -1.45% | -1.45% | 94 | 182.2 ok | 1952.2 | 1952.2 within | 1991.3 | 1.020 | - | yes |
| dbufnf_4 | footless domino | 0.0193 ok | A -> Y | 104.3 | 105.8 | -1.36% | -1.36% | 230 | 172.4 ok | 1956.8 | 1956.8 within | 1996.0 | 1.020 | - | yes |
| dbufnf_8 | footless domino | 0.0246 ok | A -> Y | 90.9 | 91.7 | -0.86% | -0.86% | 456 | 199.3 ok | 1950.1 | 1950.1 within | 1989.0 | 1.020 | - | yes |
| dcmp42_4 | dual-rail domino | 0.0617 ok | CLK -> S_l | 651.4 | 639.0 | +1.94% | +6.66% | 210 | 336.0 ok | 1958.0 | 1958.0 within | 1994.8 | 1.019 | 0.005/0.0051/0.0045 ok | yes |
| dfa_4 | dual-rail domino | 0.0617 ok | CLK -> S_h | 303.1 | 296.1 | +2.39% | +8.46% | 210 | 328.4 ok | 1955.7 | 1955.7 within | 1993.2 | 1.019 | 0.0067/0.0069/0.0066 ok | yes |
| dmaj3_2 | footed domino | 0.0391 ok | CLK -> Y | 205.8 | 203.0 | +1.41% | +9.35% | 93 | 201.4 ok | 1953.9 | 1953.9 within | 1993.0 | 1.020 | 0.0056/0.0047/0.0054 ok | yes |
| dmaj3_4 | footed domino | 0.0391 ok | CLK -> Y | 193.2 | 190.5 | +1.43% | +6.94% | 232 | 162.6 ok | 1949.4 | 1949.4 within | 1988.5 | 1.020 | 0.0047/0.005/0.0034 ok | yes |
| dmcc4_2 | footed domino | 0.0322 ok | CLK -> C4 | 717.7 | 672.4 | +6.74% | +6.74% | 89 | 292.9 ok | 1956.5 | 1956.5 within | 1995.7 | 1.020 | 0.0015/0.0015/0.002 ok | yes |
| dor2_2 | footed domino | 0.0322 ok | CLK -> Y | 163.2 | 161.2 | +1.22% | +1.22% | 97 | 134.5 ok | 1953.9 | 1953.9 within | 1993.0 | 1.020 | 0.0029/0.0026/0.0028 ok | yes |
| dor2_4 | footed domino | 0.046 ok | CLK -> Y | 162.3 | 159.3 | +1.87% | +1.87% | 236 | 117.7 ok | 1950.4 | 1950.4 within | 1988.6 | 1.020 | 0.0032/0.0038/0.0031 ok | yes |
| dor4_2 | footed domino | 0.028 ok | CLK -> Y | 171.1 | 169.3 | +1.08% | +1.08% | 97 | 127.6 ok | 1956.9 | 1956.9 within | 1996.0 | 1.020 | 0.0048/0.005/0.004 ok | yes |
| dor4_4 | footed domino | 0.04 ok | CLK -> Y | 164.8 | 162.5 | +1.42% | +1.42% | 236 | 118.1 ok | 1945.1 | 1945.1 within | 1984.2 | 1.020 | 0.0045/0.0058/0.0041 ok | yes |
| drand2_2 | dual-rail domino | 0.0383 ok | CLK -> Y_l | 185.4 | 182.8 | +1.40% | +9.38% | 92 | 215.6 ok | 1948.7 | 1948.7 within | 1987.6 | 1.020 | 0.0035/0.003/0.0038 ok | yes |
| drha_2 | dual-rail domino | 0.0383 ok | CLK -> S_h | 188.7 | 186.2 | +1.31% | +9.87% | 92 | 220.2 ok | 1957.4 | 1957.4 within | 1996.9 | 1.020 | 0.0095/0.0112/0.0089 ok | yes |
| drxor2_2 | dual-rail domino | 0.0383 ok | CLK -> Y_l | 187.1 | 184.6 | +1.36% | +10.25% | 92 | 222.9 ok | 1958.8 | 1958.8 within | 1998.1 | 1.020 | 0.0052/0.0042/0.005 ok | yes |
| drxor3_2 | dual-rail domino | 0.0506 ok | C_l -> S_l | 258.8 | 265.6 | -2.55% | +1.20% | 93 | 198.1 ok | 1945.7 | 1945.7 within | 1983.9 | 1.020 | 0.0062/0.0074/0.0054 ok | yes |
