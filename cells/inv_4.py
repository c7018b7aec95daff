"""Static inverter, drive 4."""
from vukka.families import static_inv


KIND = "static"
FUNCTION = {"Y": "not A"}


def build():
    return static_inv('inv_4', nf=2, wn=1.30, wp=1.95)
