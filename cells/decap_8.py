"""Decoupling capacitor with its own taps, 8 sites: fills a gap between cells in place of a tap."""
from vukka.physical import decap


KIND = "physical"
FUNCTION = {}


def build():
    return decap("decap_8", 8, tapped=True)
