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


def state_lines(table):
    """.ic lines for every node voltage at the end of the power-up; device-internal nodes are left to the op."""
    lines = []
    for name, values in table.items():
        if not name.startswith("v(") or "#" in name or name in HOLD_NODES:
            continue
        lines.append(f".ic {name}={values[-1]:.9e}")
    if not lines:
        raise ValueError("the power-up record has no node voltage")
    return lines


def joined(power, run):
    """The power-up record followed by the run record, whose time starts at the power-up's end."""
    end = power["time"][-1]
    t, pulse, supply = list(run.values())
    time = power["time"] + [end + x for x in t[1:]]
    return time, power["v(pulse)"] + pulse[1:], power["v(vdd)"] + supply[1:]


# The power-up runs to 3 us after the supply ramp in trap, and the rest in gear from every node voltage
# there, because gear stalls in the power-up and trap scatters the periods (doc/design_notes.rst).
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
        with open(os.path.join(folder, "startup_state.sp"), "w") as handle:
            handle.write("\n".join(state_lines(power)) + "\n")
        record, more = points.run_deck(folder, open(RUN_DECK).read(), "startup_run", "startup.dat")
        os.replace(record, os.path.join(folder, "startup_run.dat"))
        time, pulse, supply = joined(power, m.read_table(os.path.join(folder, "startup_run.dat")))
        with open(record, "w") as handle:
            handle.write("time v(pulse) v(vdd)\n")
            for row in zip(time, pulse, supply):
                handle.write(" ".join(f"{x:.12e}" for x in row) + "\n")
        figures = lfcpost.startup(folder, lfcpost.corner_vdd())
        figures["retries"] = retries + more
    except (ValueError, OSError, KeyError, subprocess.TimeoutExpired) as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    lfcpost.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
