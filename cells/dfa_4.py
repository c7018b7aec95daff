"""Dual-rail domino full adder (DCVS), drive 4: S = A ^ B ^ CI, CO = maj(A, B, CI)."""
from vukka.domino import dfa_dual


KIND = "dual-rail domino"
FOOTED = True
FUNCTION = {"S": "A ^ B ^ CI", "CO": "A & B | A & CI | B & CI"}


def build():
    return dfa_dual("dfa_4", w_sum=0.84, w_carry=0.84, w_pre=0.84, n_inv=1, w_inv_n=0.84, w_inv_p=1.95)
