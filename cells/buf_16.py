"""Static buffer (two inverter stages), drive 16."""
from vukka.families import static_buf


KIND = "static"
FUNCTION = {"Y": "A"}


def build():
    return static_buf('buf_16', s1=(2, 1.30, 1.95), s2=(8, 1.30, 1.95))
