"""Vukka's one table of corners, limits, bench conditions and criteria (like a platform
config): the simulator, the characterisation and Liberty writer, the SDC of every bench
and block, and the place-and-route script read their numbers here; none types its own.
The template itself (site, tracks, rails, nwell) is the rule table's (vukka/rules.py
TEMPLATE): this table refers to it and never retypes it. vukka/speccheck.py holds the
table against the brief and against what the tools were given and wrote."""
from .rules import TEMPLATE

# ---- corners -----------------------------------------------------------------------
# name -> model section of the kit, VDD (V), temperature (C), and the block RC
# (extraction) corner it pairs with; named like the kit's hd Liberty corners.
# "function": the brief's words for the corners at which vukka sim checks the function.
CORNERS = {
    "tt": {"section": "tt", "vdd": 1.80, "temp": 25, "rc": "nom", "function": "typical"},
    "ss": {"section": "ss", "vdd": 1.60, "temp": 100, "rc": "max", "function": "slow"},
    "ff": {"section": "ff", "vdd": 1.95, "temp": -40, "rc": "min"},
    # not a Liberty corner: the hot fast corner at which vukka margin checks that a
    # dynamic node holds against leakage (one cell, no wires: no RC corner)
    "ff_hot": {"section": "ff", "vdd": 1.95, "temp": 125, "rc": None},
}
LIB_CORNERS = ("tt", "ss", "ff")          # lib/vukka__<corner>.lib
FUNCTION_CORNERS = tuple(n for n, c in CORNERS.items() if c.get("function"))   # vukka sim's default


def corner_name(section, vdd, temp):
    """Liberty corner name, as the kit names its hd corners: tt_025C_1v80."""
    t = f"n{-temp:02d}" if temp < 0 else f"{temp:03d}"
    return f"{section}_{t}C_{int(vdd)}v{round(vdd * 100) % 100:02d}"


def geometric(lo, hi, n):
    """n points from lo to hi in a geometric series, at 7 decimals (the Liberty index)."""
    return tuple(round(lo * (hi / lo) ** (k / (n - 1)), 7) for k in range(n))


# ---- Liberty: the characterisation grid, limits, thresholds and units -----------------
LIBERTY = {
    "points": 7,                # 7 x 7 NLDM tables
    "slew_min": 0.01,           # ns, first input slew (the kit's hd grid runs 10 ps to 1.5 ns)
    "max_transition": 1.5,      # ns, every input's max_transition; also the last slew index,
                                # so no table is read past its edge
    "c_min": 0.0005,            # pF, first load index (the kit's)
    # max_capacitance rule: an output's last load index (its max_capacitance) is c_per_um pF
    # per um of pmos width driving it (a stack counts w / depth, the weaker of pmos and
    # nmos/2; characterize.drive_width), at least c_floor x c_min; the loads run
    # geometrically from c_min to it. A domino output's is less where its precharge needs
    # it: the largest load it precharges in the clock's low phase (MARGIN, precharge_*)
    "c_per_um": 0.15,
    "c_floor": 10,
    "process": 1,               # nom_process and operating_conditions process (the kit's)
    # thresholds, % of VDD: delays between 50 % crossings, slews 20-80 %
    "delay_pct": 50,
    "slew_lower_pct": 20,
    "slew_upper_pct": 80,
    "slew_derate": 1,           # slew_derate_from_library
    # units, as the header writes them (the kit's hd values)
    "units": {"time_unit": "1ns", "voltage_unit": "1V", "current_unit": "1mA",
              "pulling_resistance_unit": "1kohm", "leakage_power_unit": "1nW"},
    "capacitive_load_unit": (1, "pf"),
}
LIBERTY["slews"] = geometric(LIBERTY["slew_min"], LIBERTY["max_transition"], LIBERTY["points"])


def load_grid(drive_um, lib=LIBERTY, cmax=None):
    """index_2 (pF) of an output driven by drive_um of (effective) pmos width; its last
    value is the output's max_capacitance: the rule's, or cmax when given (a domino
    output's, where its precharge sets it lower: vukka/precharge.py)."""
    if cmax is None:
        cmax = max(lib["c_per_um"] * drive_um, lib["c_floor"] * lib["c_min"])
    return geometric(lib["c_min"], cmax, lib["points"])

# --- a redrawn cell against its figures before the redraw (issue 15's dense rows) -----
# at the bench (vukka sim, tt): its slowest clock arc (evaluate, precharge) and its
# slowest data arc no more than 5 % slower, its energy per cycle not higher
REDRAWN = {"arc_ratio_max": 1.05, "energy_ratio_max": 1.0}
# --- the dual-rail cells redrawn on shared DCVS trees against the same cells before
# (issue 17; tests/cases/issue17_before.json, vukka/redraw.py): every data and clock arc
# of the tt Liberty at the bench's input slew and load no more than 10 % slower, and the
# energy per cycle with the clock input counted (vukka sim at tt: supply energy plus the
# clock source's C*V^2) at least 30 % lower
REDRAWN_DCVS = {"arc_ratio_max": 1.10, "energy_ratio_max": 0.70}

# --- vukka sim: the stated bench -------------------------------------------------
SIM = {
    "slew": 50e-12,        # s, 0-100 % ramp of every input edge
    "load": 10e-15,        # F on every output
    "phase": 2.0e-9,       # s, length of a precharge or evaluate phase (of a static step)
    "data_lag": 0.2e-9,    # s, inputs follow the clock edge by this in the function run
    "high": 0.8,           # a sampled output is 1 above high*VDD ...
    "low": 0.2,            # ... and 0 below low*VDD
    "delay_at": LIBERTY["delay_pct"] / 100,   # delays between the Liberty's crossings
    "tmax": 50e-12,        # s, longest time step of the margin transients: one input edge (the
                           # step control resolves faster events; 5 ps gave the same levels
                           # within 3 mV on dfa_4, six times slower)
    # boundary latch: its D (a domino output) falls this long after CLK falls in the
    # function run (the precharge), and setup/hold are found on this grid (s)
    "latch_pre": 0.15e-9,
    "latch_step": 10e-12,
    "latch_span": 0.25e-9,
    # the every-order dual-rail bench (vukka/orders.py): in each evaluate phase the input
    # pairs' high rails arrive one after another, the first data_lag after CLK rises and
    # the last at this fraction of the phase (the rest of the phase is the cell's to
    # evaluate; 1.0 ns of 2 ns: three pairs 0.4 ns apart, two pairs 0.8 ns)
    "order_spread": 0.5,
    # cells with no logic (tap, fill, decap) get a stated supply test instead:
    "leak_max": 1e-6,      # A: DC current from VPWR at VDD; catches a short or a conducting path
                           # (device leakage is nA: decap_4 draws 2.4 nA at tt, reported as measured)
    "cox": 8.3e-3,         # F/m^2: thin-oxide capacitance (tox 4.15 nm in the kit's fet parameters)
    "decap_min": 0.5,      # a decap's VPWR-VGND capacitance must reach this fraction of Cox*W*L
}

# The clock every bench and block is timed at (the SDC below): times in ns.
_CLOCK = {"clock": "clk", "period": 4.0,      # 250 MHz: 2 ns evaluate and precharge phases
          "uncertainty": 0.0, "derate": None}

# --- vukka margin: pass criteria ---------------------------------------------------
MARGIN = {
    # keeper fight: DYN with the pull-down on against the keeper on (Y held low), at
    # the slow corner, must fall below this fraction of VDD (the inverter trips well above)
    "fight_dyn_max": 0.25,
    # ... and the keeper must exist electrically: its current at least this fraction of
    # the weakest pull-down's (a keeper whose gate floats or is cut reads ~0)
    "keeper_ratio_min": 0.01,
    # charge sharing and input noise: the output may not rise above this fraction of VDD
    "glitch_max": 0.1,
    # charge sharing: the dynamic node may not droop by more than this fraction of VDD
    "share_droop_max": 0.3,
    # input noise: a low input at this fraction of VDD (DC, in evaluate) must not glitch Y
    "noise_dc_min": 0.2,
    # dynamic-node hold with the keeper: DYN must hold above this fraction of VDD ...
    "hold_dyn_min": 0.8,
    # ... for at least this long, at the hot fast corner
    "hold_time_min": 1e-6,
    "hold_corner": "ff_hot",
    "slow_corner": "ss",
    # --- bounds (vukka/bounds.py), at the slow corner ---
    # keeper upper bound: the keeper's current at most this fraction of the weakest
    # pull-down path's (vukka margin's DC ratio, at the slow corner, worst rail). Why a
    # ratio and not the slow-down: the slow-down of the slowest evaluate arc caused by the
    # keeper's fight (against the same extracted cell whose keepers carry a thousandth of
    # their current, their charges kept; bounds.nofight) is 1.1-2.6 % in every cell but
    # dmcc4_2, 6.7 % there (its CLK -> C4 arc through the chain), and 7.3 % for the planted
    # keeper at L 0.15 in dbuf_2: no fraction passes every cell with margin and fails the
    # planted keeper. The ratio does: today's cells 0.019-0.079 (dand4_4 the largest),
    # the planted keeper 0.192; 0.12 is about 1.5x above the largest cell and 1.6x below
    # the planted keeper (their geometric mean). The slow-down is measured and reported.
    "keeper_ratio_max": 0.12,
    # ... the reference without the fight: the keepers' low-field mobility times this
    # (BSIM4 mulu0), their current a thousandth, their charges (gate load) unchanged
    "keeper_nofight_mu": 1e-3,
    # precharge, from CLK's fall (50 %) at the largest Liberty load on the output:
    # (a) enforced: every dynamic node above precharge_dyn_at of VDD within
    #     precharge_dyn_max. Today's cells take 118-336 ps (dcmp42_4 the slowest, dand2_2
    #     329 ps; dand3_2 and dand4_2 got a 0.63 um precharge device in the dense rows,
    #     367 and 415 ps before), the planted minimum precharge in dbuf_8 442 ps (the real
    #     dbuf_8 224 ps): 385 ps, their geometric mean, leaves 13-15 % on each side
    "precharge_dyn_at": 0.9,
    "precharge_dyn_max": 385e-12,
    # (b) enforced: every rail output below
    #     precharge_out_at of VDD within precharge_max, the clock's low phase (SDC: 2 ns at
    #     250 MHz): when CLK rises again the next evaluate begins, and an output (the next
    #     stage's input) not yet low evaluates wrongly; no margin is taken off it (the CLK
    #     edges are inside the phase already); and the Liberty's min_pulse_width_low of CLK
    #     covering that precharge time
    "precharge_out_at": 0.1,
    "precharge_max": _CLOCK["period"] / 2 * 1e-9,
    # a domino cell's min_pulse_width_low of CLK is its precharge at its largest load
    # (vukka/precharge.py) times 1 + this, at each corner (a guard band: vukka/bounds.py's
    # bench of its own measures the same precharge to the picosecond on dbuf_2, dand4_2 and
    # dbuf_8); the largest load is the one whose precharge at the slow corner, times the
    # same, fits precharge_max
    "precharge_mpw_margin": 0.02,
    # the bench: an evaluate this long before the measured precharge (the output rises
    # fully at the largest load), and a precharge phase this long (a slow one is measured)
    "precharge_eval": 3 * SIM["phase"],
    "precharge_window": 3 * SIM["phase"],
    # footed hold: with every input high through a whole precharge phase, every output
    # stays at or below this fraction of VDD (as glitch_max: a glitch the next stage
    # would not take for a rise)
    "hold_pre_max": 0.1,
}


# ---- SDC: the clock and I/O constraints of each bench and block (vukka/sdc.py) -------
# Times in ns, loads in pF. No derates (set_timing_derate) anywhere: "derate": None.
# input_edge, output_edge: the clock edge the input (output) delay is taken from;
# propagated: the clock's arrival through its tree (a routed block), not an ideal clock.
SDC = {
    # tests/cases/domino_chain.tcl (OpenSTA on the Liberty): its ports are fixed
    "domino_chain": {**_CLOCK, "input_delay": 0.1, "output_delay": 0.0, "load": 0.005,
                     "inputs": ("q",), "outputs": ("y",), "input_edge": "rise", "output_edge": "rise",
                     "propagated": False},
    # the routed test-structure block (vukka/tstiming.py): inputs are every port but the
    # clock, set by the tester as the clock falls (an array's address for the next read,
    # its inputs for the launch flops to take at the fall after); outputs the arrays'
    # readouts (the caller names them), read before the clock falls (the end of
    # evaluate); the clock through its tree, the wires from their SPEF
    "ts_block": {**_CLOCK, "input_delay": 0.0, "output_delay": 0.0, "load": 0.0,
                 "inputs": None, "outputs": None, "input_edge": "fall", "output_edge": "fall",
                 "propagated": True},
}

# ---- the test structures' benches (vukka/tstiming.py, vukka/gatesim.py) ----------------
# Each bench's clock comes from the STA of the routed block at tt: the shortest period
# (50 % duty, as a tester sweeps it) at which every timing check of the structure has
# slack >= 0 (its "limit"); the gate-level run must pass at limit x (1 + margin) and must
# fail (the checker flag set, the readout wrong) at limit x fast_fraction.
# An array's launch gate drives as many elements as load its output up to launch_fill of
# its max_capacitance at that corner's Liberty (the rest is left to the wire).
TS = {"margin": 0.10, "fast_fraction": 0.80, "corner": "tt", "launch_fill": 0.5,
      "cap_rows": 100000}       # loads the STA lists against max_capacitance (a count above the block's pins)


# ---- place and route (vukka/pnr.py passes these to vukka/flow/pnr.tcl as VK_*) ---------
def _grid(pitch):
    """(offset, pitch) of a track grid whose first track is half a pitch in: on the
    template's pin centres (x 0.23 + k 0.46, y 0.17 + j 0.34) and their multiples."""
    return (round(pitch / 2, 3), round(pitch, 3))


_SITE, _TRACK = TEMPLATE["site.width"], TEMPLATE["track.pitch"]
PNR = {
    # layer -> (x offset, x pitch, y offset, y pitch), um: li1 and met2 on the site grid,
    # met1 on the track grid (pins sit on both), wider layers on multiples of them
    "tracks": {
        "li1": _grid(_SITE) + _grid(_TRACK),
        "met1": _grid(_TRACK) * 2,
        "met2": _grid(_SITE) * 2,
        "met3": _grid(2 * _TRACK) * 2,
        "met4": _grid(2 * _SITE) * 2,
        "met5": _grid(10 * _TRACK) * 2,
    },
    # PDN: met1 followpins on the rails (their width is the template's: they line up only
    # with rails centred on the row edge), met4 straps, vias between them
    "pdn": {"rail_layer": "met1", "rail_width": TEMPLATE["rail.m1_width"],
            "strap_layer": "met4", "strap_width": 1.6, "strap_pitch": 20.0, "strap_offset": 5.0},
    "signal_layers": ("met1", "met4"),      # routing bottom-top: li1 left to the cells
    "pin_layers": {"hor": "met3", "ver": "met2"},
    "seed": 42,                             # detailed_route -or_seed: the same routes every run
    # global_placement density = min(max, utilisation + over): room to spread
    "density": {"over": 0.15, "max": 0.9},
    "utilisation": 0.35,                    # default core utilisation
    "tap_distance": 7.0,                    # um, tapcell -distance (taps every 2 x in a row)
    "tap_slack_sites": 8,                   # sites beyond the widest master between two taps
    "padding_sites": 1,                     # a free site right of every cell in detailed
                                            # placement, filled with tapped cells after
    "margin": {"sites": 10, "rows": 1},     # die margin around the core (pins, no PDN ring)
    "threads": 2,                           # OpenROAD threads (all cores by default: too many)
    "corner": "tt",                         # the Liberty OpenROAD reads (buffering, clock tree)
    # a block with a clock (the test structures): nets past the Liberty's max_transition
    # or max_capacitance get these buffers (repair_design, on the placement's wire
    # estimate from the tech LEF's RC of the named layers); the clock a tree of the
    # library's clock buffers (clock_tree_synthesis); the routed wires their parasitics
    # (OpenRCX with the kit's rules of each corner's RC: CORNERS[...]["rc"]), one SPEF each
    "timed": {"rc_signal": "met2", "rc_clock": "met3", "buffers": ("buf_4", "buf_8", "buf_16"),
              "cts_root": "clkbuf_16", "cts_buffers": ("clkbuf_4", "clkbuf_8", "clkbuf_16"),
              "rcx_rules": "libs.tech/openlane/rules.openrcx.sky130A.{rc}.calibre"},
}


def density(utilisation, pnr=PNR):
    return min(pnr["density"]["max"], utilisation + pnr["density"]["over"])


# Everything above as one table, for checks that take it as an argument (vukka/speccheck.py)
TABLE = {"template": TEMPLATE, "corners": CORNERS, "lib_corners": LIB_CORNERS, "liberty": LIBERTY,
         "sim": SIM, "margin": MARGIN, "sdc": SDC, "pnr": PNR, "ts": TS}
