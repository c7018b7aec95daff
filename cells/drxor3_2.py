"""Dual-rail domino sum (3-input XOR/XNOR, DCVS), drive 2: S = A ^ B ^ C."""
from vukka.domino import dxor3_dual


KIND = "dual-rail domino"
FOOTED = True
FUNCTION = {"S": "A ^ B ^ C"}


def build():
    return dxor3_dual("drxor3_2", w_eval=0.84, w_pre=0.84, n_inv=1, w_inv_n=0.42, w_inv_p=1.26)
