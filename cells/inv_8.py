"""Static inverter, drive 8."""
from vukka.families import static_inv


KIND = "static"
FUNCTION = {"Y": "not A"}


def build():
    return static_inv('inv_8', nf=4, wn=1.30, wp=1.95)
