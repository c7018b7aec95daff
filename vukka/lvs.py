"""Extraction (Magic) and LVS (netgen) against the hand-written CDL.

A pass needs all of: netgen's "Circuits match uniquely", no property errors, no
pin-matching failure, and empty badnets/badelements/properties in its JSON."""
import json
import os
import re
import shutil
import tempfile
from pathlib import Path

from .tools import tech, tool, run, VukkaError

EXTRACT = """
{readspice}
gds readonly true
gds read {gds}
load {top}
select top cell
extract path {wd}
{extract_opts}
extract all
{ext2spice}
ext2spice -o {out}
quit -noprompt
"""


def extract(gds, top, workdir, mode="lvs", cdl=None):
    """Magic extraction of top. mode: 'lvs' (no parasitics), 'c' (all capacitance) or
    'rc' (capacitance and extracted resistance). With cdl, ports follow the schematic's
    order. Magic works in a private folder and the netlist lands by rename, so two runs
    on the same cell never see each other's half-written files."""
    wd = Path(workdir).resolve()
    wd.mkdir(parents=True, exist_ok=True)
    suffix = {"lvs": "spice", "c": "c.spice", "rc": "rc.spice"}[mode]
    out = wd / f"{top}.{suffix}"
    e2s = {"lvs": "ext2spice lvs",
           "c": "ext2spice lvs\next2spice cthresh 0",
           # R+C: extresist on the extracted cell, then a netlist with both
           "rc": "ext2sim labels on\next2sim\nextresist tolerance 10\nextresist all\n"
                 "ext2spice lvs\next2spice cthresh 0\next2spice extresist on"}[mode]
    priv = Path(tempfile.mkdtemp(dir=wd, prefix=f".x_{top}_{mode}."))
    tmp = priv / out.name
    script = priv / "extract.tcl"
    script.write_text(EXTRACT.format(
        readspice=f"readspice {Path(cdl).resolve()}" if cdl else "",
        gds=Path(gds).resolve(), top=top, wd=priv, ext2spice=e2s, out=tmp,
        # LVS needs devices and connectivity only: without parasitics a routed block's
        # extraction takes 3.5 s, not 105 s (the ts block, 3021 instances)
        extract_opts="extract no all" if mode == "lvs" else ""))
    try:
        p = run([tool("magic"), "-dnull", "-noconsole", "-rcfile", str(tech("magic", "sky130A.magicrc")),
                 str(script)], cwd=priv, hang_guard=900)
    except BaseException:             # interrupted or hung: nothing of the run is kept
        shutil.rmtree(priv, ignore_errors=True)
        raise
    (wd / f"extract_{top}_{mode}.log").write_text(p.stdout)
    if not tmp.exists():             # the private folder is kept to look at
        raise VukkaError(f"Magic extraction of {top} wrote no netlist (see {wd}/extract_{top}_{mode}.log)")
    os.replace(tmp, out)
    shutil.rmtree(priv, ignore_errors=True)
    return out


def _subckt(path, top):
    """(ports, device count) of subckt top in a SPICE/CDL file."""
    ports, ndev, inside = None, 0, False
    lines = Path(path).read_text().replace("\n+", " ").splitlines()
    for ln in lines:
        t = ln.split()
        if not t or t[0].startswith("*"):
            continue
        if t[0].lower() == ".subckt" and t[1] == top:
            ports, inside = [p for p in t[2:] if "=" not in p], True
        elif inside and t[0].lower() == ".ends":
            break
        elif inside and t[0][0].upper() in "XMRCDQ":
            ndev += 1
    if ports is None:
        raise VukkaError(f"{path} has no subckt {top}")
    return ports, ndev


def netgen_lvs(layout_spice, top, cdl, workdir, cdl_top=None):
    """netgen LVS; returns (ok, summary line, details)."""
    wd = Path(workdir).resolve()
    # netgen does not check a cell without devices ("Not checked"); for those the
    # check is that the layout's ports, after Magic merges connected labels, are
    # exactly the schematic's.
    (lp, ln), (sp, sn) = _subckt(layout_spice, top), _subckt(cdl, cdl_top or top)
    if ln == 0 and sn == 0:
        ok = sorted(lp) == sorted(sp)
        return ok, "match (no devices; ports equal)" if ok else f"ports differ: layout {sorted(lp)} schematic {sorted(sp)}", None
    rep = wd / f"lvs_{top}.out"
    js = wd / f"lvs_{top}.json"
    for f in (rep, js):
        if f.exists():
            f.unlink()
    layout_spice, cdl = Path(layout_spice).resolve(), Path(cdl).resolve()
    p = run([tool("netgen"), "-batch", "lvs", f"{layout_spice} {top}", f"{cdl} {cdl_top or top}",
             str(tech("netgen", "sky130A_setup.tcl")), str(rep), "-json"], cwd=wd, hang_guard=900)
    (wd / f"lvs_{top}.log").write_text(p.stdout)
    if not rep.exists():
        raise VukkaError(f"netgen wrote no report for {top} (see {wd})")
    text = rep.read_text()
    problems = []
    if "Circuits match uniquely" not in text:
        problems.append("circuits do not match uniquely")
    if "Property errors were found" in text:
        problems.append("property errors")
    if re.search(r"(?i)pin matching failed|Top level cell failed pin matching", text):
        problems.append("pin matching failed")
    if js.exists():
        try:
            data = json.loads(js.read_text())
        except json.JSONDecodeError:
            data = []
        for circ in data if isinstance(data, list) else [data]:
            for key in ("badnets", "badelements", "properties"):
                if circ.get(key):
                    problems.append(f"{key} not empty")
                    break
    else:
        problems.append("no JSON report")
    ok = not problems
    return ok, ("match" if ok else "; ".join(sorted(set(problems)))), rep
