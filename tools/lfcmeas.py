import bisect
import cmath
import math
import numbers
import re

BOLTZMANN = 1.380649e-23  # J/K
EULER_GAMMA = 0.5772156649015329

_NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
_NAN = re.compile(r"[+-]?nan(\(.*\))?", re.IGNORECASE)


# input checks

def _real(name, x):
    if isinstance(x, bool) or not isinstance(x, numbers.Real):
        raise ValueError(f"{name}: expected a number, got {x!r}")
    x = float(x)
    if not math.isfinite(x):
        raise ValueError(f"{name}: not finite ({x!r})")
    return x


def _positive(name, x):
    x = _real(name, x)
    if x <= 0:
        raise ValueError(f"{name}: must be positive, got {x!r}")
    return x


def _count(name, n, least):
    if isinstance(n, bool) or not isinstance(n, numbers.Integral):
        raise ValueError(f"{name}: expected an integer, got {n!r}")
    if n < least:
        raise ValueError(f"{name}: must be at least {least}, got {n}")
    return int(n)


def _series(name, xs, least=1):
    if xs is None or isinstance(xs, (str, bytes)):
        raise ValueError(f"{name}: expected a sequence of numbers, got {xs!r}")
    try:
        xs = list(xs)
    except TypeError:
        raise ValueError(f"{name}: expected a sequence of numbers, got {xs!r}") from None
    out = [_real(f"{name}[{i}]", x) for i, x in enumerate(xs)]
    if len(out) < least:
        raise ValueError(f"{name}: needs at least {least} values, got {len(out)}")
    return out


def _rising(name, xs, strict):
    for i in range(1, len(xs)):
        if xs[i] < xs[i - 1] or (strict and xs[i] == xs[i - 1]):
            word = "increasing" if strict else "non-decreasing"
            raise ValueError(f"{name}: not {word} at index {i} "
                             f"({xs[i - 1]!r} then {xs[i]!r})")


def _waveform(t, v, least=2):
    t = _series("t", t, least)
    v = _series("v", v, least)
    if len(t) != len(v):
        raise ValueError(f"t and v differ in length ({len(t)} and {len(v)})")
    _rising("t", t, strict=False)
    return t, v


def _lerp(t0, v0, t1, v1, level):
    if v1 == v0:
        return t0
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


# table

def read_table(path):
    """Columns of a wrdata file (wr_singlescale, wr_vecnames) by name."""
    try:
        with open(path, encoding="ascii") as fh:
            lines = fh.read().splitlines()
    except (OSError, UnicodeDecodeError) as err:
        raise ValueError(f"{path}: cannot read table ({err})") from None
    rows = [(n, ln.split()) for n, ln in enumerate(lines, 1) if ln.strip()]
    if not rows:
        raise ValueError(f"{path}: empty file, no header")
    _, names = rows[0]
    if all(_NUMBER.fullmatch(tok) or _NAN.fullmatch(tok) for tok in names):
        raise ValueError(f"{path}: first line is numbers, no header "
                         "(set wr_vecnames)")
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: repeated column names {names} "
                         "(set wr_singlescale)")
    if len(rows) < 2:
        raise ValueError(f"{path}: header but no rows")
    cols = {name: [] for name in names}
    for lineno, toks in rows[1:]:
        if len(toks) != len(names):
            raise ValueError(f"{path}:{lineno}: ragged row, {len(toks)} "
                             f"values for {len(names)} columns")
        for name, tok in zip(names, toks):
            if _NAN.fullmatch(tok):
                raise ValueError(f"{path}:{lineno}: NaN in column {name}")
            if not _NUMBER.fullmatch(tok):
                raise ValueError(f"{path}:{lineno}: non-numeric token "
                                 f"{tok!r} in column {name}")
            x = float(tok)
            if not math.isfinite(x):
                raise ValueError(f"{path}:{lineno}: overflow {tok!r} "
                                 f"in column {name}")
            cols[name].append(x)
    return cols


# edges and pulses

def crossings(t, v, level, edge):
    """Interpolated times where v crosses level on the given edge."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', got {edge!r}")
    t, v = _waveform(t, v)
    level = _real("level", level)
    want = 1 if edge == "rise" else -1
    out = []
    side = 0
    touch = None
    for i in range(len(v)):
        s = (v[i] > level) - (v[i] < level)
        if s == 0:
            # on the level: the crossing time if the signal goes on through
            if side != 0 and touch is None:
                touch = t[i]
            continue
        if side != 0 and s != side and s == want:
            out.append(touch if touch is not None
                       else _lerp(t[i - 1], v[i - 1], t[i], v[i], level))
        side = s
        touch = None
    return out


def full_pulses(t, v, low, high):
    """Mid-level rising times of pulses going from below low to above high."""
    t, v = _waveform(t, v)
    low = _real("low", low)
    high = _real("high", high)
    if not low < high:
        raise ValueError(f"low ({low}) must be below high ({high})")
    mid = 0.5 * (low + high)
    out = []
    armed = False
    t_mid = None
    for i in range(len(v)):
        if v[i] < low:
            armed = True
        if not armed:
            continue
        if i > 0 and v[i - 1] < mid <= v[i]:
            t_mid = _lerp(t[i - 1], v[i - 1], t[i], v[i], mid)
        if v[i] > high:
            out.append(t_mid)
            armed = False
            t_mid = None
    return out


def rise_times(t, v, low, high):
    """Time from low to high of each rising edge that goes from below low to above high."""
    t, v = _waveform(t, v)
    low = _real("low", low)
    high = _real("high", high)
    if not low < high:
        raise ValueError(f"low ({low}) must be below high ({high})")
    out = []
    t_low = None
    for i in range(1, len(v)):
        if v[i - 1] < low <= v[i]:
            t_low = _lerp(t[i - 1], v[i - 1], t[i], v[i], low)
        if t_low is not None and v[i - 1] < high <= v[i]:
            out.append(_lerp(t[i - 1], v[i - 1], t[i], v[i], high) - t_low)
            t_low = None
        if v[i] < low:
            t_low = None
    return out


def frequency(times, skip=0):
    """Mean frequency over whole periods after dropping `skip` edges."""
    skip = _count("skip", skip, 0)
    times = _series("times", times, least=0)[skip:]
    if len(times) < 2:
        raise ValueError(f"frequency: {len(times)} times left after skip={skip}, "
                         "need 2")
    _rising("times", times, strict=True)
    return (len(times) - 1) / (times[-1] - times[0])


def pulses_per_crossing(pulse_times, crossing_times):
    """Worst pulse count between consecutive comparator crossings."""
    pulses = _series("pulse_times", pulse_times, least=0)
    cross = _series("crossing_times", crossing_times, least=0)
    if not cross:
        raise ValueError("pulses_per_crossing: no comparator crossing")
    _rising("pulse_times", pulses, strict=False)
    _rising("crossing_times", cross, strict=True)
    ends = cross[1:] + [math.inf]
    counts = [bisect.bisect_left(pulses, b) - bisect.bisect_left(pulses, a)
              for a, b in zip(cross, ends)]
    return max(counts, key=lambda n: (abs(n - 1), n))


# transfer

def linearity(currents, freqs):
    """(nl_fs_pct, nl_rd_pct) against an OLS and a 1/f^2-weighted line."""
    x = _series("currents", currents, least=3)
    y = _series("freqs", freqs, least=3)
    if len(x) != len(y):
        raise ValueError(f"currents and freqs differ in length "
                         f"({len(x)} and {len(y)})")
    for name, seq in (("currents", x), ("freqs", y)):
        for i, val in enumerate(seq):
            if val <= 0:
                raise ValueError(f"{name}[{i}]: must be positive, got {val!r}")
    if len(set(x)) != len(x):
        raise ValueError("currents: repeated values")

    def fit(w):
        sw = sum(w)
        sx = sum(wi * xi for wi, xi in zip(w, x))
        sy = sum(wi * yi for wi, yi in zip(w, y))
        mx, my = sx / sw, sy / sw
        sxx = sum(wi * (xi - mx) ** 2 for wi, xi in zip(w, x))
        sxy = sum(wi * (xi - mx) * (yi - my) for wi, xi, yi in zip(w, x, y))
        b = sxy / sxx
        return my - b * mx, b

    a, b = fit([1.0] * len(x))
    full = y[max(range(len(x)), key=x.__getitem__)]
    nl_fs = max(abs(yi - a - b * xi) for xi, yi in zip(x, y)) / full
    a, b = fit([1.0 / yi ** 2 for yi in y])
    nl_rd = max(abs(yi - a - b * xi) / yi for xi, yi in zip(x, y))
    return 100.0 * nl_fs, 100.0 * nl_rd


# noise

def _si_cin(x):
    # Si(x) and Cin(x) = gamma + ln x - Ci(x), x >= 0
    if x <= 2.0:
        x2 = x * x
        si, term, n = 0.0, x, 0
        while True:
            add = term / (2 * n + 1)
            si += add
            if abs(add) <= 1e-17 * abs(si):
                break
            n += 1
            term *= -x2 / ((2 * n) * (2 * n + 1))
        cin, term, n = 0.0, x2 / 2.0, 1
        while term != 0.0:
            add = term / (2 * n)
            cin += add
            if abs(add) <= 1e-17 * abs(cin):
                break
            term *= -x2 / ((2 * n + 1) * (2 * n + 2))
            n += 1
        return si, cin
    # continued fraction for E1(ix), modified Lentz
    tiny = 1e-300
    b = complex(1.0, x)
    c = 1.0 / tiny
    d = 1.0 / b
    h = d
    for i in range(2, 100000):
        a = -float((i - 1) ** 2)
        b += 2.0
        d = 1.0 / (a * d + b)
        c = b + a / c
        step = c * d
        h *= step
        if abs(step - 1.0) < 1e-16:
            break
    else:
        raise ValueError(f"Si/Ci: no convergence at x={x!r}")
    h *= cmath.exp(complex(0.0, -x))
    ci = -h.real
    si = 0.5 * math.pi + h.imag
    return si, EULER_GAMMA + math.log(x) - ci


def charge_variance(freqs, psd, period):
    """Charge variance (C^2) of current noise psd integrated over one period."""
    f = _series("freqs", freqs, least=2)
    s = _series("psd", psd, least=2)
    T = _positive("period", period)
    if len(f) != len(s):
        raise ValueError(f"freqs and psd differ in length ({len(f)} and {len(s)})")
    if f[0] < 0:
        raise ValueError(f"freqs[0]: negative frequency {f[0]!r}")
    _rising("freqs", f, strict=True)
    for i, val in enumerate(s):
        if val < 0:
            raise ValueError(f"psd[{i}]: negative PSD {val!r}")

    # kernel (sin(pi f T)/(pi f))^2 = (1 - cos bf)/(2 pi^2 f^2), b = 2 pi T,
    # integrated exactly against the linear PSD of each interval
    b = 2.0 * math.pi * T
    prims = []
    for fi in f:
        si, cin = _si_cin(b * fi)
        k0 = b * si - (2.0 * math.sin(0.5 * b * fi) ** 2 / fi if fi > 0 else 0.0)
        prims.append((k0, cin))   # of (1-cos bf)/f^2 and (1-cos bf)/f
    total = 0.0
    for i in range(len(f) - 1):
        f1, f2 = f[i], f[i + 1]
        slope = (s[i + 1] - s[i]) / (f2 - f1)
        k0 = prims[i + 1][0] - prims[i][0]
        k1 = prims[i + 1][1] - prims[i][1]
        total += s[i] * k0 + slope * (k1 - f1 * k0)
    return total / (2.0 * math.pi ** 2)


def period_jitter_pct(period, current, charge_var, vn_rms, cap, temp_k):
    """Estimated relative period jitter 100*sigma_T/T."""
    period = _positive("period", period)
    current = _positive("current", current)
    cap = _positive("cap", cap)
    temp_k = _positive("temp_k", temp_k)
    charge_var = _real("charge_var", charge_var)
    vn_rms = _real("vn_rms", vn_rms)
    if charge_var < 0:
        raise ValueError(f"charge_var: negative ({charge_var!r})")
    if vn_rms < 0:
        raise ValueError(f"vn_rms: negative ({vn_rms!r})")
    slope = current / cap
    var = (charge_var / current ** 2 + (vn_rms / slope) ** 2
           + BOLTZMANN * temp_k / cap / slope ** 2)
    return 100.0 * math.sqrt(var) / period


# settling and supply

def settle_time(pulse_times, t0, tol=0.02, min_settled=3):
    """Time from t0 to the start of the trailing run of settled periods."""
    min_settled = _count("min_settled", min_settled, 1)
    tol = _real("tol", tol)
    if tol < 0:
        raise ValueError(f"tol: negative ({tol!r})")
    t0 = _real("t0", t0)
    times = _series("pulse_times", pulse_times, least=0)
    if len(times) < min_settled + 1:
        raise ValueError(f"settle_time: {len(times)} pulses, need at least "
                         f"{min_settled + 1}")
    _rising("pulse_times", times, strict=True)
    periods = [b - a for a, b in zip(times, times[1:])]
    final = periods[-1]
    j = len(periods) - 1
    while j > 0 and abs(periods[j - 1] - final) <= tol * final:
        j -= 1
    run = len(periods) - j
    if run < min_settled:
        raise ValueError(f"settle_time: not settled in the record "
                         f"({run} settled periods, need {min_settled})")
    # periods[j] starts at times[j]
    return max(times[j] - t0, 0.0)


def supply_shift_pct(freqs):
    """(max - min) frequency over supply, in % of the middle supply's."""
    if not isinstance(freqs, dict):
        raise ValueError(f"freqs: expected a dict {{vdd: frequency}}, got {freqs!r}")
    if len(freqs) < 2:
        raise ValueError(f"supply_shift_pct: {len(freqs)} supplies, need 2")
    pts = sorted((_positive("vdd", k), _positive(f"freqs[{k!r}]", f))
                 for k, f in freqs.items())
    n = len(pts)
    if n % 2:
        f_mid = pts[n // 2][1]
    else:
        # median supply between two keys: linear interpolation there
        f_mid = 0.5 * (pts[n // 2 - 1][1] + pts[n // 2][1])
    vals = [f for _, f in pts]
    return 100.0 * (max(vals) - min(vals)) / f_mid


# waveform values

def value_at(t, y, x):
    """y linearly interpolated at x."""
    t, y = _waveform(t, y)
    x = _real("x", x)
    if x < t[0] or x > t[-1]:
        raise ValueError(f"value_at: x={x!r} outside the record "
                         f"[{t[0]!r}, {t[-1]!r}]")
    i = bisect.bisect_right(t, x)
    if i == len(t):
        return y[-1]
    return y[i - 1] + (y[i] - y[i - 1]) * (x - t[i - 1]) / (t[i] - t[i - 1])


def mean_over(t, y, t0, t1):
    """Trapezoid mean of y over [t0, t1]."""
    t, y = _waveform(t, y)
    t0 = _real("t0", t0)
    t1 = _real("t1", t1)
    if t1 <= t0:
        raise ValueError(f"mean_over: t1 ({t1!r}) not after t0 ({t0!r})")
    if t0 < t[0] or t1 > t[-1]:
        raise ValueError(f"mean_over: [{t0!r}, {t1!r}] outside the record "
                         f"[{t[0]!r}, {t[-1]!r}]")
    lo = bisect.bisect_right(t, t0)
    hi = bisect.bisect_left(t, t1)
    xs = [t0] + t[lo:hi] + [t1]
    ys = [value_at(t, y, t0)] + y[lo:hi] + [value_at(t, y, t1)]
    area = sum(0.5 * (ys[k] + ys[k + 1]) * (xs[k + 1] - xs[k])
               for k in range(len(xs) - 1))
    return area / (t1 - t0)


def _window(name, w):
    try:
        a, b = w
    except (TypeError, ValueError):
        raise ValueError(f"{name}: expected (ta, tb), got {w!r}") from None
    a = _real(f"{name}[0]", a)
    b = _real(f"{name}[1]", b)
    if b <= a:
        raise ValueError(f"{name}: tb ({b!r}) not after ta ({a!r})")
    return a, b


def zero_input(t, v, window0, window_cal, i_cal):
    """(ieq, net) equivalent input current from ramp rates without and with i_cal."""
    t, v = _waveform(t, v)
    i_cal = _positive("i_cal", i_cal)
    rates = []
    for name, w in (("window0", window0), ("window_cal", window_cal)):
        a, b = _window(name, w)
        rates.append((value_at(t, v, b) - value_at(t, v, a)) / (b - a))
    rate0, rate_cal = rates
    if rate_cal <= rate0:
        raise ValueError(f"zero_input: ramp rate with i_cal ({rate_cal!r} V/s) "
                         f"not above the rate without ({rate0!r} V/s)")
    net = i_cal * rate0 / (rate_cal - rate0)
    return max(net, 0.0), net


def worst_abs(values):
    """The value of largest magnitude, sign kept."""
    values = _series("values", values, least=1)
    return max(values, key=abs)


def rms_from_density(freqs, density):
    """RMS value of a one-sided spectral density given per root hertz, by trapezoids on its square."""
    f = _series("freqs", freqs, least=2)
    d = _series("density", density, least=2)
    if len(f) != len(d):
        raise ValueError(f"freqs and density differ in length ({len(f)} and {len(d)})")
    _rising("freqs", f, strict=True)
    if any(x < 0 for x in d):
        raise ValueError("density: negative value")
    power = sum(0.5 * (d[k] ** 2 + d[k + 1] ** 2) * (f[k + 1] - f[k]) for k in range(len(f) - 1))
    return math.sqrt(power)


def read_ascii_raw(path):
    """Vectors of an ngspice ASCII raw file (one real plot), as {name: [values]}."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ValueError(f"read_ascii_raw: {error}") from None
    try:
        count = int(next(x for x in lines if x.startswith("No. Variables:")).split(":")[1])
        points = int(next(x for x in lines if x.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise ValueError(f"read_ascii_raw: {path}: not an ASCII raw file") from None
    names = []
    for line in lines[start:start + count]:
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(len(names)):
            raise ValueError(f"read_ascii_raw: bad variable line {line!r}")
        names.append(fields[1])
    tokens = " ".join(lines[values_at:]).split()
    if len(tokens) != points * (count + 1):
        raise ValueError(f"read_ascii_raw: {len(tokens)} numbers, expected {points * (count + 1)}")
    table = {name: [] for name in names}
    for k in range(points):
        row = tokens[k * (count + 1):(k + 1) * (count + 1)]
        if row[0] != str(k):
            raise ValueError(f"read_ascii_raw: point {k} is numbered {row[0]!r}")
        for name, text in zip(names, row[1:]):
            if not _NUMBER.fullmatch(text):
                raise ValueError(f"read_ascii_raw: {text!r} is not a number")
            table[name].append(float(text))
    return table
