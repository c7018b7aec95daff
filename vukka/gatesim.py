"""Timing of a test-structure block: OpenSTA with the Vukka Liberty (each chain's
evaluate and precharge paths, each array's readout, and an SDF of the Liberty delays),
then gate-level simulations of the block in iverilog with the cell models, SDF-
annotated:
- chains: the clock runs with a given evaluate (high) and precharge (low) phase after a
  reset; the run reads each chain's on-chip sticky fail flag (fail_<chain>) at the end:
  the bench compares nothing itself;
- rings: enable, then release the dividers' reset; the run counts each ring's edges
  between two edges of its divider output (the division ratio) and times them;
- arrays: every element at every input combination, and the static reference, read
  through the shared outputs late in evaluate (and all outputs low in precharge),
  against the element's Verilog model (vukka.model.truth).

Icarus reads the typical value of an SDF triple, so the SDF is written with typ
(-include_typ); it ignores TIMINGCHECK entries, which is why the latch and flop models
state their setup and hold as behaviour.
"""
import itertools
import re

from . import liberty, model, sdc, ts
from .tools import CELLS, VukkaError, run, tool, workdir, atomic_write


def sta(verilog, top, structs, corner="tt", bench="ts_block"):
    """OpenSTA on the block (the SDC of `bench`, vukka/spec.py: ideal clock, no wire load):
    per chain the evaluate path into its capture latch (max), the precharge path out of
    its last stage (min) and the checker path into its fail flop (max); per array the
    readout path to its outputs (max); writes build/gatesim/<top>.sdc and
    <top>.<corner>.sdf. Returns (report text, {chain: arrival ns of the evaluate path},
    sdf path)."""
    wd = workdir("gatesim")
    v = wd / f"{top}.v"
    v.write_text(verilog)
    sdf = wd / f"{top}.{corner}.sdf"
    ins, outs = ts.ports(structs)
    arrays = [s["name"] for s in structs if s["kind"] == "array"]
    readouts = [p for p in outs if any(p.startswith(f"{n}_out") for n in arrays)]
    sdc_file = sdc.write(bench, wd / f"{top}.sdc", inputs=ins, outputs=readouts)
    lines = [f"read_liberty {liberty.lib_path(corner)}", f"read_verilog {v}", f"link_design {top}",
             f"read_sdc {sdc_file}"]
    chains = [s for s in structs if s["kind"] == "chain"]
    for c in chains:
        n = c["name"]
        lines += [f"puts \"== {n} evaluate\"", f"report_checks -path_delay max -to [get_pins {n}_cap/D] -format full_clock_expanded -fields {{input_pins}} -digits 4",
                  f"puts \"== {n} precharge\"",
                  f"report_checks -path_delay min -fall_from [get_pins {ts.last_stage(c)}/CLK] -digits 4",
                  f"puts \"== {n} checker\"", f"report_checks -path_delay max -to [get_pins {n}_ff/D] -digits 4"]
    for a in (s for s in structs if s["kind"] == "array"):
        n = a["name"]
        lines += [f"puts \"== {n} readout\"",
                  f"report_checks -path_delay max -to [get_ports {n}_out*] -digits 4"]
    lines.append(f"write_sdf -include_typ -no_timestamp -digits 4 {sdf}")
    p = run([tool("sta"), "-no_init", "-no_splash", "-exit"], cwd=wd, stdin="\n".join(lines) + "\n", split_stderr=True)
    out = p.stdout + p.stderr
    if re.search(r"(?m)^Error", out) or not sdf.exists():
        raise VukkaError(f"OpenSTA failed on {top}:\n{out[-2000:]}")
    # Icarus has no use for the header's voltage/process triples (no typ): drop them
    atomic_write(sdf, re.sub(r"(?m)^ \((VOLTAGE|PROCESS|TEMPERATURE) .*\n", "", sdf.read_text()))
    atomic_write(wd / f"{top}.{corner}.sta.txt", out)
    arrival = {}
    for c in chains:
        sec = out.split(f"== {c['name']} evaluate")[1].split("==")[0]
        m = re.search(r"([\d.]+)\s+data arrival time", sec)
        if not m:
            raise VukkaError(f"OpenSTA reported no evaluate path into {c['name']}_cap")
        arrival[c["name"]] = float(m.group(1))
    return out, arrival, sdf


def _bench(verilog_pwr, structs, cells, sdf, body, tag, top="ts_block"):
    """Compile and run a testbench around the block: every input a reg (clk 0, rst 1,
    the others 0), every output a wire, the SDF annotated first; `body` is the rest of
    the module. Returns vvp's output."""
    wd = workdir("gatesim", tag)
    v = wd / f"{top}.pwr.v"
    v.write_text(verilog_pwr)
    ins, outs = ts.ports(structs)
    tb = ["`timescale 1ns / 1ps", "module tb;"]
    tb += [f"  reg {p} = 1'b{1 if p == 'rst' else 0};" for p in ins]
    tb += [f"  wire {p};" for p in outs]
    tb += [f"  {top} dut ({', '.join(f'.{p}({p})' for p in ins + outs)});",
           f'  initial $sdf_annotate("{sdf}", dut);']
    tb += body + ["endmodule", ""]
    (wd / "tb.v").write_text("\n".join(tb))
    models = [str(CELLS / f"{c}.v") for c in sorted(cells)]
    p = run([tool("iverilog"), "-g2012", "-gspecify", "-ginterconnect", "-o", str(wd / "tb.vvp"),
             str(wd / "tb.v"), str(v), *models], cwd=wd)
    if p.returncode:
        raise VukkaError(f"iverilog failed on the {tag} bench:\n{p.stdout[-2000:]}")
    p = run([tool("vvp"), "-n", str(wd / "tb.vvp")], cwd=wd, hang_guard=1200)
    (wd / "vvp.log").write_text(p.stdout)
    if re.search(r"SDF ERROR", p.stdout):
        raise VukkaError(f"SDF annotation failed:\n{p.stdout[-2000:]}")
    return p.stdout


def chain_run(verilog_pwr, structs, cells, sdf, high_ns, low_ns, cycles=8):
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
    out = _bench(verilog_pwr, structs, cells, sdf, body, f"chain_{high_ns}_{low_ns}")
    got = dict(re.findall(r"FLAG (\S+) (\S)", out))
    if len(got) != len(chains):
        raise VukkaError(f"the chain bench did not finish:\n{out[-2000:]}")
    return got


def ring_run(verilog_pwr, structs, cells, sdf, limit_ns=20000):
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
    out = _bench(verilog_pwr, structs, cells, sdf, body, "ring")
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


def array_run(verilog_pwr, structs, cells, sdf, half_ns):
    """Every array read in turn at a clock of 2 x half_ns: a read's inputs are set in the
    evaluate phase before (the launch flops take them at the clock's fall), its address
    and reference select once the read before has been checked; its outputs are checked
    3/4 into its evaluate phase, and every output low 3/4 into the precharge phase after.
    Returns {array: {checks, errors, misses}}."""
    arrays = [s for s in structs if s["kind"] == "array"]
    reads = {s["name"]: _array_reads(s) for s in arrays}
    m = max(len(r) for r in reads.values())
    h, lo = half_ns, half_ns
    body = [f"  integer chk_{s['name']} = 0, err_{s['name']} = 0;" for s in arrays]
    body += ["  initial begin", "    #1;",
             f"    repeat (2) begin #({lo}) clk = 1'b1; #({h}) clk = 1'b0; end",
             f"    #({lo / 2}) rst = 1'b0; #({lo / 2}) clk = 1'b1; #({h / 2});"]

    def setting(j, launched):
        """The inputs of read j (launched: taken by the flops at the fall) or its address
        and reference select (static: changed only after the current read is checked)."""
        return [f"    {p} = 1'b{v};" for s in arrays for p, v in reads[s["name"]][min(j, len(reads[s["name"]]) - 1)][0].items()
                if ("_in" in p[len(s["name"]):]) == launched]
    body += setting(0, True) + setting(0, False) + [f"    #({h / 2}) clk = 1'b0; #({lo});"]
    for j in range(m):
        body += ["    clk = 1'b1;", f"    #({h / 2});"] + (setting(j + 1, True) if j + 1 < m else []) + [f"    #({h / 4});"]
        for s in arrays:
            n, rd = s["name"], reads[s["name"]]
            if j < len(rd):
                outs = [f"{n}_out{k}" for k in range(len(rd[j][1]))]
                exp = "".join(str(b) for b in rd[j][1])
                body.append(f"    chk_{n} = chk_{n} + 1; if ({{{', '.join(outs)}}} !== {len(outs)}'b{exp}) "
                            f"begin err_{n} = err_{n} + 1; $display(\"MISS {n} read {j}: %b, want {exp}\", "
                            f"{{{', '.join(outs)}}}); end")
        body += (setting(j + 1, False) if j + 1 < m else []) + [f"    #({h / 4}) clk = 1'b0;", f"    #({lo * 3 / 4});"]
        for s in arrays:
            n = s["name"]
            outs = [f"{n}_out{k}" for k in range(len(reads[n][0][1]))]
            body.append(f"    chk_{n} = chk_{n} + 1; if ({{{', '.join(outs)}}} !== 0) begin err_{n} = err_{n} + 1; "
                        f"$display(\"MISS {n} precharge {j}: %b\", {{{', '.join(outs)}}}); end")
        body.append(f"    #({lo / 4});")
    body += [f'    $display("ARRAY {s["name"]} %0d %0d", chk_{s["name"]}, err_{s["name"]});' for s in arrays]
    body += ["    $finish;", "  end"]
    out = _bench(verilog_pwr, structs, cells, sdf, body, "array")
    got = {n: {"checks": int(c), "errors": int(e)} for n, c, e in re.findall(r"ARRAY (\S+) (\d+) (\d+)", out)}
    if len(got) != len(arrays):
        raise VukkaError(f"the array bench did not finish:\n{out[-2000:]}")
    for n in got:
        got[n]["misses"] = re.findall(rf"MISS {n} .*", out)[:5]
    return got
