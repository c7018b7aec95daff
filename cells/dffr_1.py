"""Positive-edge D flip-flop with asynchronous active-high reset, drive 1."""
from vukka.static import dffr


KIND = "flop"
FUNCTION = {"Q": "D"}
CLEAR = "R"


def build():
    return dffr("dffr_1", wn=0.65, wp=0.84)
