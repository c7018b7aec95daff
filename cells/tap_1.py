"""Well tap: p+ tap to VGND, n+ tap to VPWR; placed by OpenROAD tapcell."""
from vukka.physical import tap


KIND = "physical"
FUNCTION = {}


def build():
    return tap("tap_1")
