import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import lfcmeas as m  # noqa: E402
import lfcpost  # noqa: E402
import points  # noqa: E402

CURRENTS = (1e-9, 10e-9, 100e-9, 300e-9, 1e-6)  # A
TEST_CURRENT = 100e-9  # A, each path's DC point
HOLD = 0.45  # V, mid-swing
SWING = (0.20, 0.68)  # V, the floor's average; the DC sweep stops short of the comparator's trip
VTH = 0.70  # V
MODEL_SOURCES = ("rtl/lfc_channel_model.sv", "benches/model/model_tb.sv")
_MODEL_LINE = re.compile(r"f_model\s+(\S+)\s+(\S+)")


# FIT

def fit_paths(v, floor, sig, amb, test_current=TEST_CURRENT, hold=HOLD, swing=SWING):
    """Gains and floor from the ramp currents (into the ramp) against the held ramp voltage."""
    test_current = m._positive("test_current", test_current)
    v = m._series("v", v, least=3)
    if v[0] > swing[0] + 1e-6 or v[-1] < swing[1] - 1e-6:
        raise ValueError(f"the sweep {v[0]:g} to {v[-1]:g} V does not cover the swing {swing}")
    low, high = max(swing[0], v[0]), min(swing[1], v[-1])
    base = m.value_at(v, floor, hold)
    return {
        "g_sig": (m.value_at(v, sig, hold) - base) / test_current,
        "g_amb": (base - m.value_at(v, amb, hold)) / test_current,
        # the current that the ramp loses at zero signal, averaged over the swing
        "i_floor": -m.mean_over(v, floor, low, high),
    }


def parse_model(text, currents=CURRENTS):
    """Frequencies printed by the model's testbench, by current. With currents given, each must be
    there once (to 1 ppm, as printed); with None, at least two points of any currents."""
    found = {}
    for line in text.splitlines():
        match = _MODEL_LINE.match(line.strip())
        if not match:
            continue
        current = m._positive("model current", float(match.group(1)))
        if currents is not None:
            near = [x for x in currents if abs(current / x - 1.0) < 1e-6]
            if not near:
                raise ValueError(f"model printed {current:g} A, not one of {list(currents)}")
            current = near[0]
        if current in found:
            raise ValueError(f"model printed {current:g} A twice")
        found[current] = m._positive(f"model frequency at {current:g} A", float(match.group(2)))
    if currents is None:
        if len(found) < 2:
            raise ValueError(f"model printed {len(found)} points")
    elif sorted(found) != sorted(currents):
        raise ValueError(f"model printed {sorted(found)} A, expected {sorted(currents)}")
    return dict(sorted(found.items()))


def error_pct(model, transistor):
    """Largest |f_model / f_transistor - 1| in percent over the currents of both."""
    if sorted(model) != sorted(transistor) or not model:
        raise ValueError(f"currents differ: model {sorted(model)}, transistor {sorted(transistor)}")
    worst = 0.0
    for current, f_transistor in transistor.items():
        f_transistor = m._positive(f"transistor frequency at {current:g} A", f_transistor)
        f_model = m._positive(f"model frequency at {current:g} A", model[current])
        worst = max(worst, abs(f_model / f_transistor - 1.0))
    return 100.0 * worst


# RUNS

def single_row(path):
    table = m.read_table(path)
    return {name: values[-1] for name, values in table.items()}


def fit(folder):
    _, retries = points.run_deck(folder, open("benches/model/ramp.sp").read(), "ramp", "model_cap.dat")
    records = [m.read_table(os.path.join(folder, f"model_{name}.dat")) for name in ("floor", "sig", "amb")]
    sweeps = [list(table.values()) for table in records]
    v = sweeps[0][0]
    if any(sweep[0] != v for sweep in sweeps):
        raise ValueError("the three DC sweeps differ in their ramp voltages")
    params = fit_paths(v, sweeps[0][1], sweeps[1][1], sweeps[2][1])
    params["c_ramp"] = m._positive("ramp capacitance", single_row(os.path.join(folder, "model_cap.dat"))["cramp"])

    _, tries = points.run_deck(folder, open("benches/model/timing.sp").read(), "timing", "model_timing.dat")
    timing = single_row(os.path.join(folder, "model_timing.dat"))
    params["v_offset"] = timing["v_trip_slow"] - VTH
    for name in ("t_rise", "t_fall", "t_hold"):
        params[name] = m._positive(name, timing[name])

    _, more = points.run_deck(folder, open("benches/model/reset.sp").read(), "reset", "model_reset.dat")
    params["v_step"] = single_row(os.path.join(folder, "model_reset.dat"))["v_step"]
    return params, retries + tries + more


def transistor(folder, vdd):
    # the linearity bench's deck, stopped at the third pulse
    body = open("benches/linearity.sp").read()
    freqs, retries = {}, 0
    for current in CURRENTS:
        record, tries = points.run_deck(folder, body, f"channel_{current:g}", "linearity.dat",
                                        [("isig", current), ("pulses", 3)])
        t, pulse, _ = lfcpost.columns(record)
        freqs[current] = lfcpost.settled_frequency(t, pulse, vdd, skip=0, least=2)
        retries += tries
    return freqs, retries


def run_model(folder, params, curve=0):
    names = {"g_sig": "G_SIG", "g_amb": "G_AMB", "i_floor": "I_FLOOR", "c_ramp": "C_RAMP",
             "v_offset": "V_OFFSET", "v_step": "V_STEP", "t_rise": "T_RISE", "t_fall": "T_FALL", "t_hold": "T_HOLD"}
    binary = os.path.join(folder, "model.vvp")
    command = ["iverilog", "-g2012", "-s", "model_tb", "-o", binary, f"-Pmodel_tb.CURVE={curve}"]
    command += [f"-Pmodel_tb.{names[key]}={value:.9e}" for key, value in params.items()]
    command += [os.path.abspath(path) for path in MODEL_SOURCES]
    subprocess.run(command, check=True, timeout=120)
    result = subprocess.run(["vvp", "-n", binary], check=True, timeout=300, capture_output=True, text=True)
    with open(os.path.join(folder, "model.log"), "w") as handle:
        handle.write(result.stdout)
    return parse_model(result.stdout, None if curve else CURRENTS)


def parameter_figures(params):
    return {"g_sig": params["g_sig"], "g_amb": params["g_amb"], "i_floor_pa": params["i_floor"] * 1e12,
            "c_ramp_pf": params["c_ramp"] * 1e12, "v_offset_mv": params["v_offset"] * 1e3,
            "v_step_mv": params["v_step"] * 1e3, "t_rise_ns": params["t_rise"] * 1e9,
            "t_fall_ns": params["t_fall"] * 1e9, "t_hold_ns": params["t_hold"] * 1e9,
            "dead_ns": (params["t_rise"] + params["t_fall"] + params["t_hold"]) * 1e9}


def main(argv):
    # "fit" runs the block runs alone and prints the parameters, for the model's long records
    fit_only = argv[1:] == ["fit"]
    if argv[1:] and not fit_only:
        print("usage: model.py [fit]", file=sys.stderr)
        return 2
    try:
        folder = lfcpost.run_dir()
        vdd = lfcpost.corner_vdd()
        points.prepare(folder)
        params, retries = fit(folder)
        if fit_only:
            lfcpost.print_figures(dict(parameter_figures(params), retries=retries))
            return 0
        f_model = run_model(folder, params)
        f_transistor, tries = transistor(folder, vdd)
        figures = {"error_pct": error_pct(f_model, f_transistor)}
    except (ValueError, OSError, KeyError, subprocess.SubprocessError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for current in CURRENTS:
        label = f"{current * 1e9:g}na"
        figures[f"f_transistor_{label}_khz"] = f_transistor[current] / 1e3
        figures[f"f_model_{label}_khz"] = f_model[current] / 1e3
    figures.update(parameter_figures(params))
    figures["retries"] = retries + tries
    lfcpost.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
