"""Static NAND2, drive 1: Y = !(A & B)."""
from vukka.static import nand2


KIND = "static"
FUNCTION = {"Y": "not (A & B)"}


def build():
    return nand2("nand2_1", wn=0.65, wp=1.0)
