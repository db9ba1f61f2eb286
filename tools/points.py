import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import cosim  # noqa: E402
import lfcmeas  # noqa: E402
import lfcpost  # noqa: E402

OSDI = ("mosvar", "psp103", "psp103_nqs", "r3_cmc")
# Several runs in one deck (alterparam and reset) stopped with 'timestep too small' where the same run
# alone did not, so each point gets an ngspice of its own. A point that still stops that way is run again
# with its largest step scaled (the deck's tscale), then with abstol at 10 fA and 100 fA, far below the
# smallest photocurrent, then in trap, and last with a fifth of the step. Every attempt keeps its log.
ATTEMPTS = ((1.0, None), (0.7, None), (0.5, None), (1.0, "abstol=1e-14"), (0.7, "abstol=1e-13"),
            (1.0, "method=trap"), (0.5, "method=trap abstol=1e-14"), (0.2, None))
SOLVER_FAILURES = ("Timestep too small", "simulation(s) aborted")
# The race deck's en source starts its 1 ns edge this long before the pin crosses vdd/2 (1 kohm and
# about 1 pF); the post checks the delay it got.
EN_LAG = 1.25e-9
RACE_SLEEP = 3e-6


def spiceinit(root):
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {os.path.join(kit, name + '.osdi')}" for name in OSDI]
    lines.append(f"setcs sourcepath = ( $sourcepath '{root}' )")
    return "\n".join(lines) + "\n"


def deck(body, header, netlist, overrides, option=None):
    title, rest = body.split("\n", 1)
    rest = rest.rstrip().removesuffix(".end").rstrip()
    params = "".join(f".param {name}={value}\n" for name, value in overrides)
    if option:
        params += f".option {option}\n"
    return f"{title}\n.include {header}\n.include {netlist}\n{rest}\n{params}.end\n"


def run_deck(folder, body, tag, record, overrides=(), attempts=ATTEMPTS):
    """Runs one deck with the retries; returns the path of the record it wrote and the retries it took."""
    produced = os.path.join(folder, record)
    for attempt, (scale, option) in enumerate(attempts, 1):
        path = os.path.join(folder, f"{tag}.try{attempt}.sp")
        with open(path, "w") as handle:
            handle.write(deck(body, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                              list(overrides) + [("tscale", scale)], option))
        log = path[:-3] + ".log"
        if os.path.exists(produced):
            os.remove(produced)
        with open(log, "w") as handle:
            status = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=handle,
                                    stderr=subprocess.STDOUT, timeout=1800)
        text = open(log).read()
        if any(word in text for word in SOLVER_FAILURES):
            print(f"{tag}: ngspice stopped at attempt {attempt}, see {log}", file=sys.stderr)
            continue
        if status.returncode or not os.path.exists(produced):
            raise ValueError(f"{tag}: ngspice failed or wrote no record, see {log}")
        return produced, attempt - 1
    raise ValueError(f"{tag}: ngspice stopped at every one of {len(attempts)} attempts")


def race(folder, body, vdd, currents=lfcpost.RACE_CURRENTS):
    """Each current's trip from a run that stops there, then one run a delay with en falling after it."""
    retries = 0
    for current in currents:
        tag = f"racetrip_{current:g}"
        record, tries = run_deck(folder, body, tag, "race.dat", [("isig", current), ("find", 1)])
        retries += tries
        t, trig = lfcpost.named(record, "time", "v(xdut.trig)")
        trips = lfcmeas.crossings(t, trig, 0.5 * vdd, "rise")
        if not trips:
            raise ValueError(f"{tag}: trig never rose")
        os.replace(record, os.path.join(folder, tag + ".dat"))
        for delay in lfcpost.RACE_DELAYS:
            tsleep = trips[0] + delay - EN_LAG
            tag = f"race_{current:g}_{delay:g}"
            overrides = [("isig", current), ("tsleep", f"{tsleep:.12e}"),
                         ("twake", f"{tsleep + RACE_SLEEP:.12e}")]
            record, tries = run_deck(folder, body, tag, "race.dat", overrides)
            os.replace(record, os.path.join(folder, tag + ".dat"))
            retries += tries
    return retries


def prepare(folder):
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(spiceinit(os.getcwd()))


def main(argv):
    if len(argv) < 3 or len(argv) == 4:
        print("usage: points.py BENCH DECK [PARAMETER VALUE...]", file=sys.stderr)
        return 2
    bench, deck_path = argv[1], argv[2]
    parameter, values = (argv[3], argv[4:]) if len(argv) > 3 else (None, [None])
    try:
        folder = lfcpost.run_dir()
        prepare(folder)
        cosim.prepare(folder, bench)
        body = open(deck_path).read()
        # A deck writes its record under its own name, so one deck can serve several benches.
        written = os.path.splitext(os.path.basename(deck_path))[0] + ".dat"
        retries = 0
        if bench.startswith("race"):
            currents = [float(value) for value in values] if parameter == "isig" else lfcpost.RACE_CURRENTS
            retries, values = race(folder, body, lfcpost.corner_vdd(), currents), []
        for value in values:
            if parameter is None:
                record, tries = run_deck(folder, body, bench, written)
                os.replace(record, os.path.join(folder, bench + ".dat"))
                retries += tries
                continue
            tag = f"{bench}_{value}"
            record, tries = run_deck(folder, body, tag, written, [(parameter, value)])
            os.replace(record, os.path.join(folder, tag + ".dat"))
            retries += tries
        figures = lfcpost.BENCHES[bench](folder, lfcpost.corner_vdd())
        figures["retries"] = retries
    except (ValueError, OSError, KeyError, subprocess.TimeoutExpired) as error:
        print(f"points {bench}: {error}", file=sys.stderr)
        return 1
    lfcpost.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
