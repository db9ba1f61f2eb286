import bisect
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import lfcpost  # noqa: E402

VDD = 1.2


def write_table(path, names, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{x:.12e}" for x in row) + "\n")


def pulse_train(period, count, width=40e-9, start=0.0, step=5e-9, edges=None):
    """Time and level of rail-to-rail pulses; the first rises at start + period."""
    edges = edges or [start + period * (k + 1) for k in range(count)]
    t, v = [0.0], [0.0]
    for edge in edges:
        for x, level in ((edge - step, 0.0), (edge, VDD), (edge + width, VDD), (edge + width + step, 0.0)):
            t.append(x)
            v.append(level)
    t.append(edges[-1] + period)
    v.append(0.0)
    return t, v


def run(monkeypatch, folder, bench, vdd=VDD):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(vdd))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    return lfcpost.BENCHES[bench](str(folder), vdd)


# CHANNEL

CLK_PERIOD = 100e-9  # short, so that a window of 1024 cycles is a small record
CHANNEL_COLUMNS = ["time", "v(pulse)", "v(xdut.trig)", "v(valid)", "v(word)"]


def level_at(points, x):
    """Piecewise-linear level through (time, level) points, flat beyond them."""
    i = points.find(x)
    if i == 0:
        return points[0][1]
    if i == len(points):
        return points[-1][1]
    (t0, v0), (t1, v1) = points[i - 1], points[i]
    return v0 + (v1 - v0) * (x - t0) / (t1 - t0)


class Points(list):
    """(time, level) points with their times kept for bisection."""

    def __init__(self, points):
        super().__init__(points)
        self.times = [p[0] for p in self]

    def find(self, x):
        return bisect.bisect_left(self.times, x)


def counter_signals(flag_edge, word, edges=1100, high=1.0):
    """clk with its rising mid-points at k * CLK_PERIOD, valid rising 1 ns after flag_edge for one
    period, and the word stepping to its value there; each as (time, level) points."""
    clk = [(0.0, 0.0)]
    for k in range(1, edges):
        x = k * CLK_PERIOD
        clk += [(x - 0.5e-9, 0.0), (x + 0.5e-9, VDD), (x + 0.5 * CLK_PERIOD - 0.5e-9, VDD),
                (x + 0.5 * CLK_PERIOD + 0.5e-9, 0.0)]
    rise = flag_edge * CLK_PERIOD + 1e-9
    valid = [(0.0, 0.0), (rise, 0.0), (rise + 1e-9, high), (rise + CLK_PERIOD, high),
             (rise + CLK_PERIOD + 1e-9, 0.0)]
    level = [(0.0, 0.0), (rise, 0.0), (rise + 1e-9, word)]
    return clk, valid, level


def write_channel(path, t, pulse, trig, flag_edge=1030, word=None, **options):
    """A channel record whose counter flags a window ending at flag_edge; by default the word is
    the number of pulse rises from edge flag_edge - 1026 to flag_edge - 2."""
    if word is None:
        start, end = (flag_edge - 1026) * CLK_PERIOD, (flag_edge - 2) * CLK_PERIOD
        rises = [t[i] for i in range(1, len(t)) if pulse[i - 1] < 0.5 * VDD <= pulse[i]]
        word = sum(1 for x in rises if start <= x < end)
    clk, valid, level = counter_signals(flag_edge, word, **options)
    times = sorted(set(t) | {x for x, _ in valid + level})
    signals = [Points(points) for points in (zip(t, pulse), zip(t, trig), valid, level)]
    rows = [(x, *(level_at(points, x) for points in signals)) for x in times]
    write_table(path, CHANNEL_COLUMNS, rows)
    # clk comes from the buffer's own record, in the same folder
    write_table(os.path.join(os.path.dirname(str(path)), "clk_buffer.dat"), ["time", "v(clk)"], clk)


def test_channel_frequency_and_one_pulse_per_crossing(tmp_path, monkeypatch):
    t, v = pulse_train(10e-6, 8)
    write_channel(tmp_path / "channel.dat", t, v, v)
    figures = run(monkeypatch, tmp_path, "channel")
    assert figures["f_net_khz"] == pytest.approx(100.0, rel=1e-6)
    assert figures["pulses_per_crossing"] == 1


def test_channel_two_pulses_per_crossing(tmp_path, monkeypatch):
    # Each comparator crossing gives a second pulse 100 ns after the first.
    edges = sorted([10e-6 * (k + 1) for k in range(8)] + [10e-6 * (k + 1) + 100e-9 for k in range(8)])
    t, pulse = pulse_train(10e-6, 0, edges=edges, width=40e-9)
    crossings = [10e-6 * (k + 1) for k in range(8)]
    trig = [VDD if any(c <= x <= c + 140e-9 for c in crossings) else 0.0 for x in t]
    write_channel(tmp_path / "channel.dat", t, pulse, trig)
    assert run(monkeypatch, tmp_path, "channel")["pulses_per_crossing"] == 2


def test_channel_missing_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert lfcpost.main(["lfcpost.py", "channel"]) == 1


def test_channel_too_few_pulses_fails(tmp_path, monkeypatch):
    t, v = pulse_train(10e-6, 3)
    write_channel(tmp_path / "channel.dat", t, v, v)
    with pytest.raises(ValueError):
        run(monkeypatch, tmp_path, "channel")


# COUNT WORD

def test_count_word_known_answer(tmp_path, monkeypatch):
    # Pulses every 1 us from 0.55 us; the window runs from edge 4 (0.4 us) to edge 1028 (102.8 us),
    # so it holds the pulses at 0.55 to 102.55 us: 103.
    t, v = pulse_train(1e-6, 110, start=-0.45e-6, width=100e-9)
    write_channel(tmp_path / "channel.dat", t, v, v, word=103)
    figures = run(monkeypatch, tmp_path, "channel")
    assert (figures["count_word"], figures["window_pulses"], figures["count_error"]) == (103, 103, 0)


def test_count_error_is_absolute_both_ways(tmp_path, monkeypatch):
    t, v = pulse_train(1e-6, 110, start=-0.45e-6, width=100e-9)
    for word, error in ((105, 2), (101, 2), (104, 1)):
        write_channel(tmp_path / "channel.dat", t, v, v, word=word)
        assert run(monkeypatch, tmp_path, "channel")["count_error"] == error


def test_count_window_edges(tmp_path, monkeypatch):
    # A pulse crossing at the window's first sampling edge is in it, one at its last is not.
    edges = [0.4e-6 + 2.5e-9, 5e-6, 102.8e-6 + 2.5e-9, 104e-6, 105e-6, 106e-6, 107e-6]
    t, v = pulse_train(1e-6, 0, edges=edges, width=100e-9)
    write_channel(tmp_path / "channel.dat", t, v, v, word=2)
    figures = run(monkeypatch, tmp_path, "channel")
    assert (figures["window_pulses"], figures["count_error"]) == (2, 0)


def test_count_word_without_valid_fails(tmp_path, monkeypatch):
    t, v = pulse_train(1e-6, 110, start=-0.45e-6, width=100e-9)
    write_channel(tmp_path / "channel.dat", t, v, v, word=103, high=0.0)
    with pytest.raises(ValueError):
        run(monkeypatch, tmp_path, "channel")


def test_count_word_before_a_whole_window_fails(tmp_path, monkeypatch):
    t, v = pulse_train(1e-6, 110, start=-0.45e-6, width=100e-9)
    write_channel(tmp_path / "channel.dat", t, v, v, flag_edge=900, word=90)
    with pytest.raises(ValueError):
        run(monkeypatch, tmp_path, "channel")


def test_count_word_between_counts_fails(tmp_path, monkeypatch):
    t, v = pulse_train(1e-6, 110, start=-0.45e-6, width=100e-9)
    write_channel(tmp_path / "channel.dat", t, v, v, word=102.5)
    with pytest.raises(ValueError):
        run(monkeypatch, tmp_path, "channel")


# IBIAS OPEN

def test_ibias_open_reads_gain_at_100_na(tmp_path, monkeypatch):
    # 92 kHz at 100 nA is 0.92 MHz/uA
    t, v = pulse_train(1 / 92e3, 8)
    write_table(tmp_path / "ibias_open.dat", ["time", "v(pulse)", "v(xdut.trig)"], zip(t, v, v))
    figures = run(monkeypatch, tmp_path, "ibias_open")
    assert figures["mhz_per_ua"] == pytest.approx(0.92, rel=1e-6)
    assert figures["pulses_per_crossing"] == 1


def test_ibias_open_missing_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert lfcpost.main(["lfcpost.py", "ibias_open"]) == 1


# GAIN

def gain_record(folder, edges, left):
    t, v = pulse_train(10e-6, 0, edges=edges)
    ramp = [0.2 + left] * len(t)
    vrst = [0.2] * len(t)
    write_table(folder / "gain.dat", ["time", "v(pulse)", "v(xdut.rst)", "v(xdut.ramp)", "v(vrst_src)"],
                zip(t, v, v, ramp, vrst))


def test_gain_at_100_khz_is_one(tmp_path, monkeypatch):
    gain_record(tmp_path, [10e-6, 20e-6, 30e-6, 40e-6], 0.5e-3)
    figures = run(monkeypatch, tmp_path, "gain")
    assert figures["mhz_per_ua"] == pytest.approx(1.0, rel=1e-6)
    assert figures["reset_residual_mv"] == pytest.approx(0.5, rel=1e-6)


def test_gain_reads_every_period_from_the_first_pulse(tmp_path, monkeypatch):
    # periods of 12, 10 and 10 us: 3 over 32 us
    gain_record(tmp_path, [10e-6, 22e-6, 32e-6, 42e-6], 0.5e-3)
    assert run(monkeypatch, tmp_path, "gain")["mhz_per_ua"] == pytest.approx(3 / 32e-6 / 1e6 / 0.1, rel=1e-6)


def test_gain_three_pulses_fail(tmp_path, monkeypatch):
    gain_record(tmp_path, [10e-6, 20e-6, 30e-6], 0.5e-3)
    with pytest.raises(ValueError):
        run(monkeypatch, tmp_path, "gain")


# LINEARITY

def linearity_folder(folder, gain_hz_per_a, offset_hz=0.0, edges=None):
    """Four pulses a point; trig rises over 10 ns before each pulse, or over edges[current]."""
    for current in (1e-9, 3e-9, 1e-8, 3e-8, 1e-7, 3e-7, 1e-6):
        f = gain_hz_per_a * current + offset_hz
        t, v = pulse_train(1 / f, 4)
        rise = (edges or {}).get(current, 10e-9)
        starts = [(k + 1) / f - 20e-9 - rise for k in range(4)]
        trig = [VDD if any(s + rise <= x <= s + rise + 60e-9 for s in starts)
                else VDD * (x - s) / rise if any(s < x < s + rise for s in starts) else 0.0 for x in t]
        extra = [(s + d, VDD * d / rise) for s in starts for d in (0.0, rise)]
        rows = sorted(list(zip(t, v, trig)) + [(x, 0.0, level) for x, level in extra])
        write_table(folder / f"linearity_{current:g}.dat", ["time", "v(pulse)", "v(xdut.trig)"], rows)


def test_linearity_straight_line(tmp_path, monkeypatch):
    linearity_folder(tmp_path, 1e12, offset_hz=50.0)
    figures = run(monkeypatch, tmp_path, "linearity")
    assert figures["nl_fs_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["f_1000na_khz"] == pytest.approx(1000.05, rel=1e-6)
    # 1.05 kHz over 100.05 kHz per 100 nA
    assert figures["read_1na_na"] == pytest.approx(1.05 / 100.05 * 100, rel=1e-6)
    assert figures["trig_edge_1na_ns"] == pytest.approx(8.0, rel=1e-6)
    assert figures["pulses_per_crossing_1000na"] == 1


def test_linearity_edges_kept_apart_both_orders(tmp_path, monkeypatch):
    for slow, fast in ((1e-9, 1e-6), (1e-6, 1e-9)):
        linearity_folder(tmp_path, 1e12, edges={slow: 50e-9, fast: 5e-9})
        figures = run(monkeypatch, tmp_path, "linearity")
        assert figures[f"trig_edge_{slow * 1e9:g}na_ns"] == pytest.approx(40.0, rel=1e-6)
        assert figures[f"trig_edge_{fast * 1e9:g}na_ns"] == pytest.approx(4.0, rel=1e-6)


def test_linearity_offset_reads_through_zero(tmp_path, monkeypatch):
    # 0.2 kHz of offset at 1 MHz/uA reads 1 nA as 1.2 nA
    linearity_folder(tmp_path, 1e12, offset_hz=200.0)
    assert run(monkeypatch, tmp_path, "linearity")["read_1na_na"] == pytest.approx(1.2 / 100.2 * 100, rel=1e-6)


def test_linearity_missing_point_fails(tmp_path, monkeypatch):
    linearity_folder(tmp_path, 1e12)
    os.remove(tmp_path / "linearity_3e-07.dat")
    with pytest.raises(ValueError):
        run(monkeypatch, tmp_path, "linearity")


def test_lowpoint_reads_one_na_and_its_edge(tmp_path, monkeypatch):
    linearity_folder(tmp_path, 1e12, offset_hz=-200.0, edges={1e-9: 25e-9})
    for current in (3e-9, 1e-8, 3e-8, 3e-7, 1e-6):
        os.remove(tmp_path / f"linearity_{current:g}.dat")
    for path in tmp_path.glob("linearity_*.dat"):
        path.rename(tmp_path / path.name.replace("linearity_", "lowpoint_"))
    figures = run(monkeypatch, tmp_path, "lowpoint")
    assert figures["f_1na_khz"] == pytest.approx(0.8, rel=1e-6)
    assert figures["read_1na_na"] == pytest.approx(0.8 / 99.8 * 100, rel=1e-6)
    assert figures["trig_edge_1na_ns"] == pytest.approx(20.0, rel=1e-6)
    assert figures["pulses_per_crossing_1na"] == 1


def test_lowpoint_needs_its_reference(tmp_path, monkeypatch):
    linearity_folder(tmp_path, 1e12)
    (tmp_path / "linearity_1e-09.dat").rename(tmp_path / "lowpoint_1e-09.dat")
    with pytest.raises(ValueError):
        run(monkeypatch, tmp_path, "lowpoint")


def test_linearity_short_record_fails(tmp_path, monkeypatch):
    linearity_folder(tmp_path, 1e12)
    t, v = pulse_train(1e-3, 3)
    write_table(tmp_path / "linearity_1e-09.dat", ["time", "v(pulse)", "v(xdut.trig)"], zip(t, v, v))
    with pytest.raises(ValueError):
        run(monkeypatch, tmp_path, "linearity")


# ZERO INPUT

def zero_folder(folder, rate0, rate_cal):
    t = [k * 1e-6 for k in range(211)]
    rst = [VDD if x < 0.5e-6 else 0.0 for x in t]
    write_table(folder / "zero_0.dat", ["time", "v(xdut.ramp)", "v(xdut.rst)"],
                zip(t, [0.2 + rate0 * x for x in t], rst))
    write_table(folder / "zero_1e-09.dat", ["time", "v(xdut.ramp)", "v(xdut.rst)"],
                zip(t, [0.2 + rate_cal * x for x in t], rst))


def test_zero_rising_ramp(tmp_path, monkeypatch):
    # 1 nA gives 500 V/s, and the dark ramp rises at a tenth of that: 0.1 nA.
    zero_folder(tmp_path, 50.0, 550.0)
    figures = run(monkeypatch, tmp_path, "zero")
    assert figures["ieq_na"] == pytest.approx(0.1, rel=1e-6)
    assert figures["net_na"] == pytest.approx(0.1, rel=1e-6)


def test_zero_falling_ramp_reads_zero(tmp_path, monkeypatch):
    zero_folder(tmp_path, -50.0, 450.0)
    figures = run(monkeypatch, tmp_path, "zero")
    assert figures["ieq_na"] == 0
    assert figures["net_na"] == pytest.approx(-0.1, rel=1e-6)


def test_zero_without_reset_fails(tmp_path, monkeypatch):
    zero_folder(tmp_path, 50.0, 550.0)
    t = [k * 1e-6 for k in range(211)]
    write_table(tmp_path / "zero_0.dat", ["time", "v(xdut.ramp)", "v(xdut.rst)"],
                zip(t, [0.2] * len(t), [0.0] * len(t)))
    with pytest.raises(ValueError):
        run(monkeypatch, tmp_path, "zero")


# SUPPLY

def supply_folder(folder, freqs):
    for supply_v, f in freqs.items():
        t, v = pulse_train(1 / f, 4)
        scaled = [x * supply_v / VDD for x in v]
        write_table(folder / f"supply_{supply_v:.2f}.dat", ["time", "v(pulse)"], zip(t, scaled))


@pytest.mark.parametrize("order", [(99e3, 100e3, 101e3), (101e3, 100e3, 99e3)])
def test_supply_shift_both_orders(tmp_path, monkeypatch, order):
    supply_folder(tmp_path, dict(zip((1.08, 1.2, 1.32), order)))
    figures = run(monkeypatch, tmp_path, "supply")
    assert figures["shift_pct"] == pytest.approx(2.0, rel=1e-4)
    assert figures["f_1v20_khz"] == pytest.approx(100.0, rel=1e-6)


def test_supply_missing_point_fails(tmp_path, monkeypatch):
    supply_folder(tmp_path, {1.08: 99e3, 1.32: 101e3})
    with pytest.raises(ValueError):
        run(monkeypatch, tmp_path, "supply")


# POWER

def power_record(folder, count, current=5.1e-6):
    t, v = pulse_train(10e-6, count)
    write_table(folder / "power.dat", ["time", "v(pulse)", "v(vdd)", "isupply"],
                zip(t, v, [1.2] * len(t), [current] * len(t)))


def test_power_excludes_photocurrent(tmp_path, monkeypatch):
    power_record(tmp_path, 4)
    assert run(monkeypatch, tmp_path, "power")["uw"] == pytest.approx(1.2 * 5.0, rel=1e-6)


def test_power_averages_from_the_first_pulse(tmp_path, monkeypatch):
    # 10.1 uA up to the first pulse and 5.1 uA after it: only the second counts
    t, v = pulse_train(10e-6, 4)
    i = [10.1e-6 if x < 10e-6 - 5e-9 else 5.1e-6 for x in t]
    write_table(tmp_path / "power.dat", ["time", "v(pulse)", "v(vdd)", "isupply"], zip(t, v, [1.2] * len(t), i))
    assert run(monkeypatch, tmp_path, "power")["uw"] == pytest.approx(1.2 * 5.0, rel=1e-6)


def test_power_three_pulses_fail(tmp_path, monkeypatch):
    power_record(tmp_path, 3)
    with pytest.raises(ValueError):
        run(monkeypatch, tmp_path, "power")


# STARTUP

def test_startup_settles_after_known_time(tmp_path, monkeypatch):
    # Periods of 20, 15, 12 us, then 10 us from 47 us on.
    edges = [0.0, 20e-6, 35e-6, 47e-6] + [47e-6 + 10e-6 * k for k in range(1, 8)]
    t, pulse = pulse_train(10e-6, 0, edges=[e + 30e-6 for e in edges])
    ramp_t = [k * 1e-6 for k in range(1, 25)]
    t, pulse = zip(*sorted(list(zip(t, pulse)) + [(x, 0.0) for x in ramp_t]))
    supply_v = [min(x / 20e-6, 1.0) * VDD for x in t]
    write_table(tmp_path / "startup.dat", ["time", "v(pulse)", "v(vdd)"], zip(t, pulse, supply_v))
    # The supply reaches 90% at 18 us and the settled run starts at 77 us.
    assert run(monkeypatch, tmp_path, "startup")["settle_us"] == pytest.approx(59.0, rel=1e-3)


# JITTER

def test_jitter_white_noise_known_answer(tmp_path, monkeypatch):
    # 2 pF, 0.5 V and 10 nA make 100 us. Core noise 1e-13 A/rtHz plus shot noise of 10 nA,
    # comparator 100 nV/rtHz flat over the grid behind a gain of 10.
    write_table(tmp_path / "jitter_op.dat", ["vsup_src", "iramp", "cmp_out"], [(1.2, 10e-9, 0.01)])
    write_table(tmp_path / "jitter_cap.dat", ["frequency", "cramp"], [(1e6, 2e-12)])
    freqs = [10 ** (k / 20) for k in range(0, 181)]
    write_table(tmp_path / "jitter_core.dat", ["frequency", "onoise_spectrum"], [(f, 1e-13) for f in freqs])
    comp = [(f, 1e-6, 1e-7) for f in freqs]
    write_table(tmp_path / "jitter_comparator.dat", ["frequency", "onoise_spectrum", "inoise_spectrum"], comp)
    figures = run(monkeypatch, tmp_path, "jitter")
    period, current, cap = 100e-6, 10e-9, 2e-12
    charge_var = (1e-26 + 2 * 1.602176634e-19 * current) * period / 2
    vn = 1e-7 * math.sqrt(1e9 - 1)
    slope = current / cap
    sigma = math.sqrt(charge_var / current ** 2 + (vn / slope) ** 2 + 1.380649e-23 * 300.15 / cap / slope ** 2)
    assert figures["period_us"] == pytest.approx(100.0, rel=1e-9)
    assert figures["comparator_uv"] == pytest.approx(vn * 1e6, rel=2e-2)
    assert figures["rel_pct"] == pytest.approx(100 * sigma / period, rel=2e-2)


def test_jitter_comparator_high_fails(tmp_path, monkeypatch):
    write_table(tmp_path / "jitter_op.dat", ["vsup_src", "iramp", "cmp_out"], [(1.2, 10e-9, 1.1)])
    with pytest.raises(ValueError):
        run(monkeypatch, tmp_path, "jitter")


# SLEEP

SLEEP_COLUMNS = ["time", "v(en)", "isupply", "isig_pin", "iamb_pin", "iribias"]


def sleep_record(path, own=30e-9, sig=1.0001e-6, amb=1.0002e-6, pin=0.4e-9, slope=0.0, fall=1e-6, end=122e-6,
                 rise=None):
    """en falls at fall (through vdd/2 at once) and rises at rise if given; the supply carries both pin
    currents, the ibias pin's and the channel's own, which moves by slope A/s from the start."""
    times = [k * 0.5e-6 for k in range(int(round(end / 0.5e-6)) + 1)]
    rows = []
    for x in times:
        low = x > fall and (rise is None or x < rise)
        channel = own + slope * x
        rows.append((x, 0.0 if low else VDD, sig + amb + pin + channel, sig, amb, pin))
    write_table(path, SLEEP_COLUMNS, rows)


def test_sleep_subtracts_both_photodiode_pins(tmp_path, monkeypatch):
    sleep_record(tmp_path / "sleep.dat")
    figures = run(monkeypatch, tmp_path, "sleep")
    assert figures["supply_na"] == pytest.approx(30.4, rel=1e-9)
    assert figures["ibias_pin_na"] == pytest.approx(0.4, rel=1e-9)
    assert figures["pd_dark_na"] == pytest.approx(0.3, rel=1e-6)
    assert figures["drift_na"] == pytest.approx(0.0, abs=1e-9)


def test_sleep_drift_sign(tmp_path, monkeypatch):
    # 1 nA/us: the window's second half reads 5 nA above its first.
    sleep_record(tmp_path / "sleep.dat", own=0.0, slope=1e-3)
    figures = run(monkeypatch, tmp_path, "sleep")
    assert figures["drift_na"] == pytest.approx(5.0, rel=1e-6)
    assert figures["supply_na"] == pytest.approx(117.4, rel=1e-6)
    sleep_record(tmp_path / "sleep.dat", own=200e-9, slope=-1e-3)
    assert run(monkeypatch, tmp_path, "sleep")["drift_na"] == pytest.approx(-5.0, rel=1e-6)


def test_sleep_short_record_fails(tmp_path, monkeypatch):
    sleep_record(tmp_path / "sleep.dat", end=100e-6)
    with pytest.raises(ValueError):
        run(monkeypatch, tmp_path, "sleep")


def test_sleep_woken_record_fails(tmp_path, monkeypatch):
    sleep_record(tmp_path / "sleep.dat", rise=60e-6)
    with pytest.raises(ValueError):
        run(monkeypatch, tmp_path, "sleep")


def test_sleep_missing_column_fails(tmp_path, monkeypatch):
    write_table(tmp_path / "sleep.dat", ["time", "v(en)", "isupply"], [(0.0, VDD, 1e-6), (1e-6, 0.0, 1e-6)])
    with pytest.raises(ValueError):
        run(monkeypatch, tmp_path, "sleep")


def test_sleep_missing_and_garbled_records_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert lfcpost.main(["lfcpost.py", "sleep"]) == 1
    with open(os.path.join(os.path.dirname(__file__), "cases", "sleep_garbled.txt")) as handle:
        (tmp_path / "sleep.dat").write_text(handle.read())
    assert lfcpost.main(["lfcpost.py", "sleep"]) == 1


# WAKE-UP

WAKE_COLUMNS = ["time", "v(en)", "v(pulse)", "v(xdut.rst)"]
RESET = 30e-9  # rst and pulse high after each trip


def wake_record(path, pulses, held=(8e-6, 9.5e-6), fall=4e-6, rise=9e-6, step=1e-9):
    """en low from fall to rise; rst high over held (None: low) and for RESET after each pulse rise, pulse
    high for RESET after each; edges of one step."""
    highs_rst = [(p, p + RESET) for p in pulses] + ([held] if held else [])
    highs_pulse = [(p, p + RESET) for p in pulses]
    edges = sorted({0.0, fall, rise, pulses[-1] + 1e-6} | {x for a, b in highs_rst + highs_pulse for x in (a, b)})
    times = sorted({x + d for x in edges for d in (0.0, step)})

    def level(x, spans):
        return VDD if any(a + step / 2 < x <= b + step / 2 for a, b in spans) else 0.0

    rows = [(x, 0.0 if fall + step / 2 < x <= rise + step / 2 else VDD, level(x, highs_pulse), level(x, highs_rst))
            for x in times]
    write_table(path, WAKE_COLUMNS, rows)


def wake_pulses(release, first, settled, count=3):
    """Pulse rises: the first after first from release, then each settled after the reset before it ends."""
    out = [release + first]
    for _ in range(count - 1):
        out.append(out[-1] + RESET + settled)
    return out


def test_wakeup_first_period_long(tmp_path, monkeypatch):
    wake_record(tmp_path / "wakeup.dat", wake_pulses(9.5e-6, 10.1e-6, 10e-6))
    figures = run(monkeypatch, tmp_path, "wakeup")
    assert figures["first_period_shift_pct"] == pytest.approx(1.0, rel=1e-5)
    assert figures["first_period_error_pct"] == pytest.approx(1.0, rel=1e-5)
    assert figures["first_period_us"] == pytest.approx(10.1, rel=1e-6)
    assert figures["settled_period_us"] == pytest.approx(10.0, rel=1e-6)
    assert figures["release_us"] == pytest.approx(0.5, rel=1e-5)
    assert (figures["reset_held"], figures["pulses_before_release"], figures["pulses_in_sleep"]) == (1, 0, 0)


def test_wakeup_first_period_short_is_an_error_too(tmp_path, monkeypatch):
    wake_record(tmp_path / "wakeup.dat", wake_pulses(9.5e-6, 9.8e-6, 10e-6))
    figures = run(monkeypatch, tmp_path, "wakeup")
    assert figures["first_period_shift_pct"] == pytest.approx(-2.0, rel=1e-5)
    assert figures["first_period_error_pct"] == pytest.approx(2.0, rel=1e-5)


def test_wakeup_counts_pulses_before_release_and_in_sleep(tmp_path, monkeypatch):
    # A pulse at 9.2 us inside the held reset, and two at 5 and 6 us while asleep.
    later = wake_pulses(9.5e-6, 10e-6, 10e-6)
    wake_record(tmp_path / "wakeup.dat", [5e-6, 6e-6, 9.2e-6] + later)
    figures = run(monkeypatch, tmp_path, "wakeup")
    assert (figures["pulses_before_release"], figures["pulses_in_sleep"]) == (1, 2)
    assert figures["first_period_error_pct"] == pytest.approx(0.0, abs=1e-6)


def test_wakeup_reset_not_held_starts_at_en(tmp_path, monkeypatch):
    # Without a held reset the first period runs from en rising (9 us) to the first pulse.
    wake_record(tmp_path / "wakeup.dat", wake_pulses(9e-6, 7e-6, 10e-6), held=None)
    figures = run(monkeypatch, tmp_path, "wakeup")
    assert figures["reset_held"] == 0
    assert figures["release_us"] == 0
    assert figures["first_period_shift_pct"] == pytest.approx(-30.0, rel=1e-5)


def test_wakeup_too_few_pulses_fails(tmp_path, monkeypatch):
    wake_record(tmp_path / "wakeup.dat", wake_pulses(9.5e-6, 10e-6, 10e-6, count=2))
    with pytest.raises(ValueError):
        run(monkeypatch, tmp_path, "wakeup")


def test_wakeup_without_wake_fails(tmp_path, monkeypatch):
    wake_record(tmp_path / "wakeup.dat", wake_pulses(9.5e-6, 10e-6, 10e-6), rise=80e-6, held=None)
    with pytest.raises(ValueError):
        run(monkeypatch, tmp_path, "wakeup")


def test_wakeup_missing_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert lfcpost.main(["lfcpost.py", "wakeup"]) == 1


# RACE

RACE_COLUMNS = ["time", "v(pulse)", "v(xdut.trig)", "v(en)", "isupply"]


def race_record(path, delay, pulses=1, excess=0.0, sleep_i=2e-6, trip=1e-6, late=0.0, after_wake=0.4e-6,
                width=20e-9):
    """trig rises at trip, en falls delay + late after it and rises 3 us later; pulses rise 1 ns after the
    trip, 100 ns apart, each high for width; the supply current is sleep_i, plus excess from 0.9 to 1.1 us
    after en falls and plus 5 uA while the channel runs."""
    fall = trip + delay + late
    rise = fall + 3e-6
    end = rise + after_wake
    step = 0.2e-9
    marks = {0.0, end, trip, trip + 5e-9, fall, rise, fall + 0.9e-6, fall + 1.1e-6}
    starts = [trip + 1e-9 + 100e-9 * k for k in range(pulses)]
    marks |= {x for p in starts for x in (p, p + width)}
    times = sorted({x + d for x in marks for d in (0.0, step) if x + d <= end})
    rows = []
    for x in times:
        asleep = fall + step / 2 < x <= rise + step / 2
        current = sleep_i if asleep else sleep_i + 5e-6
        if fall + 0.9e-6 + step / 2 < x <= fall + 1.1e-6 + step / 2:
            current += excess
        high = any(p + step / 2 < x <= p + width + step / 2 for p in starts)
        trig = VDD if trip + step / 2 < x <= trip + 5e-9 + step / 2 else 0.0
        rows.append((x, VDD if high else 0.0, trig, 0.0 if asleep else VDD, current))
    write_table(path, RACE_COLUMNS, rows)


def race_folder(folder, special=None, currents=lfcpost.RACE_CURRENTS, **options):
    """Every case with one pulse and no excess, except those named in special: {(current, delay): options}."""
    special = special or {}
    for current in currents:
        for delay in lfcpost.RACE_DELAYS:
            chosen = dict(options, **special.get((current, delay), {}))
            race_record(os.path.join(str(folder), f"race_{current:g}_{delay:g}.dat"), delay, **chosen)


def test_race_clean_cases(tmp_path, monkeypatch):
    race_folder(tmp_path)
    figures = run(monkeypatch, tmp_path, "race")
    assert (figures["pulses_min"], figures["pulses_max"]) == (1, 1)
    assert figures["excess_ua"] == pytest.approx(0.0, abs=1e-9)
    assert figures["delay_error_ns"] == pytest.approx(0.0, abs=1e-3)
    assert figures["pulses_100na_5ns"] == 1


@pytest.mark.parametrize("order", [0, 1])
def test_race_worst_of_unequal_cases_both_orders(tmp_path, monkeypatch, order):
    cases = [(1e-7, 5e-9), (1e-6, 20e-9)]
    if order:
        cases.reverse()
    special = {cases[0]: {"pulses": 2, "excess": 0.7e-6}, cases[1]: {"pulses": 0, "excess": 0.3e-6}}
    race_folder(tmp_path, special)
    figures = run(monkeypatch, tmp_path, "race")
    assert (figures["pulses_min"], figures["pulses_max"]) == (0, 2)
    assert figures["excess_ua"] == pytest.approx(0.7, rel=1e-6)


def test_race_counts_rising_edges(tmp_path, monkeypatch):
    # A pulse held high through the sleep and past the record's end is one pulse.
    race_folder(tmp_path, {(1e-6, 20e-9): {"width": 10e-6}})
    figures = run(monkeypatch, tmp_path, "race")
    assert (figures["pulses_min"], figures["pulses_max"]) == (1, 1)


def test_race_excess_is_the_largest_not_the_largest_magnitude(tmp_path, monkeypatch):
    # A current that has fallen under its sleep value is no excess.
    race_folder(tmp_path, {(1e-7, 10e-9): {"excess": -1.5e-6}, (1e-6, 10e-9): {"excess": 0.2e-6}})
    figures = run(monkeypatch, tmp_path, "race")
    assert figures["excess_ua"] == pytest.approx(0.2, rel=1e-6)
    assert figures["excess_100na_10ns_ua"] == pytest.approx(-1.5, rel=1e-6)


def test_race_excess_never_below_zero(tmp_path, monkeypatch):
    race_folder(tmp_path, excess=-0.3e-6)
    figures = run(monkeypatch, tmp_path, "race")
    assert figures["excess_ua"] == 0.0
    assert figures["excess_1000na_5ns_ua"] == pytest.approx(-0.3, rel=1e-6)


def test_race_delay_off_by_a_nanosecond_fails(tmp_path, monkeypatch):
    race_folder(tmp_path, {(1e-6, 5e-9): {"late": 1e-9}})
    with pytest.raises(ValueError):
        run(monkeypatch, tmp_path, "race")


def test_race_record_ending_at_wake_fails(tmp_path, monkeypatch):
    race_folder(tmp_path, {(1e-7, 20e-9): {"after_wake": 0.1e-6}})
    with pytest.raises(ValueError):
        run(monkeypatch, tmp_path, "race")


def test_race_missing_case_fails(tmp_path, monkeypatch):
    race_folder(tmp_path)
    os.remove(tmp_path / "race_1e-06_1e-08.dat")
    with pytest.raises(ValueError):
        run(monkeypatch, tmp_path, "race")


def test_race_garbled_case_fails(tmp_path, monkeypatch):
    race_folder(tmp_path)
    path = tmp_path / "race_1e-07_2e-08.dat"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "#", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        run(monkeypatch, tmp_path, "race")


@pytest.mark.parametrize("bench, current, other", [("race_100na", 1e-7, 1e-6), ("race_1ua", 1e-6, 1e-7)])
def test_race_half_reads_its_own_current_alone(tmp_path, monkeypatch, bench, current, other):
    race_folder(tmp_path, {(current, 10e-9): {"pulses": 2}}, currents=(current,))
    figures = run(monkeypatch, tmp_path, bench)
    assert (figures["pulses_min"], figures["pulses_max"]) == (1, 2)
    with pytest.raises(ValueError):
        run(monkeypatch, tmp_path, "race")
    race_folder(tmp_path, currents=(other,))
    with pytest.raises(ValueError):
        run(monkeypatch, tmp_path, bench)


# POINT DECKS

def test_point_deck_keeps_title_and_puts_overrides_last():
    import points
    text = points.deck("title line\n.param a=1\n.control\n.endc\n.end\n", "h.spice", "n.spice",
                       [("isig", "3e-9"), ("tscale", 0.7)], "abstol=1e-14")
    lines = text.splitlines()
    assert lines[0] == "title line"
    assert lines[1:3] == [".include h.spice", ".include n.spice"]
    assert lines[-4:] == [".param isig=3e-9", ".param tscale=0.7", ".option abstol=1e-14", ".end"]
    assert text.count(".end\n") == 1


def test_race_runner_sets_en_after_each_trip(tmp_path, monkeypatch):
    # A stand-in for ngspice: the trip run gives trig through vdd/2 at 1.5 us; each case run is recorded.
    import points
    runs = []

    def fake(folder, body, tag, record, overrides=(), attempts=None):
        values = dict(overrides)
        runs.append((tag, values))
        path = os.path.join(folder, record)
        write_table(path, ["time", "v(xdut.trig)"], [(0.0, 0.0), (1.4e-6, 0.0), (1.6e-6, VDD)])
        return path, 0

    monkeypatch.setattr(points, "run_deck", fake)
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert points.race(str(tmp_path), "deck", VDD) == 0
    trips = [values for tag, values in runs if values.get("find") == 1]
    cases = [(tag, values) for tag, values in runs if "find" not in values]
    assert len(trips) == 2 and len(cases) == 6
    for tag, values in cases:
        delay = float(tag.split("_")[2])
        assert float(values["tsleep"]) == pytest.approx(1.5e-6 + delay - points.EN_LAG, rel=1e-9)
        assert float(values["twake"]) - float(values["tsleep"]) == pytest.approx(3e-6, rel=1e-9)
    lfcpost.race_files(str(tmp_path))
    runs.clear()
    assert points.race(str(tmp_path), "deck", VDD, [1e-6]) == 0
    assert sorted(values["isig"] for tag, values in runs) == [1e-6] * 4
