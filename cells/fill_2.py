"""Fill, 2 site(s): rails and nwell only."""
from vukka.physical import fill


KIND = "physical"
FUNCTION = {}


def build():
    return fill("fill_2", 2)
