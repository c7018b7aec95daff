"""Dual-rail domino XOR/XNOR (DCVS), drive 2: Y_h = A ^ B, Y_l = !(A ^ B)."""
from vukka.domino import dxor2_dual


KIND = "dual-rail domino"
FOOTED = True
FUNCTION = {"Y": "A ^ B"}


def build():
    return dxor2_dual("drxor2_2", w_eval=0.84, w_pre=0.84, n_inv=1, w_inv_n=0.42, w_inv_p=1.26)
