"""Dual-rail domino half adder (DCVS), drive 2: S = A ^ B, C = A & B, each as an _h/_l pair,
as two shared trees side by side: the sum's as drxor2_2's, the carry's as drand2_2's."""
from vukka.dcvs import build_pair, branch, FOOT


KIND = "dual-rail domino"
FOOTED = True
FUNCTION = {"S": "A ^ B", "C": "A & B"}
SUM = [branch("N1", "B_h", FOOT), branch("N2", "B_l", FOOT),
       branch("DYN_S_h", "A_l", "N1"), branch("DYN_S_h", "A_h", "N2"),
       branch("DYN_S_l", "A_h", "N1"), branch("DYN_S_l", "A_l", "N2")]
CARRY = [branch("NC", "B_h", FOOT), branch("DYN_C_l", "B_l", FOOT),
         branch("DYN_C_h", "A_h", "NC"), branch("DYN_C_l", "A_l", "NC")]


def build():
    return build_pair("drha_2", [(SUM, (("DYN_S_h", "S_h"), ("DYN_S_l", "S_l"))),
                                 (CARRY, (("DYN_C_h", "C_h"), ("DYN_C_l", "C_l")))],
                      w_eval=1.0, w_pre=0.66, w_keep=0.42, n_inv=1, w_inv_n=0.42, w_inv_p=1.26)
