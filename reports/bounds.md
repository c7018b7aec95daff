# Bounds of the domino cells (vukka/bounds.py)

At ss (footed hold: every Liberty corner), on the Magic-extracted (C) netlists; criteria in vukka/spec.py MARGIN: keeper slow-down <= 10%, precharge (dynamic node to 90% VDD, output below 10%) within 2000 ps at the largest Liberty load and within the committed Liberty's min_pulse_width_low, footed hold <= 0.1 VDD.

| cell | kind | slowest arc | with keeper ps | without ps | slow-down | max over arcs | load fF | dyn ps | out ps | precharge ps | Liberty mpw_low ps | hold max VDD (tt/ss/ff) | pass |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| dand2_2 | footed domino | CLK -> Y | 174.5 | 147.6 | +18.3% FAIL | +21.5% | 189 | 323.1 | 3798.2 | 3798.2 FAIL | 341.4 FAIL | 0.0032/0.0023/0.0033 ok | no |
| dand2_4 | footed domino | CLK -> Y | 171.0 | 139.4 | +22.7% FAIL | +25.7% | 292 | 254.5 | 2509.0 | 2509.0 FAIL | 262.7 FAIL | 0.0031/0.0029/0.0026 ok | no |
| dand3_2 | footed domino | CLK -> Y | 208.7 | 177.7 | +17.4% FAIL | +26.9% | 189 | 379.9 | 3857.1 | 3857.1 FAIL | 360.2 FAIL | 0.0031/0.004/0.0032 ok | no |
| dand3_4 | footed domino | CLK -> Y | 210.5 | 172.8 | +21.8% FAIL | +31.3% | 292 | 290.3 | 2546.9 | 2546.9 FAIL | 275.4 FAIL | 0.003/0.0034/0.0025 ok | no |
| dand4_2 | footed domino | CLK -> Y | 247.3 | 209.5 | +18.0% FAIL | +34.8% | 189 | 437.1 | 3915.1 | 3915.1 FAIL | 378.8 FAIL | 0.0039/0.0051/0.0035 ok | no |
| dand4_4 | footed domino | CLK -> Y | 253.8 | 205.6 | +23.4% FAIL | +39.3% | 292 | 329.5 | 2583.6 | 2583.6 FAIL | 289.2 FAIL | 0.0031/0.0042/0.0027 ok | no |
| dbuf_2 | footed domino | CLK -> Y | 156.1 | 131.3 | +18.9% FAIL | +18.9% | 189 | 230.9 | 3709.7 | 3709.7 FAIL | 312.2 FAIL | 0.0012/0.0015/0.0009 ok | no |
| dbuf_4 | footed domino | CLK -> Y | 135.4 | 111.5 | +21.4% FAIL | +21.4% | 292 | 214.9 | 2469.1 | 2469.1 FAIL | 249.3 FAIL | 0.0012/0.0016/0.0014 ok | no |
| dbuf_8 | footed domino | CLK -> Y | 130.5 | 109.2 | +19.5% FAIL | +19.5% | 585 | 229.2 | 2466.5 | 2466.5 FAIL | 245.0 FAIL | 0.0013/0.0011/0.0013 ok | no |
| dbufnf_2 | footless domino | A -> Y | 127.5 | 107.7 | +18.4% FAIL | +18.4% | 189 | 188.7 | 3668.1 | 3668.1 FAIL | 309.0 FAIL | - | no |
| dbufnf_4 | footless domino | A -> Y | 106.5 | 87.0 | +22.4% FAIL | +22.4% | 292 | 177.0 | 2434.8 | 2434.8 FAIL | 248.4 FAIL | - | no |
| dbufnf_8 | footless domino | A -> Y | 92.7 | 78.5 | +18.0% FAIL | +18.0% | 585 | 206.6 | 2442.1 | 2442.1 FAIL | 243.7 FAIL | - | no |
| dcmp42_4 | dual-rail domino | CLK -> S_l | 651.4 | 584.6 | +11.4% FAIL | +18.2% | 292 | 336.0 | 2577.0 | 2577.0 FAIL | 348.3 FAIL | 0.005/0.0051/0.0045 ok | no |
| dfa_4 | dual-rail domino | CLK -> S_h | 303.1 | 269.5 | +12.5% FAIL | +21.0% | 292 | 328.2 | 2575.5 | 2575.5 FAIL | 308.1 FAIL | 0.0067/0.0069/0.0066 ok | no |
| dmaj3_2 | footed domino | CLK -> Y | 221.7 | 193.6 | +14.5% FAIL | +15.3% | 189 | 146.4 | 3626.5 | 3626.5 FAIL | 258.0 FAIL | 0.0052/0.0039/0.005 ok | no |
| dmaj3_4 | footed domino | CLK -> Y | 203.2 | 182.1 | +11.6% FAIL | +11.8% | 292 | 165.5 | 2410.1 | 2410.1 FAIL | 216.9 FAIL | 0.0048/0.0049/0.0035 ok | no |
| dmcc4_2 | footed domino | CLK -> C4 | 717.7 | 562.4 | +27.6% FAIL | +27.6% | 189 | 292.0 | 3753.9 | 3753.9 FAIL | 421.0 FAIL | 0.0015/0.0015/0.002 ok | no |
| dor2_2 | footed domino | CLK -> Y | 171.9 | 147.1 | +16.9% FAIL | +16.9% | 189 | 161.3 | 3634.7 | 3634.7 FAIL | 264.9 FAIL | 0.0016/0.0021/0.0013 ok | no |
| dor2_4 | footed domino | CLK -> Y | 170.0 | 141.6 | +20.1% FAIL | +20.1% | 292 | 127.9 | 2388.5 | 2388.5 FAIL | 199.6 FAIL | 0.0015/0.0017/0.0022 ok | no |
| dor4_2 | footed domino | CLK -> Y | 202.9 | 177.0 | +14.6% FAIL | +14.6% | 189 | 121.8 | 3601.3 | 3601.3 FAIL | 247.4 FAIL | 0.0021/0.0025/0.0016 ok | no |
| dor4_4 | footed domino | CLK -> Y | 202.2 | 172.9 | +16.9% FAIL | +16.9% | 292 | 99.3 | 2358.1 | 2358.1 FAIL | 179.2 FAIL | 0.0024/0.0023/0.0033 ok | no |
| drand2_2 | dual-rail domino | CLK -> Y_h | 174.8 | 147.9 | +18.2% FAIL | +20.6% | 189 | 324.4 | 3798.4 | 3798.4 FAIL | 344.5 FAIL | 0.0019/0.0017/0.0026 ok | no |
| drha_2 | dual-rail domino | CLK -> S_h | 213.3 | 183.4 | +16.3% FAIL | +24.0% | 189 | 283.3 | 3764.8 | 3764.8 FAIL | 328.5 FAIL | 0.0027/0.0021/0.0031 ok | no |
| drxor2_2 | dual-rail domino | CLK -> Y_h | 214.4 | 185.2 | +15.8% FAIL | +20.6% | 189 | 180.8 | 3663.5 | 3663.5 FAIL | 278.0 FAIL | 0.0028/0.0021/0.0031 ok | no |
| drxor3_2 | dual-rail domino | CLK -> S_h | 322.8 | 284.0 | +13.7% FAIL | +23.2% | 189 | 279.8 | 3773.8 | 3773.8 FAIL | 360.3 FAIL | 0.0071/0.0054/0.0073 ok | no |
