"""Physical-only cells: tap, fill, decap, tie."""
from .draw import Cell, tap_column, stack, to_rail, strap_to, poly_pad, col_x, wire_rails
from .rules import r


def tap(name):
    c = Cell(name, 1)
    c.frame(implants=False)
    x = r("pin.x0")
    tap_column(c, x, "VGND")
    tap_column(c, x, "VPWR")
    return c


def fill(name, sites):
    c = Cell(name, sites)
    c.frame(implants=False)
    return c
