import csv
import glob
import math
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "slow", "fast", "slow_cold")
ROW_CURRENTS = (1e-9, 3e-9, 1e-8, 3e-8, 1e-7, 3e-7, 1e-6)
COLOURS = {"tt": "black", "slow": "tab:blue", "fast": "tab:red", "slow_cold": "tab:green"}


def rows(path):
    with open(path, newline="") as handle:
        return list(csv.DictReader(handle))


def columns(path):
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    names = lines[0]
    return {name: [float(row[k]) for row in lines[1:]] for k, name in enumerate(names)}


def figure(title, xlabel, ylabel, source):
    fig, axis = plt.subplots(figsize=(6.0, 4.0), dpi=100)
    axis.set_title(title, fontsize=10)
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.grid(True, which="both", alpha=0.3)
    fig.text(0.01, 0.01, source, fontsize=7, color="grey")
    return fig, axis


def save(fig, out, name):
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(os.path.join(out, name))
    plt.close(fig)


# TRANSFER AND NONLINEARITY

def best_fit(currents, freqs):
    n = len(currents)
    mean_i, mean_f = sum(currents) / n, sum(freqs) / n
    slope = (sum((i - mean_i) * (f - mean_f) for i, f in zip(currents, freqs))
             / sum((i - mean_i) ** 2 for i in currents))
    return mean_f - slope * mean_i, slope


def log_interpolate(points, current):
    """The frequency at current on a curve of (current, frequency), straight between points in log-log."""
    for (i0, f0), (i1, f1) in zip(points, points[1:]):
        if i0 <= current <= i1:
            share = math.log(current / i0) / math.log(i1 / i0)
            return math.exp(math.log(f0) + share * math.log(f1 / f0))
    raise ValueError(f"{current:g} A is outside the model's curve")


def transfer(model_dir, out):
    data = rows(os.path.join(model_dir, "transfer.csv"))
    source = "model line: make model-curves (fitted per corner); points: transistor channel, extracted macro"
    fig, axis = figure("Output frequency against input current", "input current (A)", "frequency (Hz)", source)
    fig2, axis2 = figure("Error against the row's line through the seven bench currents", "input current (A)",
                         "error (% of the 1 uA reading)", source)
    for corner in CORNERS:
        for view, style in (("model", "-"), ("transistor", "o")):
            points = sorted((float(r["current_a"]), float(r["frequency_hz"]))
                            for r in data if r["corner"] == corner and r["view"] == view)
            if not points:
                raise ValueError(f"no {view} points at {corner}")
            currents, freqs = zip(*points)
            axis.loglog(currents, freqs, style, color=COLOURS[corner], label=f"{corner} {view}",
                        markerfacecolor="none")
            if view == "model":
                # the nonlinearity row's line: least squares through the linearity bench's seven currents
                row_freqs = [log_interpolate(points, current) for current in ROW_CURRENTS]
                offset, slope = best_fit(ROW_CURRENTS, row_freqs)
                full = row_freqs[-1]
                axis2.semilogx(ROW_CURRENTS, [100 * (f - offset - slope * i) / full
                                              for i, f in zip(ROW_CURRENTS, row_freqs)],
                               "s", color=COLOURS[corner], markersize=4)
            errors = [100 * (f - offset - slope * i) / full for i, f in points]
            axis2.semilogx(currents, errors, style, color=COLOURS[corner], label=f"{corner} {view}",
                           markerfacecolor="none")
    axis.legend(fontsize=7, ncol=2)
    axis2.legend(fontsize=7, ncol=2)
    save(fig, out, "transfer.png")
    save(fig2, out, "nonlinearity.png")


# SUPPLY AND TEMPERATURE

def sweeps(model_dir, out):
    fig, (left, right) = plt.subplots(1, 2, figsize=(8.0, 3.6), dpi=100)
    for axis, name, key, label in ((left, "supply", "vdd", "supply (V)"),
                                   (right, "temperature", "temp", "temperature (C)")):
        data = rows(os.path.join(model_dir, f"{name}.csv"))
        for current in sorted({float(r["current_a"]) for r in data}):
            points = sorted((float(r[key]), float(r["frequency_hz"])) for r in data
                            if float(r["current_a"]) == current)
            reference = [f for x, f in points if abs(x - (1.2 if key == "vdd" else 27)) < 1e-9] or [points[0][1]]
            xs, freqs = zip(*points)
            axis.plot(xs, [100 * (f / reference[0] - 1) for f in freqs], "o-", markersize=3,
                      label=f"{current * 1e9:g} nA")
        axis.set_xlabel(label)
        axis.set_ylabel("frequency change (%)")
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=7)
    left.set_title("against supply, tt, 27 C", fontsize=9)
    right.set_title("against temperature, tt, 1.2 V", fontsize=9)
    fig.text(0.01, 0.01, "model, fitted at each point: make model-curves", fontsize=7, color="grey")
    save(fig, out, "supply_temperature.png")


# ONE RESET

def reset(datasheet_dir, out):
    found = glob.glob(os.path.join(datasheet_dir, "reset", "**", "reset_waveform.dat"), recursive=True)
    if len(found) != 1:
        raise ValueError(f"expected one reset_waveform.dat under {datasheet_dir}/reset, found {len(found)}")
    data = columns(found[0])
    t = data["time"]
    rst = data["v(xdut.rst)"]
    rises = [t[k] for k in range(1, len(t)) if rst[k - 1] < 0.6 <= rst[k]]
    if len(rises) < 2:
        raise ValueError("fewer than two resets in the record")
    start, stop = rises[1] - 60e-9, rises[1] + 120e-9
    keep = [k for k, x in enumerate(t) if start <= x <= stop]
    source = "transistor channel at 1 uA, tt, extracted macro: make datasheet-records"
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.0, 5.0), dpi=100, sharex=True)
    times = [1e9 * (t[k] - rises[1]) for k in keep]
    top.plot(times, [data["v(xdut.ramp)"][k] for k in keep], color="black", label="ramp")
    top.axhline(0.7, color="grey", linestyle=":", label="vth")
    top.axhline(0.2, color="grey", linestyle="--", label="vrst")
    top.set_ylabel("V")
    top.legend(fontsize=7)
    for name, colour in (("v(xdut.trig)", "tab:blue"), ("v(xdut.rst)", "tab:red"), ("v(pulse)", "tab:green")):
        bottom.plot(times, [data[name][k] for k in keep], color=colour, label=name[2:-1].replace("xdut.", ""))
    bottom.set_xlabel("time from rst rising (ns)")
    bottom.set_ylabel("V")
    bottom.legend(fontsize=7)
    for axis in (top, bottom):
        axis.grid(True, alpha=0.3)
    top.set_title("Comparator and one-shot at one reset", fontsize=10)
    fig.text(0.01, 0.01, source, fontsize=7, color="grey")
    save(fig, out, "reset.png")


def main(argv):
    if len(argv) != 4:
        print("usage: plots.py MODEL_DIR DATASHEET_DIR OUT_DIR", file=sys.stderr)
        return 2
    model_dir, datasheet_dir, out = argv[1:]
    os.makedirs(out, exist_ok=True)
    try:
        transfer(model_dir, out)
        sweeps(model_dir, out)
        reset(datasheet_dir, out)
    except (ValueError, OSError, KeyError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
