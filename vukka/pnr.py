"""Place and route a block of Vukka cells with OpenROAD (vukka/flow/pnr.tcl), merge its
GDS with klayout.db, and check it: Magic full DRC and the kit's KLayout deck on the
merged GDS, netgen LVS of the Magic-extracted block against OpenROAD's CDL with the cell
CDLs in front."""
import math
import re
import time
from pathlib import Path

import klayout.db as kdb

from . import library, drc, lvs, lef, liberty, tools
from .rules import r, snap
from .spec import CORNERS, LIB_CORNERS, PNR, density
from .tools import VukkaError, pdk, tool, run, workdir, progress

FLOW = Path(__file__).parent / "flow" / "pnr.tcl"
TAP = "tap_1"
FILLERS = ["fill_8", "fill_4", "fill_2", "fill_1"]
GAPFILL = ["decap_12", "decap_8", TAP]      # tapped cells that fill the gaps left beside every cell
PHYSICAL = {TAP, *FILLERS, *GAPFILL}


def tech_lef():
    return pdk() / "libs.ref" / "sky130_fd_sc_hd" / "techlef" / "sky130_fd_sc_hd__nom.tlef"


def write_lef(path):
    """The LEF of every cell, from the layout as drawn now."""
    parts = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', ""] + lef.site()
    parts += [lef.macro(c) for c in library.names()]
    Path(path).write_text("\n".join(parts) + "END LIBRARY\n")


def masters(verilog):
    return tools.masters(verilog)


def floorplan(verilog, utilisation, min_width=0.0):
    """Die and core for the cells of the netlist at the given utilisation: a square-ish
    core on the site/row grid (the core origin a multiple of the site and row), at least
    min_width wide."""
    area = 0.0
    for m, _ in tools.instances(verilog):
        area += library.build(m).W * r("height")
    area /= utilisation
    sw, H = r("site.width"), r("height")
    rows = max(2, math.ceil(math.sqrt(area) / H))
    sites = max(40, math.ceil(area / rows / H / sw), math.ceil(min_width / sw))
    rows = max(2, min(rows, math.ceil(area / (sites * sw) / H)))
    m_x, m_y = PNR["margin"]["sites"] * sw, PNR["margin"]["rows"] * H   # pins; no PDN ring
    core = (m_x, m_y, m_x + sites * sw, m_y + rows * H)
    die = (0, 0, core[2] + m_x, core[3] + m_y)
    return " ".join(f"{v:.2f}" for v in die), " ".join(f"{v:.2f}" for v in core)


def merge(top, out_dir, lef_path):
    """DEF + cell GDS -> one GDS (klayout.db; the kit's layer map for LEF/DEF)."""
    opt = kdb.LoadLayoutOptions()
    cfg = opt.lefdef_config
    cfg.lef_files = [str(tech_lef()), str(lef_path)]
    cfg.map_file = str(pdk() / "libs.tech" / "klayout" / "tech" / "sky130A.map")
    ly = kdb.Layout()
    ly.read(str(out_dir / f"{top}.def"), opt)
    names = [c.name for c in ly.each_cell()]
    for n in names:
        if n != top and n in library.names():
            ly.cell(n).clear()
            ly.read(str(library.gds(n)))
    out = out_dir / f"{top}.gds"
    ly.write(str(out))
    return out


def with_spacers(cdl, deff, top):
    """OpenROAD's write_cdl leaves out SPACER masters; the decaps among them have devices,
    so add every placed decap from the DEF to the block's subckt (supplies by name)."""
    extra = []
    for inst, m in re.findall(r"^\s*-\s+(\S+)\s+(decap_\d+)\b", deff, re.M):
        ports = library.cdl(m).read_text().split(".subckt", 1)[1].split("\n")[0].split()[1:]
        nets = {"VPWR": "VPWR", "VPB": "VPWR", "VGND": "VGND", "VNB": "VGND"}
        extra.append(f"X{inst} {' '.join(nets[p] for p in ports)} {m}")
    if not extra:
        return cdl
    i = cdl.upper().rindex(".ENDS")
    return cdl[:i] + "\n".join(extra) + "\n" + cdl[i:]


def flow_env(pnr=PNR):
    """The VK_* variables of vukka/flow/pnr.tcl that come from the table (vukka/spec.py PNR)."""
    p = pnr["pdn"]
    return {"VK_TRACKS": ";".join(f"{layer} " + " ".join(f"{v:.3f}" for v in g) for layer, g in pnr["tracks"].items()),
            "VK_PIN_HOR": pnr["pin_layers"]["hor"], "VK_PIN_VER": pnr["pin_layers"]["ver"],
            "VK_RAIL_LAYER": p["rail_layer"], "VK_RAIL_WIDTH": f"{p['rail_width']:.3f}",
            "VK_STRAP_LAYER": p["strap_layer"], "VK_STRAP_WIDTH": f"{p['strap_width']:.3f}",
            "VK_STRAP_PITCH": f"{p['strap_pitch']:.3f}", "VK_STRAP_OFFSET": f"{p['strap_offset']:.3f}",
            "VK_SIGNAL_LAYERS": "-".join(pnr["signal_layers"]), "VK_SEED": str(pnr["seed"]),
            "VK_PADDING": str(pnr["padding_sites"])}


def rcx_rules(rc, pnr=PNR):
    """The kit's OpenRCX rules of an RC corner (nom, min, max)."""
    f = pdk() / pnr["timed"]["rcx_rules"].format(rc=rc)
    if not f.exists():
        raise VukkaError(f"no OpenRCX rules for RC corner '{rc}' in the kit ({f})")
    return f


def timed_env(sdc, clocks, pnr=PNR):
    """The VK_* of a block with a clock: buffers, clock tree, one SPEF per RC corner."""
    t = pnr["timed"]
    rcs = dict.fromkeys(CORNERS[c]["rc"] for c in LIB_CORNERS)
    return {"VK_SDC": str(sdc), "VK_RC_SIGNAL": t["rc_signal"], "VK_RC_CLOCK": t["rc_clock"],
            "VK_BUFFERS": " ".join(t["buffers"]), "VK_CTS_ROOT": t["cts_root"],
            "VK_CTS_BUFFERS": " ".join(t["cts_buffers"]), "VK_CTS_NETS": " ".join(clocks),
            "VK_RCX": ";".join(f"{rc} {rcx_rules(rc)}" for rc in rcs)}


def run_block(top, verilog, name=None, utilisation=PNR["utilisation"], tap_distance=PNR["tap_distance"],
              threads=PNR["threads"], out=None, sdc=None, clocks=("clk",)):
    """Place, route, merge and check a block in out (default build/pnr/<name>); with an
    SDC (a block with a clock) also buffer, build the clock tree and extract the routed
    wires (<top>.<rc>.spef, <top>.pwr.v). Returns a result dict."""
    t0 = time.time()
    out = Path(out) if out else workdir("pnr", name or top)
    out.mkdir(parents=True, exist_ok=True)
    used = masters(verilog)
    for m in used:
        library.check(m)
    t = PNR["timed"]
    inserted = {*t["buffers"], t["cts_root"], *t["cts_buffers"]} if sdc else set()   # the flow may place them
    for m in sorted(set(used) | PHYSICAL | inserted):
        library.draw(m)
    lef_path = out / "vukka.lef"
    write_lef(lef_path)
    vpath = out / f"{top}.v"
    vpath.write_text(verilog)
    # taps repeat every 2 x distance in a row: the widest master must fit between two
    # with room to move (the dual-rail cells carry their own tap columns, so their reach
    # is their own); one site of slack left 16 dfa_4 one slot short (DPL-0036); a row
    # holds two such spans
    widest = max(library.build(m).W for m in used)
    tap_distance = max(tap_distance, snap((widest + PNR["tap_slack_sites"] * r("site.width")) / 2))
    die, core = floorplan(verilog, utilisation, min_width=4 * tap_distance)
    libf = liberty.lib_path(PNR["corner"])
    if sdc and not libf.exists():
        raise VukkaError(f"a block with a clock needs the Liberty ({libf}): run make lib")
    env = {"VK_THREADS": str(threads), "VK_TECH_LEF": str(tech_lef()), "VK_LEF": str(lef_path),
           "VK_LIB": str(libf) if libf.exists() else "", "VK_VERILOG": str(vpath), "VK_TOP": top,
           "VK_DIE": die, "VK_CORE": core, "VK_TAP": TAP, "VK_TAP_DISTANCE": str(tap_distance),
           "VK_DENSITY": f"{density(utilisation):.2f}", "VK_FILLERS": " ".join(FILLERS),
           "VK_GAPFILL": " ".join(GAPFILL),
           "VK_OUT": str(out), "VK_CDLS": " ".join(str(library.cdl(m)) for m in library.names()),
           **flow_env(), **(timed_env(sdc, clocks) if sdc else {"VK_SDC": ""})}
    # a run that stops early must not leave an earlier run's results to be checked
    for f in (f"{top}.def", f"{top}.cdl", f"{top}.routed.v", f"{top}.pwr.v", f"{top}.gds", "drt.rpt",
              *(p.name for p in out.glob(f"{top}.*.spef"))):
        (out / f).unlink(missing_ok=True)
    progress(f"pnr {top}: {len(used)} masters, openroad ...")
    p = run([tool("openroad"), "-exit", "-no_init", str(FLOW)], cwd=out, env=env, hang_guard=3000)
    (out / "openroad.log").write_text(p.stdout)
    err = next((l for l in p.stdout.splitlines() if re.match(r"\[ERROR|Error:", l)), None)
    if err or not (out / f"{top}.def").exists() or not (out / f"{top}.cdl").exists():
        err = err or "no DEF written"
        raise VukkaError(f"OpenROAD failed on {top}: {err} (see {out}/openroad.log)")
    m = re.findall(r"Number of violations = (\d+)", p.stdout)
    res = {"top": top, "router_violations": int(m[-1]) if m else None, "die": die, "tap_distance": tap_distance}
    if sdc:
        res["spef"] = {rc: out / f"{top}.{rc}.spef" for rc in dict.fromkeys(CORNERS[c]["rc"] for c in LIB_CORNERS)}
        res["netlist"] = out / f"{top}.pwr.v"
        missing = [p.name for p in [res["netlist"], *res["spef"].values()] if not p.exists()]
        if missing:
            raise VukkaError(f"OpenROAD wrote no {', '.join(missing)} for {top} (see {out}/openroad.log)")
    gds = merge(top, out, lef_path)
    progress(f"pnr {top}: DRC and LVS ...")
    res["magic"], errs = drc.magic_drc(gds, top, out)
    res["magic_rules"] = sorted({w for w, _ in errs})
    res["klayout"], by = drc.klayout_drc(gds, top, out)
    res["klayout_rules"] = sorted(by)
    full = out / f"{top}.full.cdl"
    full.write_text("".join(library.cdl(m).read_text() + "\n" for m in library.names())
                    + with_spacers((out / f"{top}.cdl").read_text(), (out / f"{top}.def").read_text(), top))
    sp = lvs.extract(gds, top, out)
    res["lvs_ok"], res["lvs"], _ = lvs.netgen_lvs(sp, top, full, out)
    res["instances"] = len(tools.instances((out / f"{top}.routed.v").read_text()))
    x = [float(v) for v in die.split()]
    res["area_um2"] = round((x[2] - x[0]) * (x[3] - x[1]), 1)
    res["seconds"] = round(time.time() - t0, 1)
    return res


def every_cell_block():
    """A block that uses every row cell at least once: a launch gate, every domino cell in
    a chain (second inputs tied through the tie cell: AND inputs high, OR inputs low), the
    boundary latch, then every static buffer and inverter, the static gates and the
    flip-flop (side inputs at the level under which the chain's input reaches the output,
    a flop's clock on clk), and the decaps."""
    from . import model
    cells = library.names()
    domino = [c for c in cells if library.is_domino(c)]
    static = [c for c in cells if c.startswith(("buf_", "clkbuf_", "inv_"))]
    static += [c for c in cells if c not in domino + static and c != "dlaunch_2" and model.pins(c)[0]
               and not library.is_latch(c)]
    lines = ["module every_cell (clk, d, y);", "  input clk, d;", "  output y;", "  wire hi, lo;",
             "  tie_1 tie (.HI(hi), .LO(lo));", "  dlaunch_2 launch (.CLK(clk), .Q(d), .Y(n0));"]
    latches = [c for c in cells if library.is_latch(c)]
    k, chain = 0, domino + latches + static
    for c in chain:
        ins, outs, clk = model.pins(c)
        # a flop's D reaches Q at the clock edge with its reset low
        sens = {p: 0 for p in ins[1:]} if library.is_flop(c) else model.sensitize(c, ins[0])
        conn = [f".{ins[0]}(n{k})"] + [f".{p}({'hi' if sens[p] else 'lo'})" for p in ins[1:]]
        if clk:
            conn.append(f".{clk}(clk)")
        conn.append(f".{outs[0]}({'y' if c is chain[-1] else f'n{k + 1}'})")
        lines.append(f"  {c} u{k} ({', '.join(conn)});")
        k += 1
    for c in cells:
        if c.startswith("decap_"):
            lines.append(f"  {c} {c}_i ();")
    lines.insert(4, "  wire " + ", ".join(f"n{i}" for i in range(k)) + ";")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"
