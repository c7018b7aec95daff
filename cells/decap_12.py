"""Decoupling capacitor with its own taps, 12 sites: fills a gap between cells in place of a tap."""
from vukka.physical import decap


KIND = "physical"
FUNCTION = {}


def build():
    return decap("decap_12", 12, tapped=True)
