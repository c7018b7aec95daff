"""Decoupling capacitor, 8 sites."""
from vukka.physical import decap


def build():
    return decap("decap_8", 8)
