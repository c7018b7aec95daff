"""Timing of a test-structure block: OpenSTA with the Vukka Liberty (the evaluate and
precharge paths of each chain, and an SDF of the Liberty delays), then a gate-level
simulation of the block in iverilog with the cell models, SDF-annotated, at a given
clock: each chain launches d = 1 every cycle and its capture latch must hold 1 through
the following precharge; the testbench counts the cycles where it does not.

Icarus reads the typical value of an SDF triple, so the SDF is written with typ
(-include_typ); it ignores TIMINGCHECK entries, which is why the latch model states
its setup and hold as behaviour.
"""
import re

from . import liberty
from .tools import CELLS, VukkaError, run, tool, workdir, atomic_write


def sta(verilog, top, chains, corner="tt"):
    """OpenSTA on the block (ideal clock, no wire load): per chain the evaluate path into
    its capture latch (max) and the precharge path out of its last stage (min); writes
    build/gatesim/<top>.sdf. Returns (report text, {chain: arrival ns of the evaluate
    path}, sdf path)."""
    wd = workdir("gatesim")
    v = wd / f"{top}.v"
    v.write_text(verilog)
    sdf = wd / f"{top}.{corner}.sdf"
    lines = [f"read_liberty {liberty.lib_path(corner)}", f"read_verilog {v}", f"link_design {top}",
             "create_clock -name clk -period 4 [get_ports clk]",
             "set_input_delay 0 -clock clk [get_ports {d en}]"]
    for c in chains:
        lines += [f"puts \"== {c['name']} evaluate\"",
                  f"report_checks -path_delay max -to [get_pins {c['name']}_cap/D] -digits 4",
                  f"puts \"== {c['name']} precharge\"",
                  f"report_checks -path_delay min -fall_from [get_pins {c['name']}_s{c['stages'] - 1}/CLK] -digits 4"]
    lines.append(f"write_sdf -include_typ -no_timestamp -digits 4 {sdf}")
    p = run([tool("sta"), "-no_splash", "-exit"], cwd=wd, stdin="\n".join(lines) + "\n", split_stderr=True)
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


def simulate(verilog_pwr, top, cells, chains, sdf, half_ns, cycles=6):
    """Gate-level run at a clock of 2 x half_ns: returns {chain: failing cycles} (the
    first cycle, whose latch starts unknown, is not counted)."""
    wd = workdir("gatesim")
    v = wd / f"{top}.pwr.v"
    v.write_text(verilog_pwr)
    qs = [f"q_{c['name']}" for c in chains]
    tb = ["`timescale 1ns / 1ps", "module tb;", "  reg clk = 1'b0, d = 1'b1, en = 1'b0;",
          f"  wire {', '.join(qs)};", "  real half;", "  integer k;"]
    tb += [f"  integer f_{q} = 0;" for q in qs]
    ports = ", ".join([".clk(clk)", ".d(d)", ".en(en)"] + [f".{q}({q})" for q in qs] +
                      [f".{o}()" for o in _other_outputs(verilog_pwr, top, qs)])
    tb += [f"  {top} dut ({ports});", "  initial begin", f'    $sdf_annotate("{sdf}", dut);',
           "    if (!$value$plusargs(\"half=%f\", half)) half = 2.0;",
           f"    for (k = 0; k < {cycles}; k = k + 1) begin",
           "      #(half) clk = 1'b1;", "      #(half) clk = 1'b0;", "      #(half / 2);"]
    tb += [f"      if (k > 0 && {q} !== d) f_{q} = f_{q} + 1;" for q in qs]
    tb += ["      #(half / 2);", "    end"]
    tb += [f'    $display("FAILS {q} %0d", f_{q});' for q in qs]
    tb += ["    $finish;", "  end", "endmodule", ""]
    (wd / "tb.v").write_text("\n".join(tb))
    models = [str(CELLS / f"{c}.v") for c in sorted(cells)]
    p = run([tool("iverilog"), "-g2012", "-gspecify", "-ginterconnect", "-o", str(wd / "tb.vvp"),
             str(wd / "tb.v"), str(v), *models], cwd=wd)
    if p.returncode:
        raise VukkaError(f"iverilog failed on the {top} bench:\n{p.stdout[-2000:]}")
    p = run([tool("vvp"), "-n", str(wd / "tb.vvp"), f"+half={half_ns}"], cwd=wd)
    if re.search(r"SDF ERROR", p.stdout):
        raise VukkaError(f"SDF annotation failed:\n{p.stdout[-2000:]}")
    fails = dict(re.findall(r"FAILS q_(\S+) (\d+)", p.stdout))
    if len(fails) != len(chains):
        raise VukkaError(f"the {top} bench did not finish:\n{p.stdout[-2000:]}")
    return {k: int(n) for k, n in fails.items()}


def _other_outputs(verilog, top, known):
    m = re.search(r"\boutput\s+([^;]+);", verilog)
    return [o.strip() for o in m.group(1).split(",") if o.strip() not in known] if m else []
