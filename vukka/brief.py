"""The brief (the user's request, docs in README) as one table: what it asks for and the
check that proves each item. `vukka status` (vukka/status.py) prints every row that the
last test run did not prove; nothing here is marked met by hand.

A row names its proof as pytest node ids (`*` matches any text; every matching test must
have passed in the run and at least one must have run) and/or figures that tests record
in the run (vukka.figures) with a target. A row whose check does not exist yet names the
test that would prove it: no such test runs, so the row stays open.
"""
from dataclasses import dataclass, field

from . import library
from .spec import MARGIN, REDRAWN_DCVS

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


# ---- rows -------------------------------------------------------------------------
@dataclass(frozen=True)
class Figure:
    name: str           # as a test records it (tests/conftest.py `figure`), e.g. sites.dbuf_2
    op: str             # "<=", "<", ">=", ">"
    target: float
    unit: str = ""
    source: str = ""    # the test that measures it (or would)


@dataclass(frozen=True)
class Item:
    id: str
    kind: str           # cell, template, view, structure, behaviour, compare, check, damage,
                        # fault, command, phase2, figure
    what: str           # the brief's (or the issue's) words
    tests: tuple = ()   # pytest node-id patterns that must all pass ({c}: each cell)
    cells: tuple = ()   # library cells the item needs: each must exist and pass CELL_TESTS
    figures: tuple = ()
    source: str = "brief"


def _t(*patterns):
    return tuple(patterns)


# every cell: drawn, DRC 0 in both decks in context, LVS, pins on grid, ports = CDL, its
# function (or supply test) at tt and ss on the extracted netlist, and routed in the block
CELL_TESTS = _t("tests/test_cells.py::test_pins_on_grid[{c}]",
                "tests/test_cells.py::test_magic_drc_in_context[{c}]",
                "tests/test_cells.py::test_klayout_drc_in_context[{c}]",
                "tests/test_cells.py::test_vt_markers_clear_the_row_edges[{c}]",
                "tests/test_cells.py::test_lvs[{c}]",
                "tests/test_model.py::test_ports_match_cdl[{c}]",
                "tests/test_sim.py::test_function_tt_ss[{c}]",
                "tests/test_pnr.py::test_every_cell_block_routes_clean")
# and a domino cell: its arcs, one rise per evaluate, margins, schematic = model
DOMINO_TESTS = _t("tests/test_sim.py::test_domino_arcs_measured[{c}]",
                  "tests/test_sim.py::test_one_rise_per_evaluate[{c}]",
                  "tests/test_sim.py::test_margins_pass[{c}]",
                  "tests/test_model.py::test_schematic_rails_agree_with_model[{c}]")


def _cell(id_, what, *cells):
    return Item(f"cell.{id_}", "cell", what, cells=cells)


CELLS = [
    _cell("dbuf", "Footed domino buffers X2, X4, X8", "dbuf_2", "dbuf_4", "dbuf_8"),
    _cell("dbufnf", "Footless domino buffers X2, X4, X8", "dbufnf_2", "dbufnf_4", "dbufnf_8"),
    _cell("dand2", "Domino AND2", "dand2_2"),
    _cell("dand3", "Domino AND3", "dand3_2"),
    _cell("dand4", "Domino AND4", "dand4_2"),
    _cell("dor2", "Domino OR2", "dor2_2"),
    _cell("dor4", "Domino OR4", "dor4_2"),
    _cell("drand2", "Dual-rail AND/NAND", "drand2_2"),
    _cell("drxor2", "Dual-rail XOR/XNOR", "drxor2_2"),
    _cell("dmaj3", "Domino MAJ3 carry", "dmaj3_2"),
    _cell("drsum", "Dual-rail sum", "drxor3_2"),
    _cell("drha", "Dual-rail half adder", "drha_2"),
    _cell("dfa", "Dual-rail full adder", "dfa_4"),
    _cell("dcmp42", "Dual-rail 4:2 compressor", "dcmp42_4"),
    _cell("dmcc4", "A 4-bit Manchester carry chain in multiple-output style", "dmcc4_2"),
    _cell("dlaunch", "A launch cell that ANDs flop output with clock", "dlaunch_2"),
    _cell("dlatch", "A domino-to-static boundary latch", "dlatch_2"),
    _cell("inv", "Static INV X4 to X16", "inv_4", "inv_8", "inv_16"),
    _cell("buf", "Static BUF X4 to X16", "buf_4", "buf_8", "buf_16"),
    _cell("clkbuf", "Static clock buffers X4 to X16", "clkbuf_4", "clkbuf_8", "clkbuf_16"),
    _cell("tie", "Tie cell", "tie_1"),
    _cell("tap", "Tap cell (separate, placed by OpenROAD tapcell)", "tap_1"),
    _cell("fill", "Fill cells", "fill_1", "fill_2", "fill_4", "fill_8"),
    _cell("decap", "Decap cells", "decap_4", "decap_8", "decap_12"),
]

ROWS = CELLS + [
    # ---- the template and the views
    Item("template", "template",
         "Own SITE: 16 tracks of 0.34 um (5.44 um), site 0.46 um, met1 rails 0.70 um, nwell from "
         "3.06 um to the top rail; one table of corners and limits held against the brief, the "
         "Liberty, the LEF, OpenROAD's tracks and PDN and the SDC",
         _t("tests/test_spec.py::*")),
    Item("template.pins", "template", "Pins on li1 on the site and track grid",
         _t("tests/test_cells.py::test_pins_on_grid[*]", "tests/test_views.py::test_lef_pins_are_layout_pin_shapes")),
    Item("template.devices", "template",
         "areaid.standardc on row cells; evaluation stacks nfet_01v8_lvt, precharge and output "
         "inverters pfet_01v8, keepers long-channel pfet_01v8_hvt",
         _t("tests/test_cells.py::test_device_types[*]")),
    Item("view.cdl", "view", "Each cell comes with a hand-written CDL",
         _t("tests/test_model.py::test_ports_match_cdl[*]", "tests/test_cells.py::test_lvs[*]")),
    Item("view.verilog", "view", "Each cell comes with a Verilog model with specify blocks",
         _t("tests/test_model.py::test_every_cell_has_a_model_and_all_compile_together",
            "tests/test_model.py::test_model_has_specify[*]")),
    Item("view.datasheet", "view", "Each cell comes with a one-page datasheet",
         _t("tests/test_views.py::test_datasheet_is_current[*]")),
    Item("view.liberty", "view", "Each Liberty file carries data, clock-rise and precharge arcs",
         _t("tests/test_views.py::test_liberty_header_and_pins", "tests/test_views.py::test_yosys_reads_liberty[*]")),
    # ---- comparison with the kit, seed claims
    Item("compare.kit", "compare",
         "Every cell compared after extraction with the nearest sky130_fd_sc_hd cell (fa_1, ha_1, "
         "maj3_1, and2_1, xor2_1, buf_1), the report regenerated in the run",
         _t("tests/test_compare.py::test_compare_report_regenerated")),
    Item("compare.speedup", "compare",
         "The 1.5x-2.5x domino speed-up recomputed on extracted netlists and reported (not a pass mark)",
         _t("tests/test_compare.py::test_compare_report_regenerated")),
    Item("compare.drive", "compare",
         "The 50 % drive gain of a 3 um footed domino buffer over a 2 um/1 um static buffer "
         "recomputed on extracted netlists and reported (not a pass mark)",
         _t("tests/test_compare.py::test_drive_claim_recomputed")),
    # ---- behaviours the circuits must show
    Item("behaviour.trip", "behaviour", "The domino buffer trips at a lower input voltage than the static one",
         _t("tests/test_sim.py::test_domino_trips_lower_than_static")),
    Item("behaviour.one_rise", "behaviour",
         "A domino output makes at most one rise per evaluate phase, even under staggered inputs",
         _t("tests/test_sim.py::test_one_rise_per_evaluate[*]", "tests/test_sim.py::test_rise_count_sees_glitches")),
    # ---- test structures
    Item("ts.chain", "structure",
         "A launch flop, an N-stage domino carry or compressor chain, and a capture checker, for clock sweeps",
         _t("tests/test_ts.py::test_full_chain_checker_flags", "tests/test_ts.py::test_carry_chain_ripples_through_c",
            "tests/test_ts.py::test_compressor_chain_runs_through_both_adders",
            "tests/test_ts.py::test_clock_gate_just_past_the_limit")),
    Item("ts.array", "structure", "A row- and column-addressed array of compressors with a static reference",
         _t("tests/test_ts.py::test_full_array_reads_every_element", "tests/test_ts.py::test_compressor_element_adds_up",
            "tests/test_ts.py::test_array_readout_catches_swapped_rails")),
    Item("ts.ring", "structure", "Static ring oscillators built from the project's own inverter, as a speed reference",
         _t("tests/test_ts.py::test_full_ring_dividers_divide", "tests/test_ts.py::test_divider_outrun_by_a_fast_ring_is_reported")),
    Item("ts.pnr", "structure", "OpenROAD places and routes the structures in the project's template",
         _t("tests/test_ts.py::test_full_routes_clean", "tests/test_ts.py::test_block_checks_catch_damage[*]")),
    Item("ts.timing", "structure",
         "The structures timed from the routed block: a clock tree and buffered fan-out (no net past the "
         "Liberty's max_transition or max_capacitance), SPEF per RC corner, OpenSTA at tt, ss and ff, each "
         "bench's clock from that STA (passing above it, failing below), reports/ts.md regenerated",
         _t("tests/test_ts.py::test_full_timed_with_spef_at_three_corners", "tests/test_ts.py::test_net_limit_gate_just_past[*]",
            "tests/test_ts.py::test_judge_fails_either_side", "tests/test_spec.py::test_table_against_sdc_of_ts_block",
            "tests/test_commands.py::test_full_size_pipe"), source="issue 16"),
    # ---- the brief's CI list
    Item("ci.1", "check", "CI rebuilds every cell from source",
         _t("tests/test_cells.py::test_foundation_cells_exist", "tests/test_cells.py::test_pins_on_grid[*]",
            "tests/test_anticopy.py::test_no_vukka_cell_equals_a_kit_cell")),
    Item("ci.2", "check",
         "Magic DRC (full) and the kit's KLayout deck report zero errors on each cell between tap cells "
         "and on an abutment array",
         _t("tests/test_cells.py::test_magic_drc_in_context[*]", "tests/test_cells.py::test_klayout_drc_in_context[*]")),
    Item("ci.3", "check", "netgen LVS matches a schematic that was not derived from the layout",
         _t("tests/test_cells.py::test_lvs[*]", "tests/test_model.py::test_schematic_rails_agree_with_model[*]")),
    Item("ci.4", "check",
         "ngspice on the Magic-extracted netlist with parasitics matches the Verilog model at a typical "
         "and a slow corner (cells with no logic: a stated DC or transient test)",
         _t("tests/test_sim.py::test_function_tt_ss[*]", "tests/test_sim.py::test_supply_test_catches_a_short",
            "tests/test_sim.py::test_supply_test_catches_a_dead_decap")),
    Item("ci.5", "check",
         "OpenSTA reads the Liberty file and OpenROAD places and routes a block that uses every row cell, "
         "whose merged GDS passes DRC and LVS",
         _t("tests/test_views.py::test_opensta_times_domino_chain[*]", "tests/test_pnr.py::test_every_cell_block_routes_clean")),
    Item("ci.6", "check",
         "The committed LEF and Liberty equal the regenerated ones; one arc a cell re-simulates within "
         "10 % of its table",
         _t("tests/test_views.py::test_committed_equals_regenerated[*]", "tests/test_views.py::test_resimulated_arc_within_10pct")),
    Item("ci.7", "check", "A KLayout XOR of diffusion, poly and first metal finds no cell equal to a kit cell",
         _t("tests/test_anticopy.py::*")),
    Item("ci.8", "check", "CI damages copies, each of which must be caught (the damage rows)",
         _t("tests/test_damaged.py::*", "tests/test_views.py::test_moved_lef_pin_is_caught",
            "tests/test_views.py::test_halved_delay_is_caught")),
    Item("ci.9", "check", "CI ends within 60 minutes",
         figures=(Figure("ci.wall_min", "<=", STATED["ci.minutes_max"], "min", ".ci/run (build/ci_start)"),)),
    # ---- damaged copies of the CI list
    Item("damage.spacing", "damage", "A spacing cut below the rule",
         _t("tests/test_damaged.py::test_spacing_cut_below_rule_is_caught")),
    Item("damage.contact", "damage", "The only contact of a node removed",
         _t("tests/test_damaged.py::test_only_contact_removed_is_caught")),
    Item("damage.swap_or_cut", "damage", "Two inputs of an asymmetric cell swapped or an inner node cut",
         _t("tests/test_damaged.py::test_swapped_pins_in_cdl_are_caught", "tests/test_damaged.py::test_inner_node_cut_in_cdl_is_caught",
            "tests/test_damaged.py::test_layout_inner_node_cut_is_caught")),
    Item("damage.lef_pin", "damage", "A LEF pin moved off its shape",
         _t("tests/test_views.py::test_moved_lef_pin_is_caught")),
    Item("damage.liberty", "damage", "A Liberty delay halved",
         _t("tests/test_views.py::test_halved_delay_is_caught")),
    # ---- planted faults special to the project
    Item("fault.clk_data", "fault", "The clock and data pins of a footed gate swapped",
         _t("tests/test_damaged.py::test_clock_data_swapped_is_caught")),
    Item("fault.keeper_contact", "fault", "The keeper's only gate contact removed",
         _t("tests/test_damaged.py::test_keeper_gate_contact_removed_is_caught",
            "tests/test_sim.py::test_keeper_gate_contact_removed_fails_margin")),
    Item("fault.keeper_wide", "fault",
         "The keeper widened until it beats the slow-corner pull-down, which the margin test must reject",
         _t("tests/test_sim.py::test_widened_keeper_is_rejected")),
    Item("fault.pg_swap", "fault", "Propagate and generate swapped in the Manchester chain",
         _t("tests/test_damaged.py::test_manchester_propagate_generate_swapped_is_caught")),
    # ---- the brief's commands, as typed
    Item("cmd.draw", "command", "vukka draw dfa_4", _t("tests/test_commands.py::test_as_typed[vukka draw dfa_4]")),
    Item("cmd.verify", "command", "vukka verify dfa_4", _t("tests/test_commands.py::test_as_typed[vukka verify dfa_4]")),
    Item("cmd.sim", "command", "vukka sim dfa_4 -c tt,ss", _t("tests/test_commands.py::test_as_typed[vukka sim dfa_4 -c tt,ss]")),
    Item("cmd.margin", "command", "vukka margin dand4_2", _t("tests/test_commands.py::test_as_typed[vukka margin dand4_2]")),
    Item("cmd.lib", "command", "vukka lib -c tt (Liberty and LEF for each cell and corner, merged by make)",
         _t("tests/test_commands.py::test_as_typed[vukka lib -c tt]")),
    Item("cmd.ts_full", "command",
         "vukka ts chain --stages 32 | vukka ts array --rows 8 --cols 8 | vukka ts ring (exits 0, builds, "
         "every structure passes)",
         _t("tests/test_commands.py::test_full_size_pipe"), source="brief, issue 16"),
    # ---- phase 2
    Item("phase2.completion", "phase2", "Dual-rail completion detection",
         _t("tests/test_phase2.py::test_completion_detection")),
    Item("phase2.np_zipper", "phase2", "NP/zipper stages", _t("tests/test_phase2.py::test_np_zipper_stages")),
    Item("phase2.self_timed", "phase2", "A self-timed chain", _t("tests/test_phase2.py::test_self_timed_chain")),
]

# ---- figures the issues set as targets ---------------------------------------------
# kit cells the area targets are taken against: cell -> (kit cell, how many of them)
KIT_AREA = {"dbuf_2": ("buf_1", 1), "dand2_2": ("and2_1", 1), "dor4_2": ("or4_1", 1),
            "dmaj3_2": ("maj3_1", 1), "drxor2_2": ("xor2_1", 1), "drha_2": ("ha_1", 1),
            "dcmp42_4": ("fa_1", 2)}


def _sites(cell, op, n):
    return Figure(f"sites.{cell}", op, n, "sites", f"tests/test_cells.py::test_width_in_sites[{cell}]")


def _width_rows(issue, targets, op="<="):
    return [Item(f"width.{c}", "figure", f"{c} width {op} {n} sites", figures=(_sites(c, op, n),),
                 tests=_t(f"tests/test_cells.py::test_width_in_sites[{c}]"), source=issue)
            for c, n in targets.items()]


def _area_row(cell, target, issue):
    kit, k = KIT_AREA[cell]
    return Item(f"area.{cell}", "figure", f"{cell} area <= {target}x {'' if k == 1 else f'{k} x '}{kit}",
                tests=_t("tests/test_cells.py::test_area_against_kit"),
                figures=(Figure(f"area_ratio.{cell}", "<=", target, "x", "tests/test_cells.py::test_area_against_kit"),),
                source=issue)


ROWS += _width_rows("issue 15", {"dbuf_2": 8, "dbuf_8": 9, "dand2_2": 8, "dand4_2": 9, "dor2_2": 8,
                                 "dor4_2": 9, "dmaj3_2": 10})
# "every other single-rail domino cell narrower than today" (today's sites)
ROWS += _width_rows("issue 15", {"dbuf_4": 10, "dbufnf_2": 10, "dbufnf_4": 10, "dbufnf_8": 11, "dand2_4": 11,
                                 "dand3_2": 12, "dand3_4": 12, "dand4_4": 13, "dor2_4": 13, "dor4_4": 19,
                                 "dmaj3_4": 17, "dlaunch_2": 7, "dlatch_2": 11}, op="<")
# area ratios 1.5x better than before issue 15 (6.7x, 4.4x, 6.3x, 4.2x the kit cell)
ROWS += [_area_row("dbuf_2", 4.47, "issue 15"), _area_row("dand2_2", 2.93, "issue 15"),
         _area_row("dor4_2", 4.2, "issue 15"), _area_row("dmaj3_2", 2.8, "issue 15")]
_DOMINO = [c for c in library.names() if library.is_domino(c)]
ROWS += [
    Item("redrawn.no_slower", "check",
         "No dense single-rail cell's slowest data or clock arc at tt more than 5 % slower at the bench load "
         "than before the dense rows, nor its energy per cycle higher",
         _t("tests/test_sim.py::test_dense_rows_no_slower[*]", "tests/test_sim.py::test_against_before_limits"),
         source="issue 15"),
    Item("margin.keeper_upper", "check",
         "The keeper may not slow the slowest evaluate arc at ss by more than the stated fraction "
         "(a keeper at L 0.15 must fail). No fraction separates today's cells from the planted keeper "
         "(dmcc4_2 +6.7 %, planted +7.3 %): held instead as the keeper current at most keeper_ratio_max of "
         "the weakest pull-down's at ss (vukka/spec.py MARGIN); the slow-down is recorded",
         _t("tests/test_sim.py::test_keeper_slowdown_bounded[*]",
            "tests/test_sim.py::test_short_keeper_fails_the_slowdown_bound",
            "tests/test_sim.py::test_keeper_bound_gates_at_their_limits"),
         source="issue 15"),
    Item("margin.precharge_dyn", "check",
         "Precharge brings the dynamic node to 90 % VDD within the stated time at ss with the largest "
         "Liberty load (the minimum precharge in dbuf_8 must fail)",
         _t("tests/test_sim.py::test_precharge_dyn_in_time[*]",
            "tests/test_sim.py::test_minimum_precharge_fails_the_precharge_bound",
            "tests/test_sim.py::test_precharge_gates_at_their_limits"), source="issue 15"),
    Item("margin.precharge", "check",
         "Precharge brings the output below 10 % VDD within the clock's low phase at ss with the largest "
         "Liberty load, and the Liberty's min_pulse_width_low of CLK covers the precharge time (a domino "
         "output's max_capacitance is the largest load it precharges in the phase)",
         _t("tests/test_sim.py::test_precharge_in_time[*]",
            "tests/test_sim.py::test_max_capacitance_is_the_largest_load_precharged_in_the_phase",
            "tests/test_spec.py::test_domino_max_capacitance_only_below_the_rule"),
         figures=tuple(f for c in _DOMINO for f in (
             Figure(f"precharge_ns.{c}", "<=", MARGIN["precharge_max"] * 1e9, "ns",
                    f"tests/test_sim.py::test_precharge_in_time[{c}]"),
             Figure(f"pulse_cover.{c}", ">=", 1.0, "x", f"tests/test_sim.py::test_precharge_in_time[{c}]"))),
         source="issue 15"),
    Item("kind.declared", "check",
         "Each cell script declares its kind; a footed cell holds Y low with every input high through a "
         "precharge (a shorted footer must fail)", _t("tests/test_sim.py::test_footed_holds_in_precharge[*]",
                                                       "tests/test_sim.py::test_shorted_footer_fails_the_hold",
                                                       "tests/test_model.py::test_declared_kind_and_function_agree_with_model[*]"),
         source="issue 15"),
]
ROWS += _width_rows("issue 17", {"drand2_2": 13, "drxor2_2": 15, "drxor3_2": 24, "drha_2": 27})
ROWS += [_area_row("drxor2_2", 4.5, "issue 17"), _area_row("drha_2", 5.5, "issue 17")]
# the redrawn dual-rail cells against the same cells before (tests/cases/issue17_before.json)
_DCVS = ("drand2_2", "drxor2_2", "drxor3_2", "drha_2")
ROWS += [Item("redrawn.dcvs", "check",
              "No data or clock arc of drand2_2, drxor2_2, drxor3_2 or drha_2 at tt more than 10 % slower at the "
              "bench load than before the shared DCVS trees (every arc of the tt Liberty; none missing), and "
              "their energy per cycle, C*V^2 of the clock input counted, at least 30 % lower",
              _t("tests/test_dcvs.py::test_before_taken_at_the_bench_point",
                 "tests/test_dcvs.py::test_arcs_against_before[*]", "tests/test_dcvs.py::test_energy_against_before[*]",
                 "tests/test_dcvs.py::test_dcvs_criteria_at_their_limits[*]"),
              figures=tuple(Figure(f"dcvs_ratio.{k}.{c}", "<=", REDRAWN_DCVS[lim], "x", f"tests/test_dcvs.py::{t}[{c}]")
                            for c in _DCVS for k, lim, t in (
                                ("clock", "arc_ratio_max", "test_arcs_against_before"),
                                ("data", "arc_ratio_max", "test_arcs_against_before"),
                                ("energy", "energy_ratio_max", "test_energy_against_before"))),
              source="issue 17")]
ROWS += [Item("bench", "check",
              "An independent bench confirms every Liberty entry type (delay, transition, power, "
              "capacitance, leakage, constraints, pulse width) and every reported figure at tt and ss",
              _t("tests/test_bench.py::*"), source="issue 18")]
ROWS += _width_rows("issue 19", {"dfa_4": 35, "dcmp42_4": 71, "dmcc4_2": 25})
ROWS += [
    _area_row("dcmp42_4", 4.5, "issue 19"),
    Item("chain.dfa_4", "figure",
         "dfa_4 in a self-loaded 4-stage carry chain at tt: carry per stage at least 2x faster than fa_1's "
         "slower edge, energy per operation (clock included) at most 4x fa_1's",
         _t("tests/test_compare.py::test_self_loaded_chains"),
         figures=(Figure("chain.dfa_4.speedup", ">=", 2.0, "x", "tests/test_compare.py::test_self_loaded_chains"),
                  Figure("chain.dfa_4.energy_ratio", "<=", 4.0, "x", "tests/test_compare.py::test_self_loaded_chains")),
         source="issue 19"),
    Item("chain.dcmp42_4", "figure",
         "The 4:2 compressor's X3 -> S at least 2.5x faster than two fa_1 in series",
         _t("tests/test_compare.py::test_self_loaded_chains"),
         figures=(Figure("chain.dcmp42_4.speedup", ">=", 2.5, "x", "tests/test_compare.py::test_self_loaded_chains"),),
         source="issue 19"),
]

# issue 17, item 2: every input order on the dual-rail cells; charge sharing on the tree's internal nodes
_ORDERED = ("drand2_2", "drxor2_2", "drxor3_2", "drha_2")
ROWS += [
    Item("dualrail.every_order", "check",
         "Both rails of a pair never rise in one evaluate under any valid input code and any order of input "
         "arrival (every permutation of the input pairs, staggered in one evaluate, every output pair) at tt, ss "
         "and ff on the extracted netlists of drand2_2, drxor2_2, drxor3_2 and drha_2; a pair that rises together "
         "for one input order only must fail, the gate just past its limit on each side must fail",
         _t("tests/test_sim.py::test_every_order_dual_rail[*]", "tests/test_sim.py::test_every_order_gate_at_its_limits",
            "tests/test_sim.py::test_planted_order_fault_fails_one_order_only"),
         figures=tuple(Figure(f"orders_low_rail.{c}", "<", MARGIN["glitch_max"], "VDD",
                              f"tests/test_sim.py::test_every_order_dual_rail[{c}]") for c in _ORDERED),
         source="issue 17"),
    Item("margin.shared_nodes", "check",
         "vukka margin measures every rail and every internal node of the pull-down tree at tt, ss and ff after "
         "the worst input sequences that leave internal nodes discharged (all inputs high, and the valid code "
         "that discharges the most of them), then every low state of the rail: DYN droop and output glitch "
         "within share_droop_max and glitch_max; a planted internal-node capacitance and the gates just past "
         "their limits must fail",
         _t("tests/test_sim.py::test_sharing_covers_internal_nodes[*]",
            "tests/test_sim.py::test_internal_nodes_found_in_extraction[*]",
            "tests/test_sim.py::test_sharing_gates_at_their_limits",
            "tests/test_sim.py::test_planted_internal_capacitance_fails_sharing",
            *(f"tests/test_sim.py::test_margins_pass[{c}]" for c in _ORDERED)),
         figures=tuple(f for c in _ORDERED for f in (
             Figure(f"share_droop.{c}", "<", MARGIN["share_droop_max"], "VDD",
                    f"tests/test_sim.py::test_sharing_covers_internal_nodes[{c}]"),
             Figure(f"share_glitch.{c}", "<", MARGIN["glitch_max"], "VDD",
                    f"tests/test_sim.py::test_sharing_covers_internal_nodes[{c}]"))),
         source="issue 17"),
]


def rows():
    ids = [r.id for r in ROWS]
    dup = sorted({i for i in ids if ids.count(i) > 1})
    if dup:
        raise ValueError(f"vukka/brief.py: row ids used twice: {', '.join(dup)}")
    return list(ROWS)
