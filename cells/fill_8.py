"""Fill, 8 site(s): rails and nwell only."""
from vukka.physical import fill


KIND = "physical"
FUNCTION = {}


def build():
    return fill("fill_8", 8)
