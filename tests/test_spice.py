"""vukka.spice on real ngspice 45 and the sky130A kit (no mocks)."""
import re
from concurrent.futures import ThreadPoolExecutor

import pytest

from vukka import spice
from vukka.tools import VukkaError, tech

# (name, model, W, L): both flavours of each 1.8 V device Vukka uses, at the edges of the
# W 0.42..2 / L 0.15..1 range.
FETS = [
    ("n1", "nfet_01v8", 0.42, 0.15), ("n2", "nfet_01v8", 2.0, 1.0),
    ("l1", "nfet_01v8_lvt", 0.42, 0.15), ("l2", "nfet_01v8_lvt", 1.0, 0.5),
    ("p1", "pfet_01v8", 1.0, 0.15), ("p2", "pfet_01v8", 0.42, 1.0),
    ("h1", "pfet_01v8_hvt", 0.42, 0.15), ("h2", "pfet_01v8_hvt", 2.0, 0.5),
]


def fet_bench():
    """Each FET biased on, drain at VDD (saturation) and gate at VDD/2 (near threshold);
    the currents are vectors i<name>s, i<name>m."""
    lines, names = ["vdd vdd 0 {vdd}", "vhalf half 0 {vdd/2}"], []
    for n, model, w, l in FETS:
        if model.startswith("n"):
            lines += [f"X{n}s d{n}s vdd 0 0 sky130_fd_pr__{model} w={w} l={l}", f"vd{n}s d{n}s 0 {{vdd}}",
                      f"X{n}m d{n}m half 0 0 sky130_fd_pr__{model} w={w} l={l}", f"vd{n}m d{n}m 0 {{vdd}}"]
        else:
            lines += [f"X{n}s d{n}s 0 vdd vdd sky130_fd_pr__{model} w={w} l={l}", f"vd{n}s d{n}s 0 0",
                      f"X{n}m d{n}m half vdd vdd sky130_fd_pr__{model} w={w} l={l}", f"vd{n}m d{n}m 0 0"]
        names += [f"i{n}s", f"i{n}m"]
    ctl = ["op"] + [f"let {v} = abs(vd{v[1:]}#branch)" for v in names]
    return "\n".join(lines), "\n".join(ctl), names


def reference(name, workdir, body, ctl, names):
    """The same bench in its own ngspice run on the kit's full library section."""
    section, vdd, temp = spice.corner(name)
    deck = "\n".join([f"* reference {name}",
                      f".lib {tech('combined', 'sky130.lib.spice')} {section}",
                      f".param vdd={vdd}", f".temp {temp}", body, ".control", ctl]
                     + [f"echo VUKKA {name} {n} $&{n}" for n in names] + [".endc", ".end", ""])
    out = spice.run_deck(deck, workdir, f"ref_{name}")
    return {n: float(re.search(rf"^VUKKA {name} {n} (\S+)", out, re.M).group(1)) for n in names}


def test_corners_equal_full_library(tmp_path):
    body, ctl, names = fet_bench()
    corners = ["tt", "ss", "ff"]
    # The reference runs take ~4 s each (full library): run them side by side.
    with ThreadPoolExecutor(len(corners)) as ex:
        refs = dict(zip(corners, ex.map(lambda c: reference(c, tmp_path / f"ref_{c}", body, ctl, names),
                                        corners)))
    got = spice.run_corners(body, corners, ctl, tmp_path / "one", names=names)
    for c in corners:
        for n in names:
            assert got[c][n] == pytest.approx(refs[c][n], rel=1e-3), (c, n)
    # Corners and temperatures really differ (the switch is not a no-op).
    assert got["ff"]["in1s"] > got["tt"]["in1s"] > got["ss"]["in1s"]


def test_unknown_corner():
    with pytest.raises(VukkaError, match=r"unknown corner 'nokit' \(known: ff, ff_hot, ss, tt\)"):
        spice.corner("nokit")
    with pytest.raises(VukkaError, match="unknown corner 'nokit'"):
        spice.parse_corners("tt,nokit")
    assert spice.parse_corners("tt, ss") == ["tt", "ss"]


INV = """
.subckt inv a y vpwr vgnd
Xp y a vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
Xn y a vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
vdd vdd 0 {vdd}
va a 0 pulse(0 {vdd} 100p 20p 20p 500p 1n)
X1 a y vdd 0 inv
X2 y z vdd 0 inv
cl z 0 5f
"""

INV_CTL = """
tran 1p 1.2n
meas tran tphl trig v(a) val={vdd/2} rise=1 targ v(y) val={vdd/2} fall=1
meas tran tplh trig v(a) val={vdd/2} fall=1 targ v(y) val={vdd/2} rise=1
meas tran never trig v(a) val={vdd/2} rise=9 targ v(y) val={vdd/2} fall=9
"""


def test_inverter_delay_order(tmp_path):
    r = spice.run_corners(INV, "tt,ss,ff", INV_CTL, tmp_path, save=["v(a)", "v(y)"])
    for d in ("tphl", "tplh"):
        assert 0 < r["ff"][d] < r["tt"][d] < r["ss"][d]
    assert all(r[c]["never"] is None for c in r)
    assert (tmp_path / "wave_ss.dat").read_text().split()[:3] == ["time", "v(a)", "v(y)"]
    assert (tmp_path / "corners.log").exists()


def test_no_convergence_names_corner(tmp_path):
    body = "v1 a 0 1\nv2 a 0 2\nr1 a 0 1k"
    with pytest.raises(VukkaError, match="corner ss: simulation failed"):
        spice.run_corners(body, ["ss"], "op", tmp_path)


def test_one_thread(tmp_path, monkeypatch):
    """ngspice runs on one thread: it reads num_threads=1 from the .spiceinit run_deck
    writes, and its environment has OMP_NUM_THREADS=1 whatever the caller's is."""
    monkeypatch.delenv("OMP_NUM_THREADS", raising=False)
    deck = "* threads\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho VUKKA threads $num_threads\n" \
           "shell echo VUKKA omp $OMP_NUM_THREADS\n.endc\n.end\n"
    out = spice.run_deck(deck, tmp_path, "threads")
    assert re.search(r"^VUKKA threads 1$", out, re.M), out
    assert re.search(r"^VUKKA omp 1$", out, re.M), out
