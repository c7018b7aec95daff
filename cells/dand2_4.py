"""Footed domino AND2, drive 4."""
from vukka.domino import dand


KIND = "footed domino"
FUNCTION = {"Y": "A & B"}


def build():
    return dand("dand2_4", 2, w_eval=1.12, w_pre=0.63, n_inv=1, w_inv_n=0.84, w_inv_p=1.95)
