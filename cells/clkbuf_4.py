"""Clock buffer: two stages with a 2:1 p/n ratio for equal rise and fall, drive 4."""
from vukka.families import static_buf


KIND = "static"
FUNCTION = {"Y": "A"}


def build():
    return static_buf('clkbuf_4', s1=(1, 0.65, 1.30), s2=(2, 1.00, 1.95))
