# Vukka

A footed-domino arithmetic cell library for SKY130 (sky130A), with the static, clock and
physical cells it stands on. Every cell is a klayout.db script in `cells/` that draws each shape
from one rule table, `vukka/rules.py` (kit rule IDs and values, kit layers and device names,
and the 16-track template: SITE `vukka` 0.46 x 5.44 um, 0.70 um met1 rails centred on the row
edges, nwell from 3.06 um to the top rail, pins on li1 on the site/track grid). No PCells, no
kit cell is read into a cell.

## Use it

On a fresh machine with the EDA tools and the kit (`PDK_ROOT`, sky130A) in place:

    make all      # set up (pip install -e .) and draw + verify every cell

`make` installs into the `python3` it finds. To keep Vukka and its two Python packages in a
virtual environment instead, make one first and activate it before `make`:

    python3 -m venv .venv && . .venv/bin/activate

Run the tests (this is what `.ci/run` runs):

    make test     # set up (pip install -e '.[test]') and run pytest on the real tools

The tests start the whole library's characterisation (`vukka lib -c tt,ss,ff`) in a process
of its own at collection, with its own build folder, `build/characterised/` (its
`VUKKA_BUILD`), emptied first; the tests that compare views read its results from
`build/characterised/lib/` by that path, and no test writes there. Tests that need a failing
run make it in a temporary folder of their own. `vukka lib` and `make lib` write to
`build/lib/` as always.

Commands:

    vukka draw inv_1          # build/inv_1.gds from cells/inv_1.py and vukka/rules.py
    vukka verify inv_1        # Magic drc(full) + kit KLayout deck in context, netgen LVS vs cells/inv_1.cdl
    vukka verify --all        # every cell, in parallel (-j N); --report writes reports/cells.md
    vukka sim dbuf_2 -c tt,ss # extracted (C; --rc for R+C) netlist, ONE ngspice session for all corners:
                              # function against cells/dbuf_2.v (run in iverilog), arcs, energy, pin C
    vukka margin dbuf_2       # keeper ratio and fight, charge sharing, input noise, hold (criteria: vukka/spec.py);
                              # keeper slow-down, precharge time at the largest load, footed hold (vukka/bounds.py)
    vukka compare             # reports/compare.md: domino buffers vs sky130_fd_sc_hd, seed claims recomputed
    vukka lib -c tt,ss,ff     # characterise every cell (NLDM 7x7; data, evaluate, precharge arcs)
    make lib                  # ... and merge into lib/vukka__<corner>.lib and lib/vukka.lef (committed)
    vukka datasheet dbuf_2    # docs/dbuf_2.md (committed) and a layout picture under build/
    make report               # regenerate reports/cells.md and reports/compare.md
    make ci-report            # run the tests and write reports/ci.md (each check, count, time)
    vukka status              # the open list: what the brief and the issues ask that the last
                              # test run did not prove (--all: the met rows too)
    make release              # tag v<version> + build/release/vukka-<version>.tar.gz of lib/,
                              # docs/, cells/; refused while the open list holds a row

Corners: tt, ss and ff (the Liberty corners) and ff_hot (the hold margin); each one's model
section, VDD, temperature and RC corner are in vukka/spec.py, the one table of corners and limits.

    vukka ts chain --stages 32 | vukka ts array --rows 8 --cols 8 | vukka ts ring
                              # the brief's test structures through a pipe: each step reads the
                              # structures before it (JSON on stdin) and adds its own; a step whose
                              # output is a pipe passes them on, the last one (output a terminal or
                              # a file; --run forces it) builds them in a folder of its own,
                              # build/ts/<structures>[.N] (or --out DIR, which must be new):
                              # OpenROAD places and routes the block with buffers on nets past the
                              # Liberty's limits and a clock tree of clkbuf_4/8/16 (vukka/pnr.py),
                              # Magic + KLayout DRC, netgen LVS, OpenRCX SPEF per RC corner, OpenSTA
                              # at tt/ss/ff with it (vukka/tstiming.py), and gate-level runs with
                              # its SDF at clocks taken from the STA (vukka/gatesim.py); it writes
                              # result.json and ts.md there and exits 1 if anything fails, saying
                              # which path, by how much, and the STA's slack for it
    make ts-report            # the same run into build/ts/report, its ts.md to reports/ts.md

What the structures are (vukka/ts.py); every flop resets through the block's `rst`:
- `ts ring [--stages 11] [--div 4]`: one ring per static drive (inv_1, and buf_4/8/16 closed by
  an inv_1) behind a dlaunch_2 enable (`en`), each followed by `div` dffr_1 toggle stages, so
  its pin `div_<ring>` runs at f / 2^div. The gate-level run counts the ring's edges per divider
  edge: it must be 2^div; a ring that outruns the first divider stage is reported as such.
- `ts chain --stages N [--carry | --compressor]`: a launch flop (dffr_1 on the clock's fall,
  toggling every cycle) into dlaunch_2, N dbuf_2 stages (or, with --carry, dmaj3_2 with the
  carry rippling through C, A and B from launch flops so that every stage propagates; or,
  with --compressor, N 4:2 compressors dcmp42_4 with X3 the previous sum and the other
  inputs the launched value, so that the path runs X3 -> S1 -> S through both full adders
  inside every stage), the capture latch dlatch_2, and an on-chip checker: an
  expected-value flop, xor2_1, and a sticky fail flop (`fail_<chain>`, set by a mismatch,
  cleared only by `rst`).
- `ts array --rows R --cols C [--element X] [--reference buf_4]`: an R x C array of a library
  domino cell (pins from its Verilog model), by default the 4:2 compressor dcmp42_4; each
  input from a launch flop through a buf_8 (and an inverter for the other rail of a
  dual-rail input) to launch gates in every row, one per as many elements as load it to half
  its max_capacitance (4 compressors); row/column address decode and one shared output per
  element output through a NAND/NOR AND-OR readout; `<array>_ref` selects a static
  reference path (launch gate + the reference cell) instead. The gate-level run reads every
  element at every input code and the reference against the element's model at the end of
  each evaluate phase, and every output low at the end of each precharge phase.

How the clocks are set (vukka/tstiming.py): OpenSTA at tt with the routed wires gives each
check of a structure its slack at the SDC's clock (the chain's evaluate path into the
latch, its checker path, the launch flops' Q at the launch gates, the array's readout and
its precharge, every clocked cell's min_pulse_width); the shortest period (50 % duty) at
which all have slack >= 0 is the structure's limit. Its gate-level run must pass at
limit x 1.1 and fail at limit x 0.8 (vukka/spec.py TS), with the STA's slack at both clocks
reported. The brief's full-size run and its figures (cells, area, arrivals at tt/ss/ff,
the clocks, the ring periods, wall time and peak memory) are in reports/ts.md.

## Cells

- static: inv_1/2/4/8/16, buf_4/8/16, clkbuf_4/8/16, tie_1 (HI/LO), and for the test
  structures nand2_1, nor2_1, xor2_1 (NOR2 + AOI21) and dffr_1 (positive-edge D flip-flop,
  C2MOS master-slave with NOR2 latches, asynchronous active-high reset R; setup, hold,
  recovery and removal from vukka sim in its Liberty ff group) -- builders in vukka/static.py
- physical: tap_1 (placed by OpenROAD tapcell), fill_1/2/4/8, decap_4 and decap_8/12 (these
  two with their own substrate and nwell taps in their first site: the flow fills every gap
  beside a cell with them and tap_1, so that no cell is out of latch-up reach)
- domino (pfet precharge, nfet_01v8_lvt evaluate, hvt long-channel keeper, HI-skew inverter):
  dbuf_2/4/8 (footed), dbufnf_2/4/8 (footless), dand2/3/4 and dor2/4 at drives 2 and 4,
  the majority (carry) dmaj3_2/4, and the launch gate dlaunch_2 (Y = Q & CLK). The
  single-rail cells are drawn in one dense frame (vukka/dense.py): output inverter, one
  rail column shared with the clocked footer/precharge pair, the pull-down placed item by
  item as close as the rule table allows, the keeper in the pmos row over the pull-down,
  no margin beyond the abutment spacing; dor has one footer for all branches, dmaj3 one
  shared tree (DYN-A-B, DYN-C-(A|B)) over one footer
- boundary latch dlatch_2: transparent while CLK is high, holds through precharge
  (setup/hold in reports/compare.md)
- dual-rail (DCVS) on shared trees (vukka/dcvs.py): drand2_2 (AND/NAND, 12 sites),
  drxor2_2 (XOR/XNOR, 14), drxor3_2 (sum, 3-input XOR, 18), drha_2 (half adder: the sum's
  and the carry's trees side by side, 25). The cell script gives the pull-down as one tree
  of branches that both rails' dynamic nodes discharge through (XOR2: 6 evaluate devices and
  2 footers for 12 and 4), two branches into split footers that share VGND with the output
  inverters, the precharge devices over them and the keepers between; the frame searches
  the tree's layout as unbroken diffusion strips (fewest breaks first), places each item
  as close as the rule table allows, joins internal nodes on met1 or met2 levels over the
  nmos and inputs with several gates on li1, a poly bar or met2 tracks, and draws the
  narrowest arrangement whose pins all reach the grid. No tap inside (VPB/VNB pins: the
  row's taps). A tree node can have a precharge pmos of its own (drxor3_2's P and Q:
  without them a low state shared 0.47 VDD of its rail's charge with nodes an earlier
  evaluate discharged). dfa_4 and dcmp42_4 still draw every rail as a footed sum of
  products, rails side by side with a tap column between them; inputs that several rails
  use joined on met2. vukka sim applies every valid dual-rail code and fails a cell if
  both rails of an output pair rise; vukka/orders.py applies every valid code in every
  order of the input pairs' arrival (tt, ss, ff) and fails a rail that must stay low past
  the glitch limit; vukka margin's charge sharing starts each low state after an
  all-high evaluate and after the valid code that discharges most of the tree's
  internal nodes, and reports every internal node's levels
- dmcc4_2: 4-bit Manchester carry chain in multiple-output domino (C1..C4 from G0..G3,
  P0..P3, CI): every carry node precharged and kept, pass devices joining neighbouring
  nodes on met2
- dcmp42_4: dual-rail 4:2 compressor (X1..X4, CI pairs in; S, C, CO pairs out): two full
  adders cascaded in one evaluate phase, eight rails in one cell; the inner sum S1 is a
  rail like the others (not a pin) whose output joins the second adder's gates on met2.
  vukka margin measures its inner rails too, vukka sim checks its inner pair for both
  rails rising, and its characterisation shares the first adder among the load copies of
  the outputs behind it (vukka/characterize.py)

## Flow and layout of the repository

    vukka/rules.py      the one rule table (rules, layers, devices, template)
    vukka/draw.py       drawing helpers: frame, device stacks, contacts, pads, straps, pins
    vukka/families.py   static inverter/buffer families; vukka/physical.py: tap, fill, tie, decap
    vukka/static.py     static gates and the flip-flop of the test structures
    cells/X.py, X.cdl   one cell: its devices, sizes and wiring; its hand-written schematic.
                        X.py also declares what the cell is, KIND (footed domino, footless
                        domino, dual-rail domino, latch, flop, static, physical) and FUNCTION
                        (per output a Python expression over its input pins; the forms per
                        kind in vukka/library.py); vukka.library.kind/is_domino/is_footed read
                        it, tests hold it against the Verilog model over the full truth table
    vukka/schematic.py  what a schematic says: devices, domino rails, pull-down paths, levels
    vukka/context.py    a cell between taps and in a mirrored abutment array
    vukka/drc.py        Magic full DRC, KLayout sky130A_mr.drc (feol, beol)
    vukka/lvs.py        Magic extraction, netgen LVS
    vukka/verify.py     the verify command; vukka/anticopy.py: XOR against sky130_fd_sc_hd
    vukka/domino.py     domino cells (series/parallel/majority pull-downs; buffers are one-input ANDs)
    vukka/dense.py      the dense single-rail frame those pull-downs are placed in
    vukka/dcvs.py       dual-rail cells on one shared pull-down tree: arrangement, placement, wiring
    vukka/orders.py     every valid dual-rail code in every order of input arrival
    vukka/precharge.py  a domino cell's precharge at a load: its outputs' max_capacitance (the
                        largest load precharged within the clock's low phase at ss) and CLK's
                        min_pulse_width_low (that precharge at each corner, with a guard band)
    vukka/latch.py      the domino-to-static boundary latch (clocked-inverter latch, own clock inverter)
    cells/X.v           Verilog model with specify; vukka/model.py runs it in iverilog
    vukka/spice.py      ngspice 45: one session, all corners (cornersel wrapper of the kit models)
    vukka/spec.py       the one table of corners and limits: CORNERS (section, VDD, temperature,
                        RC), LIB_CORNERS, LIBERTY (grid, max_transition, max_capacitance rule,
                        thresholds, units), SDC (each bench's clock and I/O), PNR (tracks, PDN,
                        layers, router seed, density, threads), SIM and MARGIN (bench, criteria);
                        the template stays in rules.py
    vukka/sdc.py        SDC text of a bench or block from the table (OpenSTA reads it)
    vukka/speccheck.py  the table against the brief, lib/, the LEF, OpenROAD's DEF and the SDC
    vukka/brief.py      the brief as rows, each with the tests and figures that prove it
    vukka/status.py     vukka status: the rows the last test run did not prove; vukka/release.py
    vukka/sim.py        vukka sim; vukka/margin.py: vukka margin; vukka/bounds.py: the keeper's
                        slow-down, the precharge time and the footed hold (one ngspice session)
    vukka/redraw.py     a redrawn cell against its figures before (issue 17: every tt Liberty arc
                        at the bench point, energy with the clock's C*V^2; tests/cases/issue17_before.json)
    vukka/compare.py    the comparison with the kit's cells
    vukka/characterize.py, liberty.py, lef.py, datasheet.py   the views (lib/, docs/)
    vukka/pnr.py, flow/pnr.tcl   OpenROAD place and route, GDS merge, block DRC and LVS
    vukka/ts.py, gatesim.py      test structures; OpenSTA and SDF gate-level simulation of them
    reports/            generated reports (`make report`)
    tests/              pytest on the real tools; tests/cases: inputs we write

Files a test takes from elsewhere would be kept in `tests/fixtures/`; there are none: the
tests read the kit (its cells, models and decks) from `$PDK_ROOT` at run time and keep no
copy of it.

Generated files (GDS, extraction, SPEF, DEF, logs) go to `build/` and are never committed;
`VUKKA_BUILD` names another build folder (and `VUKKA_ROOT` another tree of `cells/`).

## What is not yet met

`vukka/brief.py` is the brief as one table: every cell of the first release, the phase 2
items, the test structures, the nine checks of the CI list, the damaged copies and the four
planted faults, the brief's commands as typed (the full-size pipe included), and the figures
the open issues set as targets (cell widths in sites, area against the kit, chain speed-ups).
Each row names the tests that prove it and the figures a test must measure. `vukka status`
prints every row that the last test run (build/ci_times.json) did not prove, with the
reason: a named test that did not run or failed, a figure not measured or short of its
target. No row is marked met by hand. `.ci/run` prints the list after the tests, whatever
they gave; in CI only results newer than the run's start count, and the run's wall time is
the figure of the 60-minute row.

## Checks and what a pass means
- DRC: each cell is placed as OpenROAD tapcell would place it (tap, cell, tap) and in an
  abutment array (beside itself, its mirror and inv_1) in three mirrored rows that share both
  rails. Magic (drc(full), counted from `drc listall why`) and the kit's KLayout deck (one run on
  one array of all contexts, counted from the .lyrdb) must both report 0.
- LVS: netgen must say "match uniquely" with no property errors, no pin-matching failure and
  empty bad-net/element/property lists. netgen does not check cells without devices (tap, fill);
  for those the extracted ports (after Magic merges connected labels) must equal the CDL's.
- Damaged copies the tests make and must catch: a poly spacing cut below poly.2, the only
  contact of a node removed, an inner node cut (in a CDL and in a layout), two pins swapped.
- Anti-copy: an XOR of diff, poly, li1 and met1 finds no cell equal to any sky130_fd_sc_hd cell.
- Bad input is a one-line error (`vukka: error: ...`, exit 2, no traceback): an unknown
  cell or corner, a kit that is not sky130A, a missing tool, a rule value in
  `vukka/rules.py` that is not a positive number (checked before every command), a cell
  script with a syntax error or one that raises (its file and line are named).
- Ctrl-C: the running tools are stopped and the command ends with one line (exit 130).
  Every file is written whole (temp file, then rename); the merged views (`lib/*.lib`,
  `lib/vukka.lef`) and a cell's own views are swapped in as one set, and a rename that
  fails puts the old set back: never views of two generations.
- Hang guards: every tool run has a time after which it is taken to hang and stopped
  ("hang guard: <tool> stopped after N s"). It is not a pass mark: no verdict depends on
  wall time, and every search (setup/hold windows, pulse heights, tracks) is bounded by a
  count of steps or grid points.

## Notes
- Python packages: `klayout` (PyPI) and `pytest`. Everything else is the machine's own tools.
- Simulation uses the kit's `combined/continuous` models (loads in ~0.1 s; the full
  `combined/sky130.lib.spice` takes ~4 s) and gives the same currents (tests/test_spice.py).
- Domino cells are larger than the kit's 2.72 um-tall cells: the template is 16 tracks
  (5.44 um) and each domino cell has a keeper, precharge, stack and output inverter in one
  row. In the dense frame the pmos row sets a single-rail cell's width: the L = 1.0 keeper
  and its spacing from the precharge gate (hvtp.4) take 1.36 um of it.
- Decaps are nmos-only (gate on VPWR): with full-span gates a pmos twin's gate pad cannot share
  the middle channel under poly.2.
