"""Static NOR2, drive 1: Y = !(A | B)."""
from vukka.static import nor2


KIND = "static"
FUNCTION = {"Y": "not (A | B)"}


def build():
    return nor2("nor2_1", wn=0.65, wp=1.0)
