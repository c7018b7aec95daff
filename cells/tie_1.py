"""Tie cell: HI (to VPWR through a pmos) and LO (to VGND through an nmos)."""
from vukka.physical import tie


KIND = "static"
FUNCTION = {"HI": "1", "LO": "0"}


def build():
    return tie("tie_1", wn=0.42, wp=0.42)
