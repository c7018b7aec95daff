"""Footed domino majority of three (full-adder carry), drive 4."""
from vukka.domino import dmaj


KIND = "footed domino"
FUNCTION = {"Y": "A & B | A & C | B & C"}


def build():
    return dmaj("dmaj3_4", w_eval=0.98, w_pre=1.26, w_keep=0.42, n_inv=1, w_inv_n=0.84, w_inv_p=1.95)
