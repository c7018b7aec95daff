"""Footed domino OR2, drive 4."""
from vukka.domino import dor


KIND = "footed domino"
FUNCTION = {"Y": "A | B"}


def build():
    return dor("dor2_4", 2, w_eval=0.84, w_pre=1.26, n_inv=1, w_inv_n=0.84, w_inv_p=1.95)
