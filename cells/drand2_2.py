"""Dual-rail domino AND/NAND (DCVS), drive 2: Y_h = A & B, Y_l = !(A & B)."""
from vukka.domino import dand2_dual


KIND = "dual-rail domino"
FOOTED = True
FUNCTION = {"Y": "A & B"}


def build():
    return dand2_dual("drand2_2", w_and=1.12, w_or=0.84, w_pre_and=0.42, w_pre_or=0.84, n_inv=1, w_inv_n=0.42, w_inv_p=1.26)
