"""Clock buffer: two stages with a 2:1 p/n ratio for equal rise and fall, drive 16."""
from vukka.families import static_buf


KIND = "static"
FUNCTION = {"Y": "A"}


def build():
    return static_buf('clkbuf_16', s1=(2, 1.00, 1.95), s2=(8, 1.00, 1.95))
