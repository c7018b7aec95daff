"""Cell families: the static cells differ only in finger counts and widths."""
import math

from .draw import Cell, inverter, col_x
from .rules import r


def sites_for(last_x):
    """Cell width in sites so the last contact column keeps the same margin as the first."""
    return int(math.ceil((last_x + col_x(0)) / r("site.width") - 1e-9))


def static_inv(name, nf, wn, wp):
    probe = Cell(name, 1)
    last = inverter(probe, 0, nf, wn, wp, "A", "Y")[2]
    c = Cell(name, sites_for(last))
    c.frame()
    a, y = inverter(c, 0, nf, wn, wp, "A", "Y")[:2]
    c.pin("A", a)
    c.pin("Y", y)
    return c


def static_buf(name, s1, s2):
    """Two inverter stages A -> X -> Y; s1, s2 = (nf, wn, wp). The stages sit on
    separate diffusions; X runs in the upper channel to the second stage's pad."""
    def draw(c):
        a, _, last1, drain1 = inverter(c, 0, *s1, "A", "X")
        col2 = int(round((last1 - col_x(0)) / r("gate.pitch"))) + 2
        xpad, y, last2, _ = inverter(c, col2, *s2, "X", "Y")
        # X: from stage 1's last drain to stage 2's pad, in the upper channel
        hi = r("chan.high")
        c.li_wire(drain1, hi, (xpad[0] + xpad[2]) / 2, hi, "X")
        return a, y, last2
    probe = Cell(name, 1)
    last = draw(probe)[2]
    c = Cell(name, sites_for(last))
    c.frame()
    a, y, _ = draw(c)
    c.pin("A", a)
    c.pin("Y", y)
    return c
