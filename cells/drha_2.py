"""Dual-rail domino half adder (DCVS), drive 2: S = A ^ B, C = A & B, each as an _h/_l pair."""
from vukka.domino import dha_dual


KIND = "dual-rail domino"
FOOTED = True
FUNCTION = {"S": "A ^ B", "C": "A & B"}


def build():
    return dha_dual("drha_2", w_eval=0.84, w_pre=0.84, n_inv=1, w_inv_n=0.42, w_inv_p=1.26)
