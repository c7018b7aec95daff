"""Decoupling capacitor, 4 sites."""
from vukka.physical import decap


KIND = "physical"
FUNCTION = {}


def build():
    return decap("decap_4", 4)
