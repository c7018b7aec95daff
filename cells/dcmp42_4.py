"""Dual-rail domino 4:2 compressor (DCVS, two full adders in one evaluate phase), drive 4:
S = X1 ^ X2 ^ X3 ^ X4 ^ CI, C = maj(X1 ^ X2 ^ X3, X4, CI), CO = maj(X1, X2, X3)."""
from vukka.domino import dcmp42_dual


KIND = "dual-rail domino"
FOOTED = True
FUNCTION = {
    "S": "X1 ^ X2 ^ X3 ^ X4 ^ CI",
    # the carry of the second adder, from the inner sum X1 ^ X2 ^ X3
    "C": "(X1 ^ X2 ^ X3) & X4 | (X1 ^ X2 ^ X3) & CI | X4 & CI",
    "CO": "X1 & X2 | X1 & X3 | X2 & X3",
}


def build():
    return dcmp42_dual("dcmp42_4", w_sum=0.84, w_carry=0.84, w_pre=0.84, n_inv=1, w_inv_n=0.84, w_inv_p=1.95)
