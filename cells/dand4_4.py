"""Footed domino AND4, drive 4."""
from vukka.domino import dand


KIND = "footed domino"
FUNCTION = {"Y": "A & B & C & D"}


def build():
    return dand("dand4_4", 4, w_eval=1.12, w_pre=0.63, n_inv=1, w_inv_n=0.84, w_inv_p=1.95)
