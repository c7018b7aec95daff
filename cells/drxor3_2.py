"""Dual-rail domino sum (3-input XOR/XNOR, DCVS), drive 2: S = A ^ B ^ C, on one shared
tree: C's rails lead from the footers to M1 (C high) and M2 (C low), B's from there to
P (B ^ C low) and Q (B ^ C high), A's from there to the rail of the sum. P and Q have a
precharge pmos of their own: a low state joins a rail to two nodes an earlier evaluate
discharged (0.47 VDD of droop without)."""
from vukka.dcvs import build as dcvs, branch, FOOT


KIND = "dual-rail domino"
FOOTED = True
FUNCTION = {"S": "A ^ B ^ C"}
TREE = [branch("M1", "C_h", FOOT), branch("M2", "C_l", FOOT),
        branch("P", "B_h", "M1"), branch("Q", "B_l", "M1"), branch("P", "B_l", "M2"), branch("Q", "B_h", "M2"),
        branch("DYN_S_h", "A_h", "P"), branch("DYN_S_l", "A_l", "P"),
        branch("DYN_S_h", "A_l", "Q"), branch("DYN_S_l", "A_h", "Q")]


def build():
    return dcvs("drxor3_2", TREE, (("DYN_S_h", "S_h"), ("DYN_S_l", "S_l")), w_eval=1.0, w_pre=0.63, w_keep=0.42,
                n_inv=1, w_inv_n=0.42, w_inv_p=1.26, inner=(("P", 0.42), ("Q", 0.42)))
