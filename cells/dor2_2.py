"""Footed domino OR2, drive 2."""
from vukka.domino import dor


KIND = "footed domino"
FUNCTION = {"Y": "A | B"}


def build():
    return dor("dor2_2", 2, w_eval=0.84, w_pre=0.84, n_inv=1, w_inv_n=0.42, w_inv_p=1.26)
