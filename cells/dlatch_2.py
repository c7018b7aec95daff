"""Domino-to-static boundary latch (transparent while CLK is high), drive 2."""
from vukka.latch import dlatch


KIND = "latch"
FUNCTION = {"Q": "D"}


def build():
    return dlatch("dlatch_2", wn=0.65, wp=0.84, wn_out=0.84, wp_out=1.26)
