"""Static inverter, drive 1."""
from vukka.families import static_inv


KIND = "static"
FUNCTION = {"Y": "not A"}


def build():
    return static_inv('inv_1', nf=1, wn=0.65, wp=1.00)
