"""The one rule table of Vukka.

Every dimension a cell draws comes from here: SKY130 periphery rules (value in um,
kit rule ID), the kit's GDS layers, the device types, and the 16-track template.
Cell scripts and drawing helpers ask for values by name with `r(name)`; a name that
is not in the table is an error, never a silent default.
"""
import math
from dataclasses import dataclass


class RuleError(KeyError):
    """A rule, layer or device that the table does not hold, or a value in the table that
    cannot be one (a width, space, size, enclosure or area that is not a positive number)."""

    def __str__(self):           # one line as written, not KeyError's quoted repr
        return str(self.args[0]) if self.args else ""


@dataclass(frozen=True)
class Rule:
    value: float  # um (um^2 for areas)
    rid: str      # the kit's rule ID
    what: str


def _R(value, rid, what):
    return Rule(value, rid, what)


# --- SKY130 periphery rules (values as in the kit's Magic tech file / rule manual) ---
RULES = {
    # diffusion and tap
    "diff.width":          _R(0.15, "difftap.1", "min diff width"),
    "diff.space":          _R(0.27, "difftap.3", "min diff/tap spacing"),
    "fet.w_min":           _R(0.42, "difftap.2", "min transistor width (0.36 only for non-lvt in areaid.standardc, not used)"),
    "nwell.enc_pdiff":     _R(0.18, "difftap.8", "nwell enclosure of p+ diff"),
    "nwell.space_ndiff":   _R(0.34, "difftap.9", "n+ diff spacing to nwell"),
    "nwell.enc_ntap":      _R(0.18, "difftap.10", "nwell enclosure of n+ tap"),
    "nwell.space_ptap":    _R(0.13, "difftap.11", "p+ tap spacing to nwell"),
    "nwell.width":         _R(0.84, "nwell.1", "min nwell width"),
    # poly
    "poly.width":          _R(0.15, "poly.1a", "min poly width = min gate length"),
    "poly.space":          _R(0.21, "poly.2", "min poly spacing"),
    "poly.space_diff":     _R(0.075, "poly.4", "field poly spacing to diff"),
    "poly.diff_ext":       _R(0.25, "poly.7", "diff extension beyond gate"),
    "poly.endcap":         _R(0.13, "poly.8", "poly extension beyond diff (endcap)"),
    # contacts (licon)
    "licon.size":          _R(0.17, "licon.1", "licon is exactly this square"),
    "licon.space":         _R(0.17, "licon.2", "min licon spacing"),
    "licon.diff_enc":      _R(0.04, "licon.5a", "diff enclosure of licon"),
    "licon.diff_enc1":     _R(0.06, "licon.5c", "diff enclosure of licon, one direction"),
    "licon.tap_enc1":      _R(0.12, "licon.7", "tap enclosure of licon, one direction"),
    "licon.poly_enc":      _R(0.05, "licon.8", "poly enclosure of licon"),
    "licon.poly_enc1":     _R(0.08, "licon.8a", "poly enclosure of licon, one direction"),
    "licon.psdm_space":    _R(0.11, "licon.9", "poly licon spacing to psdm"),
    "licon.gate_space":    _R(0.055, "licon.11", "diff licon spacing to gate"),
    "licon.poly_diff":     _R(0.19, "licon.14", "poly licon spacing to diff"),
    "licon.poly_pdiff":    _R(0.235, "licon.9+psdm.5a", "poly licon spacing to p+ diff"),
    "licon.npc_enc":       _R(0.10, "licon.15", "npc enclosure of poly licon"),
    "licon.npc_diffcon":   _R(0.09, "licon.13", "diff licon spacing to npc"),
    "npc.width":           _R(0.27, "npc.1", "min npc width"),
    "npc.space":           _R(0.27, "npc.2", "min npc spacing"),
    # local interconnect
    "li.width":            _R(0.17, "li.1", "min li1 width"),
    "li.space":            _R(0.17, "li.3", "min li1 spacing"),
    "li.enc1":             _R(0.08, "li.5", "li1 enclosure of licon, one direction"),
    "li.area":             _R(0.0561, "li.6", "min li1 area"),
    # mcon and met1
    "mcon.size":           _R(0.17, "ct.1", "mcon is exactly this square"),
    "mcon.space":          _R(0.19, "ct.2", "min mcon spacing"),
    "m1.width":            _R(0.14, "m1.1", "min met1 width"),
    "m1.space":            _R(0.14, "m1.2", "min met1 spacing"),
    "m1.mcon_enc":         _R(0.03, "m1.4", "met1 enclosure of mcon"),
    "m1.mcon_enc1":        _R(0.06, "m1.5", "met1 enclosure of mcon, one direction"),
    "m1.area":             _R(0.083, "m1.6", "min met1 area"),
    # via (met1-met2) and met2: cross-rail joins of dual-rail inputs
    "via.size":            _R(0.15, "via.1a", "via is exactly this square"),
    "via.space":           _R(0.17, "via.2", "min via spacing"),
    "m1.via_enc":          _R(0.055, "via.4a", "met1 enclosure of via"),
    "m1.via_enc1":         _R(0.085, "via.5a", "met1 enclosure of via, one direction"),
    "m2.width":            _R(0.14, "m2.1", "min met2 width"),
    "m2.space":            _R(0.14, "m2.2", "min met2 spacing"),
    "m2.via_enc":          _R(0.055, "m2.4", "met2 enclosure of via"),
    "m2.via_enc1":         _R(0.085, "m2.5", "met2 enclosure of via, one direction"),
    "m2.area":             _R(0.0676, "m2.6", "min met2 area"),
    # implants and threshold markers
    "sdm.enc_diff":        _R(0.125, "nsd.5a/psd.5a", "n/psdm enclosure of diff"),
    "sdm.width":           _R(0.38, "nsd.1/psd.1", "min n/psdm width"),
    "vt.width":            _R(0.38, "hvtp.1/lvtn.1a", "min hvtp/lvtn width"),
    "vt.space":            _R(0.38, "lvtn.2/hvtp.2", "min hvtp/lvtn spacing"),
    "vt.enc_gate":         _R(0.18, "hvtp.3/lvtn.4b", "hvtp/lvtn enclosure of gate"),
    "vt.fet_space":        _R(0.36, "lvtn.3a/hvtp.4", "spacing of a marked fet to an unmarked fet"),
    "vt.sd_space":         _R(0.415, "lvtn.3b", "lvt fet to an unmarked fet on one diffusion, in the S/D direction"),
    # latch-up
    "lu.tap_reach":        _R(15.0, "LU.2/LU.3", "max distance of any diffusion to a tap"),
}

# --- GDS layers (layer, datatype), from the kit's klayout/tech/sky130A.map ---
LAYERS = {
    "nwell": (64, 20), "nwell.label": (64, 5), "nwell.pin": (64, 16), "pwell.pin": (122, 16),
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon1": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "hvtp": (78, 44), "lvtn": (125, 44),
    "li1": (67, 20), "li1.label": (67, 5), "li1.pin": (67, 16), "mcon": (67, 44),
    "met1": (68, 20), "met1.label": (68, 5), "met1.pin": (68, 16),
    "via": (68, 44), "met2": (69, 20),
    "areaid.standardc": (81, 4), "prBoundary": (235, 4),
}

# --- device types: the kit's own model names ---
DEVICES = {
    "nfet":     "sky130_fd_pr__nfet_01v8",       # static logic
    "nfet_lvt": "sky130_fd_pr__nfet_01v8_lvt",   # domino evaluation stacks
    "pfet":     "sky130_fd_pr__pfet_01v8",       # static logic, precharge, output inverters
    "pfet_hvt": "sky130_fd_pr__pfet_01v8_hvt",   # long-channel keepers
}
# Vt marker each device type needs over its gate (None: no marker)
DEVICE_VT = {"nfet": None, "pfet": None, "nfet_lvt": "lvtn", "pfet_hvt": "hvtp"}
DEVICE_POLARITY = {"nfet": "n", "nfet_lvt": "n", "pfet": "p", "pfet_hvt": "p"}

# --- the 16-track template (um) ---
TEMPLATE = {
    "site.name": "vukka",
    "site.width": 0.46,
    "track.pitch": 0.34,
    "tracks": 16,
    "height": 5.44,             # 16 x 0.34
    "rail.m1_width": 0.70,      # centred on the row edge: VGND at y=0, VPWR at y=height
    "rail.li_width": 0.17,      # li1 rail under the met1 rail, same centre
    "nwell.bottom": 3.06,       # nwell from here to the top rail
    "nwell.overhang": 0.19,     # past the left and right cell edges (merges with neighbours)
    "sdm.split": 3.10,          # nsdm below, psdm above (full cell width, inside the cell)
    "ndiff.bottom": 0.25,       # nmos diffusion lies in [ndiff.bottom, ndiff.top]
    "ndiff.top": 2.25,
    "pdiff.bottom": 3.24,       # pmos diffusion lies in [pdiff.bottom, pdiff.top]
    "pdiff.top": 5.20,          # endcaps keep poly.2 to the mirrored row
    "chan.low": 2.55,           # li1 channel centres in the gap between the diffusions
    "chan.high": 2.89,          # (both on the 0.34 track grid)
    "pin.x0": 0.23,             # pins on li1 at x = pin.x0 + k*site.width ...
    "pin.y0": 0.17,             # ... and y = pin.y0 + j*track.pitch
    "gate.pitch": 0.46,         # contacted gate pitch: gates on site edges, contacts on site centres
    "diff.margin_sites": 1.5,   # first contact column at 1.5 sites from the cell edge
}

DBU = 0.001  # um per database unit (the kit's GDS grid is 5 nm; we draw on 5 nm too)
GRID = 0.005


# template entries that are names, not dimensions or counts
TEMPLATE_NAMES = ("site.name",)


def _positive(v):
    return isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v) and v > 0


def check(rules=None, template=None):
    """Every value of the table is usable: each rule (a width, space, size, enclosure,
    extension, area or reach) and each template dimension or count a positive finite
    number (not a string, a bool or None), each template name a non-empty string.
    Raises RuleError naming the first that is not, e.g. "rule 'poly.space' (poly.2) =
    -0.21: not a positive number (vukka/rules.py)". rules/template: the tables to check
    (default: this module's); the command line checks the table before every command."""
    rules = RULES if rules is None else rules
    template = TEMPLATE if template is None else template
    for name, rule in rules.items():
        if not isinstance(rule, Rule):
            raise RuleError(f"rule '{name}' = {rule!r}: not a Rule(value, rule ID, text) (vukka/rules.py)")
        if not _positive(rule.value):
            raise RuleError(f"rule '{name}' ({rule.rid}) = {rule.value!r}: not a positive number (vukka/rules.py)")
    for name, v in template.items():
        if name in TEMPLATE_NAMES:
            if not (isinstance(v, str) and v.strip()):
                raise RuleError(f"template '{name}' = {v!r}: not a name (vukka/rules.py)")
        elif not _positive(v):
            raise RuleError(f"template '{name}' = {v!r}: not a positive number (vukka/rules.py)")


def r(name):
    """Value of a rule or template fact; RuleError if the table lacks it."""
    if name in RULES:
        return RULES[name].value
    if name in TEMPLATE:
        return TEMPLATE[name]
    raise RuleError(f"rule '{name}' is not in the rule table (vukka/rules.py)")


def layer(name):
    try:
        return LAYERS[name]
    except KeyError:
        raise RuleError(f"layer '{name}' is not in the rule table (vukka/rules.py)") from None


def device(kind):
    try:
        return DEVICES[kind]
    except KeyError:
        raise RuleError(f"device type '{kind}' is not in the rule table (vukka/rules.py)") from None


def snap(v):
    """Round to the 5 nm manufacturing grid."""
    return round(round(v / GRID) * GRID, 3)
