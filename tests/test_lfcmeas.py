import math
import pathlib
import sys

import pytest

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "tools"))

import lfcmeas as m  # noqa: E402

CASES = HERE / "cases"
VDD = 1.2
US = 1e-6


def pwl(points):
    t, v = zip(*points)
    return list(t), list(v)


def square(n, period=1 * US, delay=0.1 * US, edge=10e-9, high=0.3 * US):
    pts = [(0.0, 0.0)]
    for k in range(n):
        t0 = k * period + delay
        pts += [(t0, 0.0), (t0 + edge, VDD), (t0 + edge + high, VDD),
                (t0 + 2 * edge + high, 0.0)]
    pts.append((n * period, 0.0))
    return pwl(pts)


def near(a, b, rel=1e-9):
    return math.isclose(a, b, rel_tol=rel, abs_tol=0.0)


def all_near(xs, ys, tol=1e-15):
    return len(xs) == len(ys) and all(abs(x - y) <= tol for x, y in zip(xs, ys))


# read_table

def test_read_table_good():
    tab = m.read_table(CASES / "wrdata_good.txt")
    assert list(tab) == ["time", "v(out)", "i(vdd)"]
    assert tab["time"] == [0.0, 1e-7, 2e-7, 3e-7]
    assert tab["v(out)"] == [0.2, 0.45, 0.7, 0.2]
    assert tab["i(vdd)"][2] == -2.75e-5


def test_read_table_garbled_token():
    with pytest.raises(ValueError, match="non-numeric"):
        m.read_table(CASES / "wrdata_garbled.txt")


def test_read_table_missing():
    with pytest.raises(ValueError, match="cannot read"):
        m.read_table(CASES / "no_such_file.txt")


@pytest.mark.parametrize("text, what", [
    ("", "no header"),
    ("\n  \n", "no header"),
    (" time v(out)\n", "no rows"),
    (" 0.0 0.2\n 1e-7 0.3\n", "no header"),
    (" time v(out)\n 0.0 0.2\n 1e-7\n", "ragged"),
    (" time v(out)\n 0.0 0.2\n 1e-7 0.3 0.4\n", "ragged"),
    (" time v(out)\n 0.0 nan\n", "NaN"),
    (" time v(out)\n 0.0 -nan\n", "NaN"),
    (" time v(out)\n 0.0 inf\n", "non-numeric"),
    (" time v(out)\n 0.0 1_0\n", "non-numeric"),
    (" time v(out) time\n 0.0 0.2 0.0\n", "repeated"),
])
def test_read_table_bad(tmp_path, text, what):
    path = tmp_path / "t.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match=what):
        m.read_table(path)


# crossings, full_pulses, frequency

def test_crossings_square_rise_fall():
    t, v = square(4)
    rise = m.crossings(t, v, VDD / 2, "rise")
    fall = m.crossings(t, v, VDD / 2, "fall")
    # rise at delay + edge/2, fall 300 ns later (30% duty)
    assert all_near(rise, [k * US + 0.105 * US for k in range(4)])
    assert all_near(fall, [k * US + 0.415 * US for k in range(4)])


def test_crossings_level_sample():
    # a sample on the level is one crossing; a touch is none
    t = [0, 1, 2, 3, 4, 5, 6]
    v = [0, 1, 2, 1, 0, 1, 0]
    assert m.crossings(t, v, 1.0, "rise") == [1]
    assert m.crossings(t, v, 1.0, "fall") == [3]
    assert m.crossings(t, v, 2.0, "rise") == []


def test_crossings_interpolated():
    assert m.crossings([0, 1], [0.0, 4.0], 1.0, "rise") == [0.25]
    assert m.crossings([0, 1], [4.0, 0.0], 1.0, "fall") == [0.75]


@pytest.mark.parametrize("args", [
    ([0, 1, 2], [0, 1, 0], 0.5, "both"),
    ([0, 1, 2], [0, 1, 0], 0.5, "Rise"),
    ([0, 1, 2], [0, 1], 0.5, "rise"),
    ([], [], 0.5, "rise"),
    ([0], [0], 0.5, "rise"),
    ([0, 1, 2], [0, float("nan"), 0], 0.5, "rise"),
    ([0, 1, 2], [0, "1", 0], 0.5, "rise"),
    ([0, 2, 1], [0, 1, 0], 0.5, "rise"),
    ([0, 1, 2], [0, 1, 0], None, "rise"),
])
def test_crossings_bad(args):
    with pytest.raises(ValueError):
        m.crossings(*args)


def test_frequency_square():
    t, v = square(5)
    rise = m.crossings(t, v, VDD / 2, "rise")
    assert near(m.frequency(rise), 1e6)
    assert near(m.frequency(m.crossings(t, v, VDD / 2, "fall"), skip=2), 1e6)


def test_frequency_skip():
    assert near(m.frequency([0.0, 3.0, 4.0, 5.0]), 0.6)
    assert near(m.frequency([0.0, 3.0, 4.0, 5.0], skip=1), 1.0)


@pytest.mark.parametrize("times, skip", [
    ([], 0), ([1.0], 0), ([0.0, 1.0], 1), ([0.0, 1.0, 2.0], 2),
    ([0.0, 1.0], -1), ([0.0, 1.0], 0.5), ([0.0, 0.0], 0), ([1.0, 0.0], 0),
    ([0.0, float("nan"), 2.0], 0), (None, 0),
])
def test_frequency_bad(times, skip):
    with pytest.raises(ValueError):
        m.frequency(times, skip)


def test_full_pulses_square():
    t, v = square(3)
    assert all_near(m.full_pulses(t, v, 0.1 * VDD, 0.9 * VDD),
                    [k * US + 0.105 * US for k in range(3)])


def test_full_pulses_partial_and_glitch():
    t, v = pwl([(0.0, 0.0),
                (1.00, 0.0), (1.01, VDD), (1.30, VDD), (1.31, 0.0),
                # stops at 60%
                (2.00, 0.0), (2.01, 0.6 * VDD), (2.30, 0.6 * VDD), (2.31, 0.0),
                # dips between the levels
                (3.00, 0.0), (3.01, VDD), (3.30, VDD), (3.31, 0.5),
                (3.40, 0.5), (3.41, VDD), (3.60, VDD), (3.61, 0.0),
                # still high at the end
                (4.00, 0.0), (4.01, VDD), (4.50, VDD)])
    got = m.full_pulses(t, v, 0.1 * VDD, 0.9 * VDD)
    assert all_near(got, [1.005, 3.005, 4.005], 1e-12)
    # a mid-level counter would see five
    assert len(m.crossings(t, v, VDD / 2, "rise")) == 5


def test_full_pulses_starting_high():
    t, v = pwl([(0.0, VDD), (0.5, VDD), (0.51, 0.0),
                (1.0, 0.0), (1.01, VDD), (1.2, VDD)])
    assert all_near(m.full_pulses(t, v, 0.1 * VDD, 0.9 * VDD), [1.005], 1e-12)


@pytest.mark.parametrize("args", [
    ([0, 1, 2], [0, 1, 0], 0.9, 0.1),
    ([0, 1, 2], [0, 1, 0], 0.5, 0.5),
    ([], [], 0.1, 0.9),
    ([0, 1, 2], [0, 1], 0.1, 0.9),
    ([0, 1, 2], [0, float("inf"), 0], 0.1, 0.9),
])
def test_full_pulses_bad(args):
    with pytest.raises(ValueError):
        m.full_pulses(*args)


# rise_times

def test_rise_times_two_edges_both_orders():
    # a 10 ns edge then a 40 ns edge, and the same two the other way round
    slow_second = pwl([(0, 0.0), (100e-9, 0.0), (110e-9, VDD), (200e-9, VDD), (201e-9, 0.0),
                       (300e-9, 0.0), (340e-9, VDD), (400e-9, VDD)])
    slow_first = pwl([(0, 0.0), (100e-9, 0.0), (140e-9, VDD), (200e-9, VDD), (201e-9, 0.0),
                      (300e-9, 0.0), (310e-9, VDD), (400e-9, VDD)])
    for (t, v), want in ((slow_second, [8e-9, 32e-9]), (slow_first, [32e-9, 8e-9])):
        got = m.rise_times(t, v, 0.1 * VDD, 0.9 * VDD)
        assert all_near(got, want, 1e-15)
        assert max(got) == pytest.approx(32e-9, rel=1e-9)


def test_rise_times_falling_edge_and_glitch_not_counted():
    # a fall, then a rise to 60% that falls back, then a 20 ns rise
    t, v = pwl([(0, VDD), (10e-9, VDD), (20e-9, 0.0), (50e-9, 0.0), (60e-9, 0.6 * VDD),
                (70e-9, 0.0), (100e-9, 0.0), (120e-9, VDD)])
    assert all_near(m.rise_times(t, v, 0.1 * VDD, 0.9 * VDD), [16e-9], 1e-15)


@pytest.mark.parametrize("args", [
    ([0, 1, 2], [0, 1, 0], 0.9, 0.1),
    ([0, 1, 2], [0, 1], 0.1, 0.9),
    ([0, 1, 2], [0, float("nan"), 0], 0.1, 0.9),
    ([], [], 0.1, 0.9),
])
def test_rise_times_bad(args):
    with pytest.raises(ValueError):
        m.rise_times(*args)


# pulses_per_crossing

def pulses_for(counts, spacing=10.0):
    cross = [k * spacing for k in range(len(counts))]
    pulses = [c + 1.0 + 0.5 * j for c, n in zip(cross, counts) for j in range(n)]
    return pulses, cross


@pytest.mark.parametrize("counts, worst", [
    ([1, 1, 1], 1), ([1, 2, 1], 2), ([1, 0, 1], 0),
    ([0, 2], 2), ([2, 0], 2), ([0, 1, 2], 2), ([2, 1, 0], 2),
    ([3, 0], 3), ([0, 3], 3), ([1], 1), ([0], 0),
])
def test_pulses_per_crossing(counts, worst):
    assert m.pulses_per_crossing(*pulses_for(counts)) == worst


def test_pulses_per_crossing_bounds():
    # last crossing runs to infinity; pulses before the first are not counted
    assert m.pulses_per_crossing([1.0, 11.0, 1000.0], [0.0, 10.0]) == 2
    assert m.pulses_per_crossing([-1.0, 1.0, 11.0], [0.0, 10.0]) == 1
    # a pulse on a crossing belongs to that crossing
    assert m.pulses_per_crossing([0.0, 10.0], [0.0, 10.0]) == 1


@pytest.mark.parametrize("pulses, cross", [
    ([1.0], []), ([], []), ([1.0], None), ([1.0], [0.0, 0.0]),
    ([1.0], [10.0, 0.0]), ([2.0, 1.0], [0.0]), (["x"], [0.0]),
])
def test_pulses_per_crossing_bad(pulses, cross):
    with pytest.raises(ValueError):
        m.pulses_per_crossing(pulses, cross)


# linearity

def test_linearity_bump():
    # I = 1, 2, 3 (x0.1 uA), f = 1, 2.2, 3 (x0.1 MHz), given unsorted.
    # OLS residuals lie along the normal (1,-2,1) of span(1, I):
    #   f.n = 1 - 4.4 + 3 = -0.4, r = -0.4/6 * (1,-2,1), max 2/15;
    #   over f(3) = 3: nl_fs = 2/45 = 40/9 %.
    # 1/f^2 weights: relative residuals 1 - a/f - b*I/f lie along
    #   n = (1/f) x (I/f) = (1, 5/11, 1/3) x (1, 10/11, 1) ~ (5, -22, 15);
    #   1.n = -2, |n|^2 = 734, r = -2/734 * n, max 44/734: nl_rd = 2200/367 %.
    cur = [0.3e-6, 0.1e-6, 0.2e-6]
    f = [0.3e6, 0.1e6, 0.22e6]
    nl_fs, nl_rd = m.linearity(cur, f)
    assert near(nl_fs, 40 / 9)
    assert near(nl_rd, 2200 / 367)


def test_linearity_five_points():
    # f = I except f(3) = 3.5: b = 1, a = 0.1, residual 0.4 at I = 3;
    # over f(5) = 5: nl_fs = 8 %.
    nl_fs, _ = m.linearity([5, 4, 3, 2, 1], [5, 4, 3.5, 2, 1])
    assert near(nl_fs, 8.0)


def test_linearity_straight():
    cur = [1e-9, 1e-8, 1e-7, 1e-6]
    f = [2e3 + 1e12 * i for i in cur]
    nl_fs, nl_rd = m.linearity(cur, f)
    assert nl_fs < 1e-9 and nl_rd < 1e-9


@pytest.mark.parametrize("cur, f", [
    ([1, 2], [1, 2]),
    ([1, 2, 3], [1, 2]),
    ([1, 2, 3], [1, 0, 3]),
    ([1, 2, 3], [1, -2, 3]),
    ([0, 2, 3], [1, 2, 3]),
    ([-1, 2, 3], [1, 2, 3]),
    ([1, 2, 2], [1, 2, 3]),
    ([1, 2, 3], [1, float("nan"), 3]),
    (None, [1, 2, 3]),
])
def test_linearity_bad(cur, f):
    with pytest.raises(ValueError):
        m.linearity(cur, f)


# charge_variance, period_jitter_pct

def log_grid(f0, f1, per_decade):
    n = round(math.log10(f1 / f0) * per_decade)
    return [f0 * 10 ** (k / per_decade) for k in range(n + 1)]


@pytest.mark.parametrize("period", [1 * US, 100 * US])
@pytest.mark.parametrize("per_decade", [20, 2])
def test_charge_variance_white(period, per_decade):
    s = 1e-24
    f = log_grid(1e-2, 1e12, per_decade)
    assert near(m.charge_variance(f, [s] * len(f), period), s * period / 2, 1e-2)


def test_charge_variance_low_band():
    # far below 1/T the kernel is T^2: S T^2 (1 kHz + 1 kHz / 2)
    s, period = 1e-24, 1 * US
    got = m.charge_variance([0.0, 1e3, 2e3, 1e9], [s, s, 0.0, 0.0], period)
    assert near(got, s * period ** 2 * 1.5e3, 1e-4)


@pytest.mark.parametrize("f, s, period", [
    ([1.0, 3.0, 2.0], [1e-24] * 3, 1e-6),
    ([1.0, 1.0, 2.0], [1e-24] * 3, 1e-6),
    ([1.0], [1e-24], 1e-6),
    ([], [], 1e-6),
    ([1.0, 2.0, 3.0], [1e-24, -1e-24, 1e-24], 1e-6),
    ([1.0, 2.0, 3.0], [1e-24] * 3, 0.0),
    ([1.0, 2.0, 3.0], [1e-24] * 3, -1e-6),
    ([1.0, 2.0, 3.0], [1e-24] * 2, 1e-6),
    ([-1.0, 2.0, 3.0], [1e-24] * 3, 1e-6),
    ([1.0, 2.0, 3.0], [1e-24, float("nan"), 1e-24], 1e-6),
])
def test_charge_variance_bad(f, s, period):
    with pytest.raises(ValueError):
        m.charge_variance(f, s, period)


def test_period_jitter_pct():
    # 10 nA into 2 pF: slope 5e3 V/s, T = 100 us
    #   charge 1e-32/1e-16           = 1e-16 s^2
    #   vn     (50e-6/5e3)^2         = 1e-16 s^2
    #   kT/C   4.1419e-21/2e-12/2.5e7 = 8.283894e-17 s^2
    # sigma = sqrt(2.8283894e-16) = 1.681781e-8 s: 0.01681781 %
    args = dict(period=100 * US, current=10e-9, cap=2e-12)
    assert near(m.period_jitter_pct(charge_var=1e-32, vn_rms=50e-6,
                                    temp_k=300.0, **args), 0.01681781, 1e-6)
    assert near(m.period_jitter_pct(charge_var=1e-32, vn_rms=0.0,
                                    temp_k=1e-9, **args), 0.01, 1e-6)
    assert near(m.period_jitter_pct(charge_var=0.0, vn_rms=50e-6,
                                    temp_k=1e-9, **args), 0.01, 1e-6)
    assert near(m.period_jitter_pct(charge_var=0.0, vn_rms=0.0,
                                    temp_k=300.0, **args),
                100 * math.sqrt(8.283894e-17) / 1e-4, 1e-6)


@pytest.mark.parametrize("bad", [
    dict(period=0.0), dict(period=-1e-4), dict(current=0.0),
    dict(current=-1e-8), dict(cap=0.0), dict(temp_k=0.0), dict(temp_k=-1.0),
    dict(charge_var=-1e-32), dict(vn_rms=-1e-6), dict(vn_rms=float("nan")),
    dict(current="10n"),
])
def test_period_jitter_pct_bad(bad):
    args = dict(period=100 * US, current=10e-9, charge_var=1e-32,
                vn_rms=50e-6, cap=2e-12, temp_k=300.0)
    args.update(bad)
    with pytest.raises(ValueError):
        m.period_jitter_pct(**args)


# settle_time

def times_from(periods, start=0.0):
    out = [start]
    for p in periods:
        out.append(out[-1] + p)
    return out


def test_settle_time():
    # periods 1.0 1.5 1.2 | 1.0 1.01 0.99 1.0 (us); the trailing run starts
    # with the fourth period, at t = 3.7 us; the first 1.0 is not in the run
    times = [x * US for x in times_from([1.0, 1.5, 1.2, 1.0, 1.01, 0.99, 1.0])]
    assert near(m.settle_time(times, 0.5 * US), 3.2 * US)
    assert m.settle_time(times, 5.0 * US) == 0.0
    # at 25 % the 1.2 joins the run
    assert near(m.settle_time(times, 0.5 * US, tol=0.25), 2.0 * US)


@pytest.mark.parametrize("times, kw", [
    (times_from([1.0, 2.0, 1.0, 2.0, 1.0, 1.0]), {}),
    (times_from([1.0, 1.0]), {}),
    (times_from([1.0, 1.0, 1.0]), dict(min_settled=4)),
    ([], {}),
    ([0.0, 1.0, 1.0, 2.0, 3.0], {}),
    ([0.0, 1.0, 2.0, 3.0, float("nan")], {}),
    (times_from([1.0] * 5), dict(tol=-0.01)),
    (times_from([1.0] * 5), dict(min_settled=0)),
])
def test_settle_time_bad(times, kw):
    with pytest.raises(ValueError):
        m.settle_time(times, 0.0, **kw)


def test_settle_time_short_run_ok_with_smaller_min():
    # times 0 1 3 4 6 7 8: the last two periods start at 6
    times = times_from([1.0, 2.0, 1.0, 2.0, 1.0, 1.0])
    assert near(m.settle_time(times, 0.0, min_settled=2), 6.0)


# supply_shift_pct

@pytest.mark.parametrize("freqs", [
    {1.08: 0.98e6, 1.2: 1.00e6, 1.32: 1.03e6},
    {1.08: 1.03e6, 1.2: 1.00e6, 1.32: 0.98e6},
    {1.2: 1.00e6, 1.32: 1.03e6, 1.08: 0.98e6},
    {1.32: 0.98e6, 1.08: 1.03e6, 1.2: 1.00e6},
])
def test_supply_shift_pct(freqs):
    # (1.03 - 0.98) / 1.00 = 5 %, whichever end holds the max
    assert near(m.supply_shift_pct(freqs), 5.0)


def test_supply_shift_pct_two():
    assert near(m.supply_shift_pct({1.32: 1.01e6, 1.08: 0.99e6}), 2.0)


@pytest.mark.parametrize("freqs", [
    {}, {1.2: 1e6}, {1.08: 1e6, 1.2: 0.0}, {1.08: 1e6, 1.2: -1e6},
    {1.08: 1e6, 1.2: float("nan")}, [1e6, 1e6], None,
])
def test_supply_shift_pct_bad(freqs):
    with pytest.raises(ValueError):
        m.supply_shift_pct(freqs)


# value_at, mean_over

TRI = ([0.0, 1.0, 2.0], [0.0, 2.0, 0.0])


def test_value_at():
    assert m.value_at(*TRI, 0.5) == 1.0
    assert m.value_at(*TRI, 1.75) == 0.5
    assert m.value_at(*TRI, 2.0) == 0.0
    assert m.value_at(*TRI, 0.0) == 0.0


def test_mean_over():
    assert near(m.mean_over(*TRI, 0.0, 2.0), 1.0)
    # 0.5..1: (1+2)/2*0.5, 1..1.5: same; over 1
    assert near(m.mean_over(*TRI, 0.5, 1.5), 1.5)
    # 0.25..0.75 on one segment: y at 0.5
    assert near(m.mean_over(*TRI, 0.25, 0.75), 1.0)


@pytest.mark.parametrize("x", [-0.1, 2.1, float("nan"), None])
def test_value_at_bad(x):
    with pytest.raises(ValueError):
        m.value_at(*TRI, x)


@pytest.mark.parametrize("t0, t1", [(1.0, 1.0), (1.5, 0.5), (-0.1, 1.0),
                                    (0.5, 2.1)])
def test_mean_over_bad(t0, t1):
    with pytest.raises(ValueError):
        m.mean_over(*TRI, t0, t1)


def test_value_at_bad_record():
    with pytest.raises(ValueError):
        m.value_at([], [], 0.0)
    with pytest.raises(ValueError):
        m.mean_over([0.0, 1.0], [0.0], 0.0, 1.0)


# zero_input

MS = 1e-3


def test_zero_input_rising():
    # 100 V/s alone, 300 V/s with 1 nA: net = 1n * 100/200 = 0.5 nA
    t = [0.0, 1 * MS, 2 * MS, 3 * MS]
    v = [0.20, 0.30, 0.35, 0.65]
    ieq, net = m.zero_input(t, v, (0.25 * MS, 0.75 * MS), (2 * MS, 3 * MS), 1e-9)
    assert near(net, 0.5e-9) and near(ieq, 0.5e-9)


def test_zero_input_falling():
    # -100 V/s alone, 300 V/s with 1 nA: net = 1n * -100/400 = -0.25 nA
    t = [0.0, 1 * MS, 2 * MS, 3 * MS]
    v = [0.30, 0.20, 0.20, 0.50]
    ieq, net = m.zero_input(t, v, (0.0, 1 * MS), (2 * MS, 3 * MS), 1e-9)
    assert near(net, -0.25e-9)
    assert ieq == 0.0


@pytest.mark.parametrize("w0, wc, ical", [
    ((2 * MS, 3 * MS), (0.0, 1 * MS), 1e-9),   # cal rate below
    ((0.0, 1 * MS), (0.0, 1 * MS), 1e-9),      # equal rates
    ((0.0, 1 * MS), (2 * MS, 4 * MS), 1e-9),   # outside the record
    ((1 * MS, 0.0), (2 * MS, 3 * MS), 1e-9),   # reversed window
    ((0.0, 1 * MS), (2 * MS, 3 * MS), 0.0),
    ((0.0, 1 * MS), None, 1e-9),
])
def test_zero_input_bad(w0, wc, ical):
    t = [0.0, 1 * MS, 2 * MS, 3 * MS]
    v = [0.20, 0.30, 0.35, 0.65]
    with pytest.raises(ValueError):
        m.zero_input(t, v, w0, wc, ical)


# worst_abs

@pytest.mark.parametrize("values", [[0.3, -0.9, 0.5], [0.5, -0.9, 0.3]])
def test_worst_abs_keeps_sign_both_orders(values):
    assert m.worst_abs(values) == -0.9


@pytest.mark.parametrize("values", [[], None, [1.0, float("nan")]])
def test_worst_abs_bad_input(values):
    with pytest.raises(ValueError):
        m.worst_abs(values)


# rms_from_density

def test_rms_from_flat_density():
    freqs = [0.0, 1e3, 1e6]
    assert m.rms_from_density(freqs, [2e-9] * 3) == pytest.approx(2e-9 * math.sqrt(1e6), rel=1e-12)


def test_rms_from_density_is_not_the_density_sum():
    # A factor of 2 in density is a factor of 2 in rms, not 4.
    a = m.rms_from_density([1.0, 2.0], [1.0, 1.0])
    b = m.rms_from_density([1.0, 2.0], [2.0, 2.0])
    assert b == pytest.approx(2 * a)


@pytest.mark.parametrize("freqs, density", [([1.0], [1.0]), ([2.0, 1.0], [1.0, 1.0]),
                                            ([1.0, 2.0], [1.0, -1.0]), ([1.0, 2.0], [1.0])])
def test_rms_from_density_bad_input(freqs, density):
    with pytest.raises(ValueError):
        m.rms_from_density(freqs, density)


# read_ascii_raw

def test_read_ascii_raw_good():
    table = m.read_ascii_raw(CASES / "raw_good.txt")
    assert list(table) == ["time", "pulse", "xdut.ramp"]
    assert table["time"] == [0.0, 5e-6]
    assert table["xdut.ramp"] == [0.9, 0.25]


@pytest.mark.parametrize("name", ["raw_garbled.txt", "no_such_file.txt", "wrdata_good.txt"])
def test_read_ascii_raw_bad(name):
    with pytest.raises(ValueError):
        m.read_ascii_raw(CASES / name)


def test_read_ascii_raw_short(tmp_path):
    text = (CASES / "raw_good.txt").read_text().splitlines()
    (tmp_path / "short.raw").write_text("\n".join(text[:-1]) + "\n")
    with pytest.raises(ValueError):
        m.read_ascii_raw(tmp_path / "short.raw")
