import csv
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model  # noqa: E402

CONFIG = "signoff/lfc.toml"
CORNERS = ("tt", "slow", "fast", "slow_cold")
SUPPLIES = (1.08, 1.12, 1.16, 1.20, 1.24, 1.28, 1.32)  # V, at tt and 27 C
TEMPERATURES = (0, 10, 20, 30, 40, 50, 60, 70)  # C, at tt and 1.2 V
CURVE_POINTS = 61
SWEEP_CURRENTS = (10e-9, 100e-9, 1e-6)  # A, for the supply and temperature curves
PARAMETERS = ("g_sig", "g_amb", "i_floor", "c_ramp", "v_offset", "v_step", "t_rise", "t_fall", "t_hold")
SCALES = {"g_sig": ("g_sig", 1.0), "g_amb": ("g_amb", 1.0), "i_floor_pa": ("i_floor", 1e-12),
          "c_ramp_pf": ("c_ramp", 1e-12), "v_offset_mv": ("v_offset", 1e-3), "v_step_mv": ("v_step", 1e-3),
          "t_rise_ns": ("t_rise", 1e-9), "t_fall_ns": ("t_fall", 1e-9), "t_hold_ns": ("t_hold", 1e-9)}
_LINE = re.compile(r"^(\w+) ([^:]+): (.*)$")


def parse_sim(text, bench):
    """Figures of each run that `signoff sim` printed for one bench, by the run's name."""
    runs = {}
    for line in text.splitlines():
        match = _LINE.match(line)
        if not match or match.group(1) != bench:
            continue
        figures = {}
        for item in match.group(3).split(", "):
            name, _, value = item.partition("=")
            try:
                figures[name] = float(value)
            except ValueError:
                raise ValueError(f"{bench} {match.group(2)}: unreadable figure {item!r}") from None
        runs[match.group(2)] = figures
    if not runs:
        raise ValueError(f"signoff sim printed no figures of {bench}")
    return runs


def parameters(figures):
    missing = [name for name in SCALES if name not in figures]
    if missing:
        raise ValueError(f"fitted parameters missing: {missing}")
    return {key: figures[name] * scale for name, (key, scale) in SCALES.items()}


def sim(bench, out, corners, at=None, cores=4, reuse=False):
    log = os.path.join(os.path.dirname(out), os.path.basename(out) + ".log")
    if reuse and os.path.exists(log):
        return parse_sim(open(log).read(), bench)
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners), "-j", str(cores), "--out", out]
    if at:
        command += ["--at", at]
    result = subprocess.run(command, capture_output=True, text=True, timeout=7200)
    with open(log, "w") as handle:
        handle.write(result.stdout + result.stderr)
    return parse_sim(result.stdout, bench)


def model_points(folder, params, curve=0, currents=None):
    os.makedirs(folder, exist_ok=True)
    found = model.run_model(folder, params, curve)
    return found if currents is None else {x: found[x] for x in currents}


def write(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def main(argv):
    # --reuse takes the figures of an earlier run's logs in OUT_DIR instead of simulating again
    reuse = argv[2:] == ["--reuse"]
    if len(argv) != 2 and not reuse:
        print("usage: model_curves.py OUT_DIR [--reuse]", file=sys.stderr)
        return 2
    out = argv[1]
    os.makedirs(out, exist_ok=True)
    try:
        # corners: the whole model bench, so the transistor points come with the fit
        runs = sim("model", os.path.join(out, "corners"), CORNERS, reuse=reuse)
        rows, agreement = [], []
        for corner in CORNERS:
            figures = runs[corner]
            params = parameters(figures)
            curve = model_points(os.path.join(out, "icarus", corner), params, CURVE_POINTS)
            rows += [(corner, "model", current, f) for current, f in curve.items()]
            for current in model.CURRENTS:
                label = f"{current * 1e9:g}na"
                rows.append((corner, "transistor", current, figures[f"f_transistor_{label}_khz"] * 1e3))
            agreement.append([corner, figures["error_pct"]] + [figures[name] for name in SCALES])
        write(os.path.join(out, "transfer.csv"), ("corner", "view", "current_a", "frequency_hz"), rows)
        write(os.path.join(out, "agreement.csv"), ["corner", "error_pct"] + list(SCALES), agreement)

        # supply and temperature at tt, fitted at each point
        for name, at, values in (("supply", "vdd", SUPPLIES), ("temperature", "temp", TEMPERATURES)):
            fits = sim("model_fit", os.path.join(out, name), ("tt",), f"{at}={','.join(map(str, values))}",
                       reuse=reuse)
            rows = []
            for run, figures in sorted(fits.items()):
                value = float(run.rsplit("=", 1)[1])
                points = model_points(os.path.join(out, "icarus", run), parameters(figures))
                rows += [(value, current, points[current]) for current in SWEEP_CURRENTS]
            write(os.path.join(out, f"{name}.csv"), (at, "current_a", "frequency_hz"), rows)
    except (ValueError, OSError, KeyError, subprocess.SubprocessError) as error:
        print(f"model_curves: {error}", file=sys.stderr)
        return 1
    print(f"model curves written to {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
