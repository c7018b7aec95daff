"""Static inverter, drive 2."""
from vukka.families import static_inv


KIND = "static"
FUNCTION = {"Y": "not A"}


def build():
    return static_inv('inv_2', nf=1, wn=1.30, wp=1.95)
