import functools
import glob
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import lfcmeas as m  # noqa: E402

SETTLE_SKIP = 2  # pulses dropped after the first reset, in a run that starts with the ramp above vth
ELECTRON = 1.602176634e-19  # C
COUNTER_WINDOW = 1024  # clk cycles at win_sel = 0
COUNTER_LATENCY = 2  # clk edges from the sample that ends a window to valid: the two synchronizer flops


def run_dir():
    path = os.environ.get("SIGNOFF_DIR")
    if not path or not os.path.isdir(path):
        raise ValueError("SIGNOFF_DIR is not set to a run folder")
    return path


def corner_vdd():
    text = os.environ.get("SIGNOFF_VDD")
    if text is None:
        raise ValueError("SIGNOFF_VDD is not set")
    return float(text)


def corner_temp():
    text = os.environ.get("SIGNOFF_TEMP")
    if text is None:
        raise ValueError("SIGNOFF_TEMP is not set")
    return float(text)


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def columns(path):
    table = m.read_table(path)
    return list(table.values())


def named(path, *names):
    """The named columns of a record that may hold more, as benches/settled.sp writes for three benches."""
    table = m.read_table(path)
    missing = [name for name in names if name not in table]
    if missing:
        raise ValueError(f"{path} has no column {missing[0]}")
    return [table[name] for name in names]


def pulse_times(t, pulse, vdd):
    return m.full_pulses(t, pulse, 0.1 * vdd, 0.9 * vdd)


def settled_frequency(t, pulse, vdd, skip=SETTLE_SKIP, least=3):
    times = pulse_times(t, pulse, vdd)
    if len(times) - skip < least + 1:
        raise ValueError(f"{len(times)} pulses, need {skip + least + 1} for {least} settled periods")
    return m.frequency(times, skip=skip)


def numbered_files(folder, prefix):
    found = {}
    for path in glob.glob(os.path.join(folder, prefix + "*.dat")):
        key = os.path.basename(path)[len(prefix):-len(".dat")]
        found[float(key)] = path
    return dict(sorted(found.items()))


# BENCHES

def first_window(t, pulse, clk, valid, word, vdd, cycles=COUNTER_WINDOW, latency=COUNTER_LATENCY):
    """(count word, pulses) of the first window that valid flags, with clk as the (time, level) record
    of the buffer's output. The word is read half a clk period
    after valid rises; the pulses are the rising crossings of vdd/2 from the clk edge that sampled
    the window's start to the one that sampled its end, latency edges before valid."""
    edges = m.crossings(clk[0], clk[1], 0.5 * vdd, "rise")
    flags = m.crossings(t, valid, 0.5, "rise")
    if not flags:
        raise ValueError("valid never rose, so the record holds no whole window")
    before = [k for k, x in enumerate(edges) if x < flags[0]]
    if len(before) < cycles + latency + 1:
        raise ValueError(f"valid rose after {len(before)} clk edges, before a whole window of {cycles}")
    last = before[-1]
    start, end = edges[last - latency - cycles], edges[last - latency]
    level = m.value_at(t, word, flags[0] + 0.5 * (edges[last] - edges[last - 1]))
    count = round(level)
    if abs(level - count) > 0.01:
        raise ValueError(f"the count word reads {level:g}, not a whole count")
    pulses = sum(1 for x in m.crossings(t, pulse, 0.5 * vdd, "rise") if start <= x < end)
    return count, pulses


def channel(folder, vdd):
    t, pulse, trig, valid, word = columns(os.path.join(folder, "channel.dat"))
    # clk reaches the logic from the buffer's own run, whose edges the deck replays
    t_clk, clk = columns(os.path.join(folder, "clk_buffer.dat"))
    times = pulse_times(t, pulse, vdd)
    crossings = m.crossings(t, trig, 0.5 * vdd, "rise")
    count, pulses = first_window(t, pulse, (t_clk, clk), valid, word, vdd)
    return {
        "f_net_khz": settled_frequency(t, pulse, vdd) / 1e3,
        "pulses_per_crossing": m.pulses_per_crossing(times, crossings),
        "count_error": abs(count - pulses),
        "count_word": count,
        "window_pulses": pulses,
    }


def ibias_open(folder, vdd):
    t, pulse, trig = columns(os.path.join(folder, "ibias_open.dat"))
    times = pulse_times(t, pulse, vdd)
    crossings = m.crossings(t, trig, 0.5 * vdd, "rise")
    return {
        "mhz_per_ua": settled_frequency(t, pulse, vdd) / 1e6 / 0.1,
        "pulses_per_crossing": m.pulses_per_crossing(times, crossings),
    }


def gain(folder, vdd):
    # The run starts at vrst, so every period from the first pulse on, and every reset, is a settled one.
    t, pulse, rst, ramp, vrst = named(os.path.join(folder, "gain.dat"), "time", "v(pulse)", "v(xdut.rst)",
                                      "v(xdut.ramp)", "v(vrst_src)")
    f = settled_frequency(t, pulse, vdd, skip=0)
    ends = m.crossings(t, rst, 0.9 * vdd, "fall")
    if not ends:
        raise ValueError("no settled reset")
    left = [m.value_at(t, ramp, x) - m.value_at(t, vrst, x) for x in ends]
    return {
        "mhz_per_ua": f / 1e6 / 0.1,
        "reset_residual_mv": m.worst_abs(left) * 1e3,
    }


def point_records(folder, prefix, vdd, expected):
    """Settled frequency and record of each point run, keyed by current; every expected current must be there."""
    files = numbered_files(folder, prefix)
    if sorted(files) != sorted(expected):
        raise ValueError(f"{prefix} records at {sorted(files)} A, expected {sorted(expected)}")
    freqs, records = {}, {}
    for current, path in files.items():
        t, pulse, trig = columns(path)
        # Each run starts at vrst, so every period from the first pulse on is a settled one.
        freqs[current] = settled_frequency(t, pulse, vdd, skip=0, least=3)
        records[current] = (t, pulse, trig)
    return freqs, records


def low_point_figures(freqs, records, vdd, low, reference, edges):
    # The lowest point is read through zero on the reference point's gain, since a least-squares
    # line's intercept absorbs the dead-time compression.
    figures = {f"read_{low * 1e9:g}na_na": freqs[low] * reference / freqs[reference] * 1e9}
    for current in edges:
        t, pulse, trig = records[current]
        rises = m.rise_times(t, trig, 0.1 * vdd, 0.9 * vdd)
        if not rises:
            raise ValueError(f"no whole rising edge of trig at {current:g} A")
        crossings = m.crossings(t, trig, 0.5 * vdd, "rise")
        label = f"{current * 1e9:g}na"
        figures[f"trig_edge_{label}_ns"] = max(rises) * 1e9
        figures[f"pulses_per_crossing_{label}"] = m.pulses_per_crossing(pulse_times(t, pulse, vdd), crossings)
    return figures


def frequency_figures(freqs):
    return {f"f_{current * 1e9:g}na_khz": f / 1e3 for current, f in freqs.items()}


def linearity(folder, vdd, currents=(1e-9, 3e-9, 1e-8, 3e-8, 1e-7, 3e-7, 1e-6)):
    freqs, records = point_records(folder, "linearity_", vdd, currents)
    nl_fs, nl_rd = m.linearity(list(freqs), list(freqs.values()))
    figures = frequency_figures(freqs)
    figures.update(nl_fs_pct=nl_fs, nl_rd_pct=nl_rd)
    figures.update(low_point_figures(freqs, records, vdd, 1e-9, 1e-7, (1e-9, 1e-6)))
    return figures


def lowpoint(folder, vdd):
    freqs, records = point_records(folder, "lowpoint_", vdd, (1e-9, 1e-7))
    figures = frequency_figures(freqs)
    figures.update(low_point_figures(freqs, records, vdd, 1e-9, 1e-7, (1e-9,)))
    return figures


def zero(folder, vdd, i_cal=1e-9, start=5e-6, length=200e-6):
    files = numbered_files(folder, "zero_")
    if sorted(files) != [0.0, i_cal]:
        raise ValueError(f"zero records at {sorted(files)} A, expected 0 and {i_cal:g}")
    t0, ramp0, rst0 = columns(files[0.0])
    t1, ramp1, rst1 = columns(files[i_cal])
    window = (start, start + length)
    for t, rst in ((t0, rst0), (t1, rst1)):
        if not m.crossings(t, rst, 0.5 * vdd, "fall"):
            raise ValueError("the run did not start with a reset")
        busy = [x for x, v in zip(t, rst) if window[0] <= x <= window[1] and v > 0.5 * vdd]
        if busy:
            raise ValueError(f"a reset fell in the window at {busy[0]:g} s")
    # Both records go on one time axis, the calibration one after the other.
    shift = t0[-1] + 1.0
    t = t0 + [x + shift for x in t1]
    ieq, net = m.zero_input(t, ramp0 + ramp1, window, (window[0] + shift, window[1] + shift), i_cal)
    return {"ieq_na": ieq * 1e9, "net_na": net * 1e9}


def supply(folder, vdd):
    files = numbered_files(folder, "supply_")
    if sorted(files) != [1.08, 1.2, 1.32]:
        raise ValueError(f"supply records at {sorted(files)}, expected 1.08, 1.2 and 1.32 V")
    freqs = {}
    for supply_v, path in files.items():
        t, pulse = named(path, "time", "v(pulse)")
        freqs[supply_v] = settled_frequency(t, pulse, supply_v, skip=0)
    figures = {"f_" + f"{supply_v:.2f}".replace(".", "v") + "_khz": f / 1e3
               for supply_v, f in freqs.items()}
    figures["shift_pct"] = m.supply_shift_pct(freqs)
    return figures


def power(folder, vdd, photocurrent=100e-9):
    t, pulse, v, i = named(os.path.join(folder, "power.dat"), "time", "v(pulse)", "v(vdd)", "isupply")
    times = pulse_times(t, pulse, vdd)
    if len(times) < 4:
        raise ValueError(f"{len(times)} pulses, need 4 for 3 settled periods")
    p = [a * b for a, b in zip(v, i)]
    total = m.mean_over(t, p, times[0], times[-1])
    photo = m.mean_over(t, v, times[0], times[-1]) * photocurrent
    return {"uw": (total - photo) * 1e6}


def startup(folder, vdd):
    t, pulse, supply_v = columns(os.path.join(folder, "startup.dat"))
    powered = m.crossings(t, supply_v, 0.9 * vdd, "rise")
    if not powered:
        raise ValueError("the supply never reached 90%")
    times = pulse_times(t, pulse, vdd)
    return {"settle_us": m.settle_time(times, powered[0]) * 1e6}


def jitter(folder, vdd, current=10e-9, swing=0.5):
    _, iramp, cmp_out = columns(os.path.join(folder, "jitter_op.dat"))
    if cmp_out[-1] > 0.5 * vdd:
        raise ValueError("the comparator is not in its low state")
    i_ramp = m._positive("ramp current", iramp[-1])
    _, cramp = columns(os.path.join(folder, "jitter_cap.dat"))
    cap = m._positive("ramp capacitance", cramp[-1])
    # The period follows from the ramp's own capacitance over the nominal swing from vrst to vth.
    period = cap * swing / i_ramp

    freqs, core_noise = columns(os.path.join(folder, "jitter_core.dat"))
    # The bench's photocurrent source is noiseless, so its shot noise is added here.
    psd = [x * x + 2 * ELECTRON * current for x in core_noise]
    charge_var = m.charge_variance(freqs, psd, period)

    freqs, stage_noise, input_noise = columns(os.path.join(folder, "jitter_comparator.dat"))
    gain_lf = stage_noise[0] / m._positive("comparator input noise", input_noise[0])
    vn = m.rms_from_density(freqs, stage_noise) / gain_lf

    temp_k = corner_temp() + 273.15
    return {
        "rel_pct": m.period_jitter_pct(period, i_ramp, charge_var, vn, cap, temp_k),
        "period_us": period * 1e6,
        "charge_term_pct": 100 * math.sqrt(charge_var) / i_ramp / period,
        "comparator_uv": vn * 1e6,
        "cap_pf": cap * 1e12,
    }


# POWER-DOWN

SLEEP_SETTLE = 110e-6  # from en falling to the start of the averaging window: 5.5 time constants of the pin
SLEEP_WINDOW = 10e-6
SLEEP_PHOTO = 2e-6  # the sleep bench's two photocurrents
RACE_CURRENTS = (1e-7, 1e-6)
RACE_DELAYS = (5e-9, 10e-9, 20e-9)  # from trig rising to en falling, both through vdd/2
RACE_DELAY_TOL = 0.5e-9
RACE_AFTER = 1e-6  # from en falling to the supply current's reading
RACE_SPAN = 50e-9  # the reading and the sleep value are means over so long
RACE_AFTER_WAKE = 0.2e-6  # least record after en rises


def sleep_edges(t, en, vdd):
    """(fall, rise) of en through vdd/2: the first fall and the first rise after it, None if en stays low."""
    falls = m.crossings(t, en, 0.5 * vdd, "fall")
    if not falls:
        raise ValueError("en never fell")
    rises = [x for x in m.crossings(t, en, 0.5 * vdd, "rise") if x > falls[0]]
    return falls[0], (rises[0] if rises else None)


def sleep(folder, vdd, settle=SLEEP_SETTLE, window=SLEEP_WINDOW, photo=SLEEP_PHOTO):
    t, en, supply_i, sig, amb, pin = named(os.path.join(folder, "sleep.dat"), "time", "v(en)", "isupply",
                                           "isig_pin", "iamb_pin", "iribias")
    fall, rise = sleep_edges(t, en, vdd)
    if rise is not None:
        raise ValueError(f"en rose again at {rise:g} s")
    end = t[-1]
    start = end - window
    if start < fall + settle:
        raise ValueError(f"the record ends {end - fall:g} s after en falls, need {settle + window:g} s")
    # The photodiodes' currents (each source's 1 uA and the junction's dark current) are the bench's, so
    # what the channel hands to both pins leaves the supply current.
    own = [a - b - c for a, b, c in zip(supply_i, sig, amb)]
    middle = start + 0.5 * window
    return {
        "supply_na": m.mean_over(t, own, start, end) * 1e9,
        "ibias_pin_na": m.mean_over(t, pin, start, end) * 1e9,
        "pd_dark_na": (m.mean_over(t, sig, start, end) + m.mean_over(t, amb, start, end) - photo) * 1e9,
        "drift_na": (m.mean_over(t, own, middle, end) - m.mean_over(t, own, start, middle)) * 1e9,
    }


def wakeup(folder, vdd, least=2):
    t, en, pulse, rst = named(os.path.join(folder, "wakeup.dat"), "time", "v(en)", "v(pulse)", "v(xdut.rst)")
    fall, wake = sleep_edges(t, en, vdd)
    if wake is None:
        raise ValueError("en never rose again")
    # The first period runs from the release of the reset that holds the ramp through the sleep, or from
    # en rising if the reset was not held, to the first pulse; each settled one from a reset's release to
    # the next pulse.
    held = m.value_at(t, rst, wake) > 0.5 * vdd
    releases = m.crossings(t, rst, 0.5 * vdd, "fall")
    if held:
        after = [x for x in releases if x > wake]
        if not after:
            raise ValueError("the reset held at wake-up was never released")
        release = after[0]
    else:
        release = wake
    rises = m.crossings(t, pulse, 0.5 * vdd, "rise")
    early = [x for x in rises if wake < x <= release]
    asleep = [x for x in rises if fall < x <= wake]
    times = [x for x in pulse_times(t, pulse, vdd) if x > release]
    if len(times) < least + 1:
        raise ValueError(f"{len(times)} pulses after the release, need {least + 1}")
    first = times[0] - release
    settled = []
    for x in times[1:]:
        before = [r for r in releases if r < x]
        if not before or before[-1] <= times[0]:
            raise ValueError(f"no reset released between the pulses before {x:g} s")
        settled.append(x - before[-1])
    mean = sum(settled) / len(settled)
    shift = 100 * (first / mean - 1)
    return {
        "first_period_error_pct": abs(shift),
        "first_period_shift_pct": shift,
        "first_period_us": first * 1e6,
        "settled_period_us": mean * 1e6,
        "settled_spread_pct": 100 * (max(settled) - min(settled)) / mean,
        "release_us": (release - wake) * 1e6,
        "reset_held": 1 if held else 0,
        "pulses_before_release": len(early),
        "pulses_in_sleep": len(asleep),
    }


def race_files(folder, currents=RACE_CURRENTS):
    """Records of the race's cases, keyed by (current, delay); every case must be there."""
    found = {}
    for path in glob.glob(os.path.join(folder, "race_*_*.dat")):
        parts = os.path.basename(path)[:-len(".dat")].split("_")
        if len(parts) != 3:
            continue
        try:
            found[(float(parts[1]), float(parts[2]))] = path
        except ValueError:
            raise ValueError(f"{path}: not a race record") from None
    expected = sorted((i, d) for i in currents for d in RACE_DELAYS)
    if sorted(found) != expected:
        raise ValueError(f"race records for {sorted(found)}, expected {expected}")
    return dict(sorted(found.items()))


def race_case(path, vdd, delay):
    t, pulse, trig, en, supply_i = named(path, "time", "v(pulse)", "v(xdut.trig)", "v(en)", "isupply")
    trips = m.crossings(t, trig, 0.5 * vdd, "rise")
    if not trips:
        raise ValueError(f"{path}: trig never rose")
    fall, wake = sleep_edges(t, en, vdd)
    if wake is None:
        raise ValueError(f"{path}: en never rose again")
    if abs(fall - trips[0] - delay) > RACE_DELAY_TOL:
        raise ValueError(f"{path}: en fell {(fall - trips[0]) * 1e9:.2f} ns after the trip, "
                         f"not {delay * 1e9:g} ns")
    if t[-1] < wake + RACE_AFTER_WAKE:
        raise ValueError(f"{path}: the record ends {(t[-1] - wake) * 1e9:.0f} ns after en rises")
    pulses = sum(1 for x in m.crossings(t, pulse, 0.5 * vdd, "rise") if x >= trips[0])
    half = 0.5 * RACE_SPAN
    after = m.mean_over(t, supply_i, fall + RACE_AFTER - half, fall + RACE_AFTER + half)
    asleep = m.mean_over(t, supply_i, wake - 2 * RACE_SPAN, wake - RACE_SPAN)
    return pulses, after - asleep, fall - trips[0]


def race(folder, vdd, currents=RACE_CURRENTS):
    figures, counts, excess, delays = {}, [], [], []
    for (current, delay), path in race_files(folder, currents).items():
        pulses, extra, actual = race_case(path, vdd, delay)
        label = f"{current * 1e9:g}na_{delay * 1e9:g}ns"
        figures[f"pulses_{label}"] = pulses
        figures[f"excess_{label}_ua"] = extra * 1e6
        counts.append(pulses)
        excess.append(extra)
        delays.append(actual - delay)
    # A current under its sleep value is no excess, so the worst is never below 0.
    figures.update(pulses_min=min(counts), pulses_max=max(counts), excess_ua=max(max(excess), 0.0) * 1e6,
                   delay_error_ns=m.worst_abs(delays) * 1e9)
    return figures


BENCHES = {
    "jitter": jitter,
    "channel": channel,
    "gain": gain,
    "ibias_open": ibias_open,
    "linearity": linearity,
    "lowpoint": lowpoint,
    "zero": zero,
    "supply": supply,
    "power": power,
    "startup": startup,
    "sleep": sleep,
    "wakeup": wakeup,
    "race": race,
    # the race split by current, so that CI runs the halves side by side
    "race_100na": functools.partial(race, currents=(1e-7,)),
    "race_1ua": functools.partial(race, currents=(1e-6,)),
}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: lfcpost.py {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[1]](run_dir(), corner_vdd())
    except (ValueError, OSError) as error:
        print(f"lfcpost {argv[1]}: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
