"""Static buffer (two inverter stages), drive 8."""
from vukka.families import static_buf


KIND = "static"
FUNCTION = {"Y": "A"}


def build():
    return static_buf('buf_8', s1=(1, 1.30, 1.95), s2=(4, 1.30, 1.95))
