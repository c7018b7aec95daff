# Bounds of the domino cells (vukka/bounds.py)

At ss (footed hold: every Liberty corner), on the Magic-extracted (C) netlists; criteria in vukka/spec.py MARGIN. Enforced: keeper current <= 0.12 of the weakest pull-down path's (worst rail); dynamic node to 90% VDD within 385 ps of CLK's fall at the largest Liberty load; footed hold <= 0.1 VDD. Reported, not yet met (brief row margin.precharge): the output below 10% VDD within the clock's low phase (2000 ps) and the committed Liberty's min_pulse_width_low of CLK covering the precharge; the keeper's slow-down of the slowest evaluate arc (against the same cell whose keepers carry a thousandth of their current, their charges and so their gate load kept) - no fraction separates today's cells from the planted keeper at L 0.15 (dbuf_2: +7.3 %), see vukka/spec.py MARGIN.

| cell | kind | keeper ratio | slowest arc | with keeper ps | no fight ps | slow-down | max over arcs | load fF | dyn ps | out ps | precharge ps | Liberty mpw_low ps | mpw/precharge | hold max VDD (tt/ss/ff) | enforced pass |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| dand2_2 | footed domino | 0.0335 ok | CLK -> Y | 175.1 | 172.8 | +1.28% | +2.91% | 189 | 328.9 ok | 3800.3 | 3800.3 NOT within | 343.7 | 0.090 | 0.0032/0.0023/0.0033 ok | yes |
| dand2_4 | footed domino | 0.0478 ok | CLK -> Y | 168.2 | 165.0 | +1.97% | +2.87% | 292 | 246.1 ok | 2502.2 | 2502.2 NOT within | 255.9 | 0.102 | 0.0036/0.0034/0.0029 ok | yes |
| dand3_2 | footed domino | 0.0442 ok | CLK -> Y | 205.3 | 202.3 | +1.46% | +7.62% | 189 | 240.4 ok | 3717.7 | 3717.7 NOT within | 274.3 | 0.074 | 0.0033/0.004/0.0034 ok | yes |
| dand3_4 | footed domino | 0.063 ok | CLK -> Y | 198.6 | 194.0 | +2.35% | +8.61% | 292 | 270.7 ok | 2526.2 | 2526.2 NOT within | 255.7 | 0.101 | 0.0036/0.0043/0.003 ok | yes |
| dand4_2 | footed domino | 0.0551 ok | CLK -> Y | 239.5 | 235.6 | +1.65% | +11.88% | 189 | 273.1 ok | 3747.8 | 3747.8 NOT within | 279.1 | 0.074 | 0.0045/0.0058/0.0042 ok | yes |
| dand4_4 | footed domino | 0.0787 ok | CLK -> Y | 240.0 | 233.9 | +2.59% | +12.71% | 292 | 308.9 ok | 2563.1 | 2563.1 NOT within | 269.0 | 0.105 | 0.0037/0.005/0.0031 ok | yes |
| dbuf_2 | footed domino | 0.0322 ok | CLK -> Y | 156.3 | 154.2 | +1.34% | +1.34% | 189 | 235.1 ok | 3712.3 | 3712.3 NOT within | 313.4 | 0.084 | 0.0012/0.0017/0.001 ok | yes |
| dbuf_4 | footed domino | 0.033 ok | CLK -> Y | 132.9 | 131.2 | +1.34% | +1.34% | 292 | 207.8 ok | 2461.3 | 2461.3 NOT within | 241.5 | 0.098 | 0.0013/0.0017/0.0016 ok | yes |
| dbuf_8 | footed domino | 0.0421 ok | CLK -> Y | 128.6 | 126.4 | +1.71% | +1.71% | 585 | 223.8 ok | 2460.6 | 2460.6 NOT within | 239.9 | 0.097 | 0.0014/0.0012/0.0014 ok | yes |
| dbufnf_2 | footless domino | 0.0187 ok | A -> Y | 127.2 | 128.9 | -1.28% | -1.28% | 189 | 199.6 ok | 3671.7 | 3671.7 NOT within | 311.5 | 0.085 | - | yes |
| dbufnf_4 | footless domino | 0.0193 ok | A -> Y | 104.3 | 105.8 | -1.36% | -1.36% | 292 | 172.3 ok | 2428.1 | 2428.1 NOT within | 241.2 | 0.099 | - | yes |
| dbufnf_8 | footless domino | 0.0246 ok | A -> Y | 90.9 | 91.7 | -0.86% | -0.86% | 585 | 199.0 ok | 2436.2 | 2436.2 NOT within | 239.3 | 0.098 | - | yes |
| dcmp42_4 | dual-rail domino | 0.0617 ok | CLK -> S_l | 651.4 | 639.0 | +1.94% | +6.66% | 292 | 336.0 ok | 2577.0 | 2577.0 NOT within | 348.3 | 0.135 | 0.005/0.0051/0.0045 ok | yes |
| dfa_4 | dual-rail domino | 0.0617 ok | CLK -> S_h | 303.1 | 296.1 | +2.39% | +8.46% | 292 | 328.2 ok | 2575.5 | 2575.5 NOT within | 308.1 | 0.120 | 0.0067/0.0069/0.0066 ok | yes |
| dmaj3_2 | footed domino | 0.0391 ok | CLK -> Y | 205.8 | 202.9 | +1.42% | +9.35% | 189 | 201.2 ok | 3675.2 | 3675.2 NOT within | 245.1 | 0.067 | 0.0056/0.0047/0.0054 ok | yes |
| dmaj3_4 | footed domino | 0.0391 ok | CLK -> Y | 193.2 | 190.5 | +1.43% | +6.94% | 292 | 162.5 ok | 2406.8 | 2406.8 NOT within | 183.5 | 0.076 | 0.0047/0.005/0.0034 ok | yes |
| dmcc4_2 | footed domino | 0.0322 ok | CLK -> C4 | 717.7 | 672.4 | +6.74% | +6.74% | 189 | 292.0 ok | 3753.9 | 3753.9 NOT within | 421.0 | 0.112 | 0.0015/0.0015/0.002 ok | yes |
| dor2_2 | footed domino | 0.0322 ok | CLK -> Y | 167.0 | 164.7 | +1.41% | +1.41% | 189 | 145.0 ok | 3618.5 | 3618.5 NOT within | 239.2 | 0.066 | 0.0024/0.002/0.0023 ok | yes |
| dor2_4 | footed domino | 0.046 ok | CLK -> Y | 162.2 | 159.3 | +1.87% | +1.87% | 292 | 117.7 ok | 2377.6 | 2377.6 NOT within | 182.9 | 0.077 | 0.0032/0.0038/0.0031 ok | yes |
| dor4_2 | footed domino | 0.028 ok | CLK -> Y | 171.1 | 169.2 | +1.07% | +1.07% | 189 | 127.5 ok | 3601.2 | 3601.2 NOT within | 221.8 | 0.062 | 0.0048/0.005/0.004 ok | yes |
| dor4_4 | footed domino | 0.04 ok | CLK -> Y | 164.8 | 162.5 | +1.42% | +1.42% | 292 | 118.1 ok | 2372.8 | 2372.8 NOT within | 177.7 | 0.075 | 0.0045/0.0058/0.0041 ok | yes |
| drand2_2 | dual-rail domino | 0.0335 ok | CLK -> Y_h | 174.9 | 172.7 | +1.26% | +3.05% | 189 | 324.4 ok | 3798.2 | 3798.2 NOT within | 344.5 | 0.091 | 0.0019/0.0017/0.0026 ok | yes |
| drha_2 | dual-rail domino | 0.0467 ok | CLK -> S_h | 213.2 | 209.8 | +1.63% | +6.40% | 189 | 283.3 ok | 3764.7 | 3764.7 NOT within | 328.5 | 0.087 | 0.0027/0.0021/0.0031 ok | yes |
| drxor2_2 | dual-rail domino | 0.0467 ok | CLK -> Y_h | 214.4 | 210.9 | +1.67% | +4.63% | 189 | 180.8 ok | 3663.5 | 3663.5 NOT within | 278.0 | 0.076 | 0.0028/0.0021/0.0031 ok | yes |
| drxor3_2 | dual-rail domino | 0.0617 ok | CLK -> S_h | 322.8 | 315.5 | +2.31% | +9.24% | 189 | 279.8 ok | 3773.9 | 3773.9 NOT within | 360.3 | 0.095 | 0.0071/0.0054/0.0073 ok | yes |
