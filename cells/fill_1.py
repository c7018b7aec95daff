"""Fill, 1 site(s): rails and nwell only."""
from vukka.physical import fill


KIND = "physical"
FUNCTION = {}


def build():
    return fill("fill_1", 1)
