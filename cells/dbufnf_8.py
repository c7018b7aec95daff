"""Footless domino buffer, drive 8."""
from vukka.domino import dbuf


KIND = "footless domino"
FUNCTION = {"Y": "A"}


def build():
    return dbuf("dbufnf_8", footed=False, w_eval=1.12, w_pre=0.84,
                n_inv=2, w_inv_n=0.84, w_inv_p=1.95)
