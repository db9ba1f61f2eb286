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
