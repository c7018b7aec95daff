"""Dual-rail domino AND/NAND (DCVS), drive 2: Y_h = A & B, Y_l = !(A & B), on one shared
tree: DYN_Y_h falls through A_h and B_h in series, DYN_Y_l through B_l, or through A_l
onto the node N between A_h and B_h (B high)."""
from vukka.dcvs import build as dcvs, branch, FOOT


KIND = "dual-rail domino"
FOOTED = True
FUNCTION = {"Y": "A & B"}
TREE = [branch("N", "B_h", FOOT), branch("DYN_Y_l", "B_l", FOOT),
        branch("DYN_Y_h", "A_h", "N"), branch("DYN_Y_l", "A_l", "N")]


def build():
    return dcvs("drand2_2", TREE, (("DYN_Y_h", "Y_h"), ("DYN_Y_l", "Y_l")), w_eval=1.0, w_pre=0.66, w_keep=0.42,
                n_inv=1, w_inv_n=0.42, w_inv_p=1.26)
