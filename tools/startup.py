import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import lfcmeas as m  # noqa: E402
import lfcpost  # noqa: E402
import points  # noqa: E402

POWER_DECK = "benches/startup.sp"
RUN_DECK = "benches/startup_run.sp"
HOLD_NODES = ("v(hold)", "v(holdctl)")  # the hold switch is not in the second run
RECORD = 395e-6  # after the power-up
SEGMENTS = 10
# A segment is first run with the truncation error allowed ten times larger (trtol 70), which takes about
# a quarter of the time on the logic edges, and one that ngspice stops on that way (up to 4 of 10 segments,
# at fast) is run again from the same state at the deck's own tolerance (doc/design_notes.rst).
SEGMENT_ATTEMPTS = ((1.0, "trtol=70"),) + points.ATTEMPTS
STATE_FILE = "startup_end.txt"


def state_nodes(names):
    """Every node voltage that the run deck has; device-internal nodes are left to the op."""
    nodes = [name for name in names if name.startswith("v(") and "#" not in name and name not in HOLD_NODES]
    if not nodes:
        raise ValueError("the power-up record has no node voltage")
    return nodes


def ic_lines(values):
    return [f".ic {name}={value:.12e}" for name, value in values.items()]


def with_state_output(body, nodes):
    """The run deck with lines that print every node's last value to STATE_FILE, for the next segment."""
    lines = ["let last = length(time) - 1"]
    for k in range(0, len(nodes), 20):
        chunk = " ".join(f"{name}[last]" for name in nodes[k:k + 20])
        lines.append(f"print {chunk} {'>' if k == 0 else '>>'} {STATE_FILE}")
    if body.count(".endc") != 1:
        raise ValueError(f"{RUN_DECK} needs one .endc")
    return body.replace(".endc", "\n".join(lines) + "\n.endc")


def read_state(path, nodes):
    values = {}
    for line in open(path):
        name, _, value = line.partition("=")
        name = name.strip().removesuffix("[last]")
        if name in nodes:
            values[name] = float(value)
    missing = [name for name in nodes if name not in values]
    if missing:
        raise ValueError(f"{path} has no value for {missing[0]}")
    return values


def joined(power, runs):
    """The power-up record followed by the run segments, each shifted to start where the one before ended."""
    time, pulse, supply = list(power["time"]), list(power["v(pulse)"]), list(power["v(vdd)"])
    for t, p, v in runs:
        end = time[-1]
        time += [end + x for x in t[1:]]
        pulse += p[1:]
        supply += v[1:]
    return time, pulse, supply


# The power-up runs to 3 us after the supply ramp in trap, and the rest in gear from every node voltage
# there, because gear stalls in the power-up and trap scatters the periods (doc/design_notes.rst). The
# rest runs in segments, each from every node voltage at the end of the one before.
def main(argv):
    if len(argv) > 2:
        print("usage: startup.py [SUPPLY_RAMP_SECONDS]", file=sys.stderr)
        return 2
    try:
        ramp = [("tpwr", float(argv[1]))] if len(argv) == 2 else []
        folder = lfcpost.run_dir()
        points.prepare(folder)
        raw, retries = points.run_deck(folder, open(POWER_DECK).read(), "startup_power", "startup_power.raw",
                                       ramp)
        power = m.read_ascii_raw(raw)
        nodes = state_nodes(list(power))
        state = {name: power[name][-1] for name in nodes}
        body = with_state_output(open(RUN_DECK).read(), nodes)
        runs = []
        for segment in range(SEGMENTS):
            tag = f"startup_run{segment}"
            with open(os.path.join(folder, "startup_state.sp"), "w") as handle:
                handle.write("\n".join(ic_lines(state)) + "\n")
            end = os.path.join(folder, STATE_FILE)
            if os.path.exists(end):
                os.remove(end)
            record, more = points.run_deck(folder, body, tag, "startup.dat", [("tseg", RECORD / SEGMENTS)],
                                           SEGMENT_ATTEMPTS)
            # A stopped attempt prints its state too; the one that ran through prints after its record.
            if not os.path.exists(end) or os.path.getmtime(end) < os.path.getmtime(record):
                raise ValueError(f"{tag}: no end state after the record")
            os.replace(record, os.path.join(folder, tag + ".dat"))
            retries += more
            runs.append(list(m.read_table(os.path.join(folder, tag + ".dat")).values()))
            state = read_state(end, nodes)
        time, pulse, supply = joined(power, runs)
        with open(os.path.join(folder, "startup.dat"), "w") as handle:
            handle.write("time v(pulse) v(vdd)\n")
            for row in zip(time, pulse, supply):
                handle.write(" ".join(f"{x:.12e}" for x in row) + "\n")
        figures = lfcpost.startup(folder, lfcpost.corner_vdd())
        figures["retries"] = retries
    except (ValueError, OSError, KeyError, subprocess.TimeoutExpired) as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    lfcpost.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
