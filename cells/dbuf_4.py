"""Footed domino buffer, drive 4."""
from vukka.domino import dbuf


KIND = "footed domino"
FUNCTION = {"Y": "A"}


def build():
    return dbuf("dbuf_4", footed=True, w_eval=1.12, w_pre=0.63,
                n_inv=1, w_inv_n=0.84, w_inv_p=1.95)
