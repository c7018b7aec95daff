"""Footed domino OR4, drive 4."""
from vukka.domino import dor


KIND = "footed domino"
FUNCTION = {"Y": "A | B | C | D"}


def build():
    return dor("dor4_4", 4, w_eval=0.84, w_pre=1.68, w_keep=0.63, w_foot=1.12, n_inv=1, w_inv_n=0.84, w_inv_p=1.95)
