"""Decoupling capacitor, 12 sites."""
from vukka.physical import decap


def build():
    return decap("decap_12", 12)
