"""The brief (the user's request, docs in README) as one table: what it asks for and the
check that proves each item. `vukka status` (vukka/status.py) prints every row that the
last test run did not prove; nothing here is marked met by hand.

A row names its proof as pytest node ids (`*` matches any text; every matching test must
have passed in the run and at least one must have run) and/or figures that tests record
in the run (vukka.figures) with a target. A row whose check does not exist yet names the
test that would prove it: no such test runs, so the row stays open.
"""
from dataclasses import dataclass, field

# ---- values the brief states, word for word where it gives numbers -----------------
# ("The template has its own SITE: 16 tracks of 0.34 um, so 5.44 um high. The site is
# 0.46 um. The met1 rails are 0.70 um ... The nwell runs from 3.06 um to the top rail.")
STATED = {
    "site.name": "vukka",       # "its own SITE" (the LEF and OpenROAD name it vukka)
    "site.width": 0.46,
    "tracks": 16,
    "track.pitch": 0.34,
    "height": 5.44,
    "rail.m1_width": 0.70,
    "nwell.bottom": 3.06,
    "fet.w_min_standardc": 0.36,    # "Row cells carry areaid.standardc, so nfets may go to 0.36 um"
    # "ngspice ... matches the Verilog model at a typical and a slow corner"
    "corners.function": ("typical", "slow"),
    # "ends within 60 minutes"
    "ci.minutes_max": 60,
    # "one arc a cell re-simulates within 10% of its table"
    "resim.tolerance": 0.10,
}
