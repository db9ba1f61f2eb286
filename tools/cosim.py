import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import lfcmeas as m  # noqa: E402

# Benches whose deck joins the counter's logic through d_cosim, with the top module and its sources.
# ngspice lowercases sim_args, so the .vvp's name is lower case, and it lies in the run folder,
# where ngspice runs.
BENCHES = {"channel": ("lfc_counter_cosim", ("rtl/lfc_counter.sv", "benches/counter_cosim.sv"))}
VVP = "lfc_counter.vvp"
CLK_DECK = "benches/clk_buffer.sp"
CLK_RECORD = "clk_buffer.dat"
CLK_SOURCE = "clk_source.txt"
BRIDGE_DELAY = 1e-9  # s, the adc_bridge's delay in the channel deck
TIMEOUT_S = 600


def compile_counter(folder, top, sources):
    out = os.path.join(folder, VVP)
    if os.path.exists(out):
        os.remove(out)
    done = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", out] + [os.path.abspath(s) for s in sources],
                          capture_output=True, text=True, timeout=TIMEOUT_S)
    if done.returncode or not os.path.exists(out):
        raise ValueError(f"iverilog failed on the counter: {done.stdout}{done.stderr}")


def run_clk_buffer(folder, header):
    """Runs the clk source and the input buffer alone; returns the path of their record."""
    title, rest = open(CLK_DECK).read().split("\n", 1)
    deck = os.path.join(folder, "clk_buffer.sp")
    with open(deck, "w") as handle:
        handle.write(f"{title}\n.include {header}\n{rest}")
    record = os.path.join(folder, CLK_RECORD)
    if os.path.exists(record):
        os.remove(record)
    with open(deck[:-3] + ".log", "w") as log:
        status = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                timeout=TIMEOUT_S)
    if status.returncode or not os.path.exists(record):
        raise ValueError(f"the clk buffer's run failed or wrote no record, see {deck[:-3]}.log")
    return record


def clk_edges(t, v, vdd, least_gap=2e-9):
    """Start level and (time, level) of each mid-level crossing of the buffer's output."""
    rises = m.crossings(t, v, 0.5 * vdd, "rise")
    falls = m.crossings(t, v, 0.5 * vdd, "fall")
    edges = sorted([(x, 1) for x in rises] + [(x, 0) for x in falls])
    if len(edges) < 4:
        raise ValueError(f"the clk buffer's output crosses vdd/2 only {len(edges)} times")
    start = 1 if v[0] > 0.5 * vdd else 0
    level = start
    for k, (x, to) in enumerate(edges):
        if to == level:
            raise ValueError(f"two edges of the same sense at {x:g} s")
        if x - (edges[k - 1][0] if k else 0.0) < least_gap:
            raise ValueError(f"the clk buffer's edge at {x:g} s is too close to the one before or to the start")
        level = to
    return start, edges


def write_source(path, start, edges, delay=BRIDGE_DELAY):
    """A d_source file that gives the logic each crossing, late by the bridges' delay, as pulse gets."""
    lines = [f"0.000000000e+00 {start}s"] + [f"{x + delay:.9e} {to}s" for x, to in edges]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def prepare(folder, bench):
    """Compiles the counter and replays the clk buffer's output for a bench that needs them; an error
    or a time-out fails."""
    if bench not in BENCHES:
        return
    top, sources = BENCHES[bench]
    compile_counter(folder, top, sources)
    header = os.environ.get("SIGNOFF_HEADER")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not header or vdd is None:
        raise ValueError("SIGNOFF_HEADER or SIGNOFF_VDD is not set")
    table = m.read_table(run_clk_buffer(folder, header))
    t, v = list(table.values())[:2]
    write_source(os.path.join(folder, CLK_SOURCE), *clk_edges(t, v, float(vdd)))
