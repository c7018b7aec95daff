"""Static inverter, drive 16."""
from vukka.families import static_inv


KIND = "static"
FUNCTION = {"Y": "not A"}


def build():
    return static_inv('inv_16', nf=8, wn=1.30, wp=1.95)
