"""Gate-level runs of a test-structure block in Icarus with the cell models, annotated with
the SDF OpenSTA writes from the block's timing (vukka/tstiming.py: the Liberty delays at
the routed wires' loads):
- chains: the clock runs with a given evaluate (high) and precharge (low) phase after a
  reset; the run reads each chain's on-chip sticky fail flag (fail_<chain>) at the end:
  the bench compares nothing itself;
- rings: enable, then release the dividers' reset; the run counts each ring's edges
  between two edges of its divider output (the division ratio) and times them;
- arrays: every element at every input combination, and the static reference, read
  through the shared outputs at the end of evaluate (as CLK falls) and all low at the end
  of precharge (as CLK rises), against the element's Verilog model (vukka.model.truth).

Icarus reads the typical value of an SDF triple, so the SDF is written with typ
(-include_typ); it ignores TIMINGCHECK entries, which is why the latch and flop models
state their setup and hold as behaviour.
"""
import itertools
import re
from pathlib import Path

from . import ts, tools
from .tools import CELLS, VukkaError, run, tool


def masters(netlist_text):
    return tools.masters(netlist_text)


def powered(netlist_text):
    """A netlist whose supplies are wires (OpenROAD's write_verilog -include_pwr_gnd) with
    them as supplies, which the models need to give values."""
    t = re.sub(r"(?m)^(\s*)wire VPWR;", r"\1supply1 VPWR;", netlist_text)
    return re.sub(r"(?m)^(\s*)wire VGND;", r"\1supply0 VGND;", t)


def _bench(netlist, structs, sdf, body, wd, top="ts_block"):
    """Compile and run a testbench around the block in folder wd: every input a reg (clk
    0, rst 1, the others 0), every output a wire, the SDF annotated first; `body` is the
    rest of the module. netlist: the block's Verilog with supply connections. Returns
    vvp's output."""
    wd = Path(wd)
    wd.mkdir(parents=True, exist_ok=True)
    text = powered(Path(netlist).read_text())
    v = wd / f"{top}.pwr.v"
    v.write_text(text)
    ins, outs = ts.ports(structs)
    tb = ["`timescale 1ns / 1ps", "module tb;"]
    tb += [f"  reg {p} = 1'b{1 if p == 'rst' else 0};" for p in ins]
    tb += [f"  wire {p};" for p in outs]
    tb += [f"  {top} dut ({', '.join(f'.{p}({p})' for p in ins + outs)});",
           f'  initial $sdf_annotate("{sdf}", dut);']
    tb += body + ["endmodule", ""]
    (wd / "tb.v").write_text("\n".join(tb))
    models = [str(CELLS / f"{c}.v") for c in masters(text)]
    p = run([tool("iverilog"), "-g2012", "-gspecify", "-ginterconnect", "-o", str(wd / "tb.vvp"),
             str(wd / "tb.v"), str(v), *models], cwd=wd)
    if p.returncode:
        raise VukkaError(f"iverilog failed on the bench in {wd}:\n{p.stdout[-2000:]}")
    p = run([tool("vvp"), "-n", str(wd / "tb.vvp")], cwd=wd, hang_guard=3000)
    (wd / "vvp.log").write_text(p.stdout)
    if re.search(r"SDF ERROR", p.stdout):
        raise VukkaError(f"SDF annotation failed:\n{p.stdout[-2000:]}")
    return p.stdout


def chain_run(netlist, structs, sdf, wd, high_ns, low_ns, cycles=8):
    """Clock with an evaluate (high) phase of high_ns and a precharge (low) phase of
    low_ns: three cycles under reset, reset released in a low phase, `cycles` cycles;
    returns {chain: its fail flag at the end ('0', '1' or 'x')}."""
    chains = [s for s in structs if s["kind"] == "chain"]
    flags = [f"fail_{c['name']}" for c in chains]
    body = ["  integer k;", "  initial begin", "    #1;",
            f"    for (k = 0; k < 3; k = k + 1) begin #({low_ns}) clk = 1'b1; #({high_ns}) clk = 1'b0; end",
            f"    #({low_ns / 2}) rst = 1'b0; #({low_ns / 2});",
            f"    for (k = 0; k < {cycles}; k = k + 1) begin clk = 1'b1; #({high_ns}) clk = 1'b0; #({low_ns}); end"]
    body += [f'    $display("FLAG {f[5:]} %b", {f});' for f in flags]
    body += ["    $finish;", "  end"]
    out = _bench(netlist, structs, sdf, body, Path(wd) / f"chain_{high_ns}_{low_ns}")
    got = dict(re.findall(r"FLAG (\S+) (\S)", out))
    if len(got) != len(chains):
        raise VukkaError(f"the chain bench did not finish:\n{out[-2000:]}")
    return got


def ring_run(netlist, structs, sdf, wd, limit_ns=20000):
    """Rings held (en 0) and dividers reset, then enabled and released; per ring the
    number of ring rises between the 2nd and 3rd rises of its divider output, the ring
    period and the divider output's period. Returns {ring: {ratio, period_ns,
    div_period_ns}}."""
    rings = [s for s in structs if s["kind"] == "ring"]
    body = []
    for s in rings:
        n = s["name"]
        body += [f"  integer oc_{n} = 0, dc_{n} = 0, m1_{n} = 0, m2_{n} = 0;",
                 f"  realtime t1_{n} = 0, t2_{n} = 0;",
                 f"  always @(posedge dut.{n}_osc) oc_{n} = oc_{n} + 1;",
                 f"  always @(posedge div_{n}) begin dc_{n} = dc_{n} + 1;",
                 f"    if (dc_{n} == 2) begin m1_{n} = oc_{n}; t1_{n} = $realtime; end",
                 f"    if (dc_{n} == 3) begin m2_{n} = oc_{n}; t2_{n} = $realtime; end end"]
    done = " && ".join(f"dc_{s['name']} >= 3" for s in rings)
    body += ["  initial begin", "    #20 en = 1'b1;", "    #5 rst = 1'b0;",
             f"    while (!({done}) && $realtime < {limit_ns}) #10;"]
    body += [f'    $display("RING {s["name"]} %0d %0d %f %f", m2_{s["name"]} - m1_{s["name"]}, dc_{s["name"]}, '
             f't1_{s["name"]}, t2_{s["name"]});' for s in rings]
    body += ["    $finish;", "  end"]
    out = _bench(netlist, structs, sdf, body, Path(wd) / "ring")
    res = {}
    for n, ratio, dc, t1, t2 in re.findall(r"RING (\S+) (-?\d+) (\d+) (\S+) (\S+)", out):
        if int(dc) < 3:
            raise VukkaError(f"{n}: the divider output rose {dc} time(s) in {limit_ns} ns (it does not divide)")
        r, per = int(ratio), float(t2) - float(t1)
        res[n] = {"ratio": r, "div_period_ns": round(per, 4), "period_ns": round(per / r, 5) if r > 0 else None}
    if len(res) != len(rings):
        raise VukkaError(f"the ring bench did not finish:\n{out[-2000:]}")
    return res


def _array_reads(s):
    """[(inputs {port: 0/1}, expected outputs [0/1 per out port])] for one array: every
    element at every input combination, then the reference with the first input 0 and 1."""
    n = s["name"]
    logical, rb, cb, outs = ts.array_io(s)
    truth = ts.element_truth(s["cell"])
    ins_el = ts.element_pins(s["cell"])[0]
    reads = []
    for r, c in itertools.product(range(s["rows"]), range(s["cols"])):
        addr = {**{f"{n}_ra{i}": (r >> i) & 1 for i in range(rb)}, **{f"{n}_ca{j}": (c >> j) & 1 for j in range(cb)},
                f"{n}_ref": 0}
        for vec in itertools.product((0, 1), repeat=len(logical)):
            rails = {}
            for (name, pins), v in zip(logical, vec):
                rails[pins[0]] = v
                if len(pins) == 2:
                    rails[pins[1]] = 1 - v
            row = next(t for t in truth if all(t[p] == rails[p] for p in ins_el))
            reads.append(({**addr, **{f"{n}_in{k}": v for k, v in enumerate(vec)}}, [row[o] for o in outs]))
    for v in (0, 1):
        vec = {f"{n}_in{k}": (v if k == 0 else 0) for k in range(len(logical))}
        reads.append(({**{f"{n}_ra{i}": 0 for i in range(rb)}, **{f"{n}_ca{j}": 0 for j in range(cb)},
                       f"{n}_ref": 1, **vec}, [v] * len(outs)))
    return reads


def array_run(netlist, structs, sdf, wd, period_ns, only=None):
    """Every array read in turn at a clock of period_ns (50 % duty): a read's inputs are set
    in the evaluate phase before (the launch flops take them as CLK falls), its address and
    reference select as CLK falls after the read before; its outputs are checked at the
    end of its evaluate phase (as CLK falls: what the STA's readout check times), and every
    output low at the end of the precharge phase after (as CLK rises). only: the names
    of the arrays read (default all). Returns {array: {checks, errors, misses}}."""
    arrays = [s for s in structs if s["kind"] == "array" and (only is None or s["name"] in only)]
    reads = {s["name"]: _array_reads(s) for s in arrays}
    m = max(len(r) for r in reads.values())
    h = lo = period_ns / 2

    def setting(j, launched):
        """The inputs of read j (launched: taken by the flops at the fall) or its address
        and reference select (static)."""
        return [f"    {p} = 1'b{v};" for s in arrays for p, v in reads[s["name"]][min(j, len(reads[s["name"]]) - 1)][0].items()
                if ("_in" in p[len(s["name"]):]) == launched]

    def check(j, pre):
        L = []
        for s in arrays:
            n, rd = s["name"], reads[s["name"]]
            if j >= len(rd):
                continue
            outs = "{" + ", ".join(f"{n}_out{k}" for k in range(len(rd[j][1]))) + "}"
            exp = "".join("0" if pre else str(b) for b in rd[j][1])
            what = "precharge" if pre else "read"
            L.append(f"    chk_{n} = chk_{n} + 1; if ({outs} !== {len(exp)}'b{exp}) begin err_{n} = err_{n} + 1; "
                     f"$display(\"MISS {n} {what} {j}: %b, want {exp}\", {outs}); end")
        return L
    body = [f"  integer chk_{s['name']} = 0, err_{s['name']} = 0;" for s in arrays]
    body += ["  initial begin", "    #1;", f"    repeat (2) begin #({lo}) clk = 1'b1; #({h}) clk = 1'b0; end",
             f"    #({lo / 2}) rst = 1'b0;"] + setting(0, False) + [f"    #({lo / 2}) clk = 1'b1; #({h / 2});"]
    body += setting(0, True) + [f"    #({h / 2}) clk = 1'b0; #({lo});"]
    for j in range(m):
        body += ["    clk = 1'b1;", f"    #({h / 2});"] + (setting(j + 1, True) if j + 1 < m else [])
        body += [f"    #({h / 2});"] + check(j, False) + ["    clk = 1'b0;"]
        body += (setting(j + 1, False) if j + 1 < m else []) + [f"    #({lo});"] + check(j, True)
    body += [f'    $display("ARRAY {s["name"]} %0d %0d", chk_{s["name"]}, err_{s["name"]});' for s in arrays]
    body += ["    $finish;", "  end"]
    out = _bench(netlist, structs, sdf, body, Path(wd) / f"array_{'_'.join(s['name'] for s in arrays)}_{period_ns}")
    got = {n: {"checks": int(c), "errors": int(e)} for n, c, e in re.findall(r"ARRAY (\S+) (\d+) (\d+)", out)}
    if len(got) != len(arrays):
        raise VukkaError(f"the array bench did not finish:\n{out[-2000:]}")
    for n in got:
        got[n]["misses"] = re.findall(rf"MISS {n} .*", out)[:5]
    return got
