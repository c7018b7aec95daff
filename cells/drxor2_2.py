"""Dual-rail domino XOR/XNOR (DCVS), drive 2: Y_h = A ^ B, Y_l = !(A ^ B), on one shared
tree: B's rails lead from the footers to N1 (B high) and N2 (B low), A's from there to
the rail its code gives."""
from vukka.dcvs import build as dcvs, branch, FOOT


KIND = "dual-rail domino"
FOOTED = True
FUNCTION = {"Y": "A ^ B"}
TREE = [branch("N1", "B_h", FOOT), branch("N2", "B_l", FOOT),
        branch("DYN_Y_h", "A_l", "N1"), branch("DYN_Y_h", "A_h", "N2"),
        branch("DYN_Y_l", "A_h", "N1"), branch("DYN_Y_l", "A_l", "N2")]


def build():
    return dcvs("drxor2_2", TREE, (("DYN_Y_h", "Y_h"), ("DYN_Y_l", "Y_l")), w_eval=1.0, w_pre=0.63, w_keep=0.42,
                n_inv=1, w_inv_n=0.42, w_inv_p=1.26)
