"""Domino 4-bit Manchester carry chain (multiple-output domino), drive 2: C1..C4 from
generate G0..G3, propagate P0..P3 and carry-in CI."""
from vukka.domino import dmcc


KIND = "footed domino"
FUNCTION = {
    # the switch network as built: carry node i is pulled down by G(i-1), or through the
    # pass device P(i-1) from node i-1 (P0 and CI in series from node 1), or, with both
    # G and P of a bit high, back through P(i) from node i+1
    "C1": "G0 | P0 & CI | P1 & (G1 | P2 & (G2 | P3 & G3))",
    "C2": "G1 | P1 & (G0 | P0 & CI) | P2 & (G2 | P3 & G3)",
    "C3": "G2 | P2 & (G1 | P1 & (G0 | P0 & CI)) | P3 & G3",
    "C4": "G3 | P3 & (G2 | P2 & (G1 | P1 & (G0 | P0 & CI)))",
}


def build():
    return dmcc("dmcc4_2", w_eval=0.84, w_pre=0.42, n_inv=1, w_inv_n=0.42, w_inv_p=1.26)
