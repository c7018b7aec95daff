"""Static buffer (two inverter stages), drive 4."""
from vukka.families import static_buf


KIND = "static"
FUNCTION = {"Y": "A"}


def build():
    return static_buf('buf_4', s1=(1, 0.65, 1.00), s2=(2, 1.30, 1.95))
