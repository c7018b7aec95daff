"""Launch gate: Y = Q & CLK, so the domino inputs it drives are low in precharge."""
from vukka.families import launch


KIND = "static"
FUNCTION = {"Y": "Q & CLK"}


def build():
    return launch("dlaunch_2", wn=0.84, wp=1.0)
