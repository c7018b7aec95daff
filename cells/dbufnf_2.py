"""Footless domino buffer, drive 2."""
from vukka.domino import dbuf


KIND = "footless domino"
FUNCTION = {"Y": "A"}


def build():
    return dbuf("dbufnf_2", footed=False, w_eval=0.84, w_pre=0.42,
                n_inv=1, w_inv_n=0.42, w_inv_p=1.26)
