"""DRC: Magic in drc(full) style and the kit's KLayout deck. Counts come from the
tools' reports (Magic's `drc listall why`, the KLayout .lyrdb), never exit codes."""
import re
import xml.etree.ElementTree as ET
from pathlib import Path

from .tools import tech, tool, run, VukkaError

MAGIC_DRC = """
gds readonly true
gds read {gds}
load {top}
select top cell
drc style drc(full)
drc check
drc catchup
set n 0
foreach {{why boxes}} [drc listall why] {{
  foreach b $boxes {{
    incr n
    puts "VUKKA_DRC_ERR {{$why}} $b"
  }}
}}
puts "VUKKA_DRC_COUNT $n"
quit -noprompt
"""


def magic_drc(gds, top, workdir):
    """Run Magic full DRC on top in gds. Returns (count, [messages])."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    script = workdir / f"drc_{top}.tcl"
    script.write_text(MAGIC_DRC.format(gds=Path(gds).resolve(), top=top))
    p = run([tool("magic"), "-dnull", "-noconsole", "-rcfile", str(tech("magic", "sky130A.magicrc")),
             str(script)], cwd=workdir, hang_guard=900)
    (workdir / f"drc_{top}.log").write_text(p.stdout)
    m = re.search(r"^VUKKA_DRC_COUNT (\d+)", p.stdout, re.M)
    if not m:
        raise VukkaError(f"Magic DRC of {top} did not finish (see {workdir}/drc_{top}.log)")
    errs = re.findall(r"^VUKKA_DRC_ERR \{(.*)\} (.*)$", p.stdout, re.M)
    return int(m.group(1)), errs


def klayout_drc(gds, top, workdir, threads=2):
    """The kit's sky130A_mr.drc with front- and back-end checks on. Returns
    (count, {rule: count})."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    rep = workdir / f"klayout_{top}.lyrdb"
    if rep.exists():
        rep.unlink()
    deck = tech("klayout", "drc", "sky130A_mr.drc")
    p = run([tool("klayout"), "-b", "-r", str(deck), "-rd", f"input={Path(gds).resolve()}",
             "-rd", f"top_cell={top}", "-rd", f"report={rep}", "-rd", "feol=true",
             "-rd", "beol=true", "-rd", "offgrid=true", "-rd", f"thr={threads}"],
            cwd=workdir, hang_guard=1800)
    (workdir / f"klayout_{top}.log").write_text(p.stdout)
    if not rep.exists():
        raise VukkaError(f"KLayout DRC of {top} wrote no report (see {workdir}/klayout_{top}.log)")
    root = ET.parse(rep).getroot()
    by = {}
    items = root.find("items")
    for it in (items if items is not None else []):
        cat = (it.findtext("category") or "?").strip("'")
        by[cat] = by.get(cat, 0) + 1
    return sum(by.values()), by
