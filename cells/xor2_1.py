"""Static XOR2, drive 1: Y = A ^ B (NOR2 into an AOI21)."""
from vukka.static import xor2


KIND = "static"
FUNCTION = {"Y": "A ^ B"}


def build():
    return xor2("xor2_1", wn=0.65, wp=0.84)
