"""Footed domino AND3, drive 2."""
from vukka.domino import dand


KIND = "footed domino"
FUNCTION = {"Y": "A & B & C"}


def build():
    return dand("dand3_2", 3, w_eval=1.12, w_pre=0.63, w_keep=0.42, n_inv=1, w_inv_n=0.42, w_inv_p=1.26)
