"""Footed domino buffer, drive 2."""
from vukka.domino import dbuf


KIND = "footed domino"
FUNCTION = {"Y": "A"}


def build():
    return dbuf("dbuf_2", footed=True, w_eval=0.84, w_pre=0.42,
                n_inv=1, w_inv_n=0.42, w_inv_p=1.26)
