"""Measurements on simulated DAC waveforms and levels: SFDR, sine deviation, INL, sample error, settling."""

import argparse
import math
import sys

import numpy as np

CODES = 1024
IDEAL_PEAK = 511.5  # LSB, half of the 1023-LSB full scale
SERIES_LIMIT = 0.1  # |omega dt| below which the piece weights come from their Taylor series
SERIES_TERMS = 5
WINDOW_SLACK = 1e-9  # relative to the window, for a window end one rounding past the last time point
SETTLE_TAIL = 0.05
NEGLIGIBLE = 1e-12  # relative size of a fundamental or fitted gain taken as rounding noise


def _array(x, name):
    a = np.asarray(x, dtype=float)
    if a.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {a.shape}")
    if a.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(a)):
        raise ValueError(f"{name} has non-finite values")
    return a


def _pair(x, y, xname, yname, minimum):
    x = _array(x, xname)
    y = _array(y, yname)
    if x.size != y.size:
        raise ValueError(f"{xname} and {yname} differ in length ({x.size} and {y.size})")
    if x.size < minimum:
        raise ValueError(f"{x.size} points given, at least {minimum} needed")
    return x, y


def _waveform(t, v):
    t, v = _pair(t, v, "t", "v", 2)
    if np.any(np.diff(t) < 0):
        raise ValueError("time is not monotonic")
    if t[-1] <= t[0]:
        raise ValueError("time does not advance")
    return t, v


def _positive(value, name):
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be positive and finite, got {value}")
    return float(value)


def _series(y, coefficient):
    out = np.full_like(y, coefficient(SERIES_TERMS - 1))
    for m in range(SERIES_TERMS - 2, -1, -1):
        out *= y
        out += coefficient(m)
    return out


def _piece_weights(x):
    """Real and imaginary parts of the weights of a piece's start and end values.

    They are the integrals over u in [0, 1] of (1 - u) exp(-j x u) and u exp(-j x u), x = omega times piece length.
    """
    re0, im0, re1, im1 = (np.empty_like(x) for _ in range(4))
    small = np.abs(x) < SERIES_LIMIT
    # the closed forms cancel for small x: sums over n of (-j x)^n / n! / (n + 2), and / ((n + 1)(n + 2)) for w0
    xs = x[small]
    y = xs * xs
    f = math.factorial
    re1[small] = _series(y, lambda m: (-1) ** m / (f(2 * m) * (2 * m + 2)))
    im1[small] = -xs * _series(y, lambda m: (-1) ** m / (f(2 * m + 1) * (2 * m + 3)))
    re0[small] = _series(y, lambda m: (-1) ** m / (f(2 * m) * (2 * m + 1) * (2 * m + 2)))
    im0[small] = -xs * _series(y, lambda m: (-1) ** m / (f(2 * m + 1) * (2 * m + 2) * (2 * m + 3)))
    xl = x[~small]
    c, s = np.cos(xl), np.sin(xl)
    re1[~small] = (c - 1 + xl * s) / (xl * xl)
    im1[~small] = (xl * c - s) / (xl * xl)
    re0[~small] = s / xl - re1[~small]
    im0[~small] = (c - 1) / xl - im1[~small]
    return re0, im0, re1, im1


def _window(t, v, t0, period, harmonics):
    """The checked waveform cut to [t0, t0 + period] with its ends interpolated, times from t0, and the harmonics
    as floats: (times, values, harmonics)."""
    t, v = _waveform(t, v)
    period = _positive(period, "period")
    if not math.isfinite(t0):
        raise ValueError(f"t0 must be finite, got {t0}")
    k = np.atleast_1d(np.asarray(harmonics, dtype=float))
    if k.ndim != 1 or k.size == 0 or not np.all(np.isfinite(k)) or np.any(k != np.round(k)):
        raise ValueError("harmonics must be a non-empty list of integers")
    t1 = t0 + period
    slack = WINDOW_SLACK * period
    if t0 < t[0] - slack or t1 > t[-1] + slack:
        raise ValueError(f"window [{t0:.6g}, {t1:.6g}] is not covered by the data [{t[0]:.6g}, {t[-1]:.6g}]")
    inside = (t > t0) & (t < t1)
    tw = np.concatenate(([t0], t[inside], [t1])) - t0
    vw = np.concatenate(([np.interp(t0, t, v)], v[inside], [np.interp(t1, t, v)]))
    return tw, vw, k


def fourier_pwl(t, v, t0, period, harmonics):
    """Complex Fourier coefficients c_k over [t0, t0 + period] of the piecewise-linear signal through (t, v).

    The convention is c_k = (1/period) * integral of v exp(-j 2 pi k (t - t0) / period), so A cos is A/2 at k = +-1.
    """
    period = _positive(period, "period")
    tw, vw, k = _window(t, v, t0, period, harmonics)
    dt = np.diff(tw)
    va, vb, ta = vw[:-1], vw[1:], tw[:-1]
    step = np.exp(-2j * np.pi * ta / period)
    out = np.empty(k.size, dtype=complex)
    for i, kk in enumerate(k):
        omega = 2 * np.pi * kk / period
        # consecutive harmonics rotate the phase factors instead of taking a new exp: one rounding a step
        rotation = rotation * step if i and kk == k[i - 1] + 1 else np.exp(-1j * omega * ta)
        re0, im0, re1, im1 = _piece_weights(omega * dt)
        out[i] = np.sum(dt * rotation * (va * (re0 + 1j * im0) + vb * (re1 + 1j * im1))) / period
    return out


OFFSET_GRID = 1e-15  # s: times within a clock period closer than this count as one offset in fourier_pwl_clocked


def fourier_pwl_clocked(t, v, t0, clock_period, samples, harmonics):
    """The coefficients of fourier_pwl over [t0, t0 + samples * clock_period], summed by clock period.

    The same integral as fourier_pwl, taken by parts: each piece from a to b with slope m contributes
    (v_b e_b - v_a e_a) / (-j w) - m (e_b - e_a) / (-j w)^2, e = exp(-j w (t - t0)). Every end point sits at an
    offset o within its clock period n, and exp(-j w_k (n Tc + o)) = exp(-j w_k o) exp(-j 2 pi k n / samples), so
    the terms of one offset over all periods are one FFT. A waveform whose points keep fixed offsets from the
    clock (a model's events) then costs one FFT an offset instead of points times harmonics; offsets within
    OFFSET_GRID are taken as one (a phase error under 1e-6 rad at 100 MHz). Harmonics must be positive."""
    clock_period = _positive(clock_period, "clock_period")
    if int(samples) != samples or samples < 1:
        raise ValueError(f"samples must be a positive integer, got {samples}")
    samples = int(samples)
    period = samples * clock_period
    tw, vw, k = _window(t, v, t0, period, harmonics)
    if np.any(k < 1):
        raise ValueError("harmonics must be a non-empty list of positive integers")
    dt = np.diff(tw)
    real = dt > 0  # a jump is two points at one time: a piece of no length, which adds nothing
    a, b = tw[:-1][real], tw[1:][real]
    va, vb = vw[:-1][real], vw[1:][real]
    slope = (vb - va) / dt[real]
    # at each end point, the factor of 1 / (-j w) and the factor of 1 / (-j w)^2
    times = np.concatenate((a, b))
    first = np.concatenate((-va, vb))
    second = np.concatenate((slope, -slope))
    n = np.floor(times / clock_period + 0.5 * OFFSET_GRID / clock_period).astype(np.int64)
    offset = times - n * clock_period
    keys = np.round(offset / OFFSET_GRID).astype(np.int64)
    groups, index = np.unique(keys, return_inverse=True)
    kk = k.astype(np.int64)
    omega = 2 * np.pi * k / period
    out = np.zeros(k.size, dtype=complex)
    for g in range(groups.size):
        pick = index == g
        where = n[pick] % samples
        seq1 = np.bincount(where, weights=first[pick], minlength=samples)
        seq2 = np.bincount(where, weights=second[pick], minlength=samples)
        f1 = np.fft.fft(seq1)[kk % samples]
        f2 = np.fft.fft(seq2)[kk % samples]
        o = float(np.mean(offset[pick]))
        out += np.exp(-1j * omega * o) * (f1 / (-1j * omega) + f2 / (-1j * omega) ** 2)
    return out / period


def sfdr(t, v, t0, clock_period, samples, cycles, fmax=None, clocked=False):
    """SFDR in dBc and fundamental amplitude over a window of `samples` clock periods from t0.

    The fundamental is harmonic `cycles` of the window; spurs are all other harmonics from 1 to fmax (default half
    the clock rate), DC excluded. clocked=True takes the same series through fourier_pwl_clocked, for waveforms
    whose points sit at fixed offsets from the clock.
    """
    clock_period = _positive(clock_period, "clock_period")
    if int(samples) != samples or samples < 2:
        raise ValueError(f"samples must be an integer of at least 2, got {samples}")
    period = samples * clock_period
    fmax = 0.5 / clock_period if fmax is None else _positive(fmax, "fmax")
    top = int(math.floor(fmax * period * (1 + WINDOW_SLACK)))
    if int(cycles) != cycles or not 1 <= cycles <= top:
        raise ValueError(f"cycles must be an integer from 1 to {top}, got {cycles}")
    if top < 2:
        raise ValueError("no spur harmonic below fmax")
    harmonics = np.arange(1, top + 1)
    if clocked:
        c = fourier_pwl_clocked(t, v, t0, clock_period, int(samples), harmonics)
    else:
        c = fourier_pwl(t, v, t0, period, harmonics)
    mag = np.abs(c)
    fund = mag[int(cycles) - 1]
    if fund <= NEGLIGIBLE * np.max(np.abs(v)):
        raise ValueError("no fundamental in the window")
    spur = np.max(np.delete(mag, int(cycles) - 1))
    dbc = math.inf if spur == 0 else 20 * math.log10(fund / spur)
    return dbc, float(2 * fund)


def _fit_error(measured, reference):
    """Worst |measured - (a reference + b)| / |a| after a least-squares fit, and its index."""
    x = np.column_stack((reference, np.ones_like(reference)))
    if np.linalg.matrix_rank(x) < 2:
        raise ValueError("reference levels are all equal: gain and offset cannot be fitted")
    (a, b), *_ = np.linalg.lstsq(x, measured, rcond=None)
    if abs(a) * np.ptp(reference) <= NEGLIGIBLE * np.max(np.abs(measured)):
        raise ValueError("measured levels do not follow the reference (fitted gain is zero)")
    error = np.abs(measured - (a * reference + b)) / abs(a)
    i = int(np.argmax(error))
    return float(error[i]), i


def ideal_sine(phases):
    """Ideal level in LSB for phase word n: 511.5 sin(2 pi (n + 0.5) / 1024)."""
    return IDEAL_PEAK * np.sin(2 * np.pi * (np.asarray(phases, dtype=float) + 0.5) / CODES)


def deviation(codes_or_phases, measured):
    """Worst deviation in LSB of DC levels from the best-fit ideal sine, and the phase word where it occurs."""
    n, m = _pair(codes_or_phases, measured, "phases", "measured", 3)
    if np.any(n != np.round(n)) or np.any(n < 0) or np.any(n >= CODES):
        raise ValueError(f"phases must be integers from 0 to {CODES - 1}")
    if np.unique(n).size != n.size:
        raise ValueError("phases repeat")
    worst, i = _fit_error(m, ideal_sine(n))
    return worst, int(n[i])


def inl_endpoint(codes, measured):
    """Endpoint-fit INL in LSB (line through the lowest and highest code's levels) and the code where it is worst."""
    c, m = _pair(codes, measured, "codes", "measured", 3)
    if np.unique(c).size != c.size:
        raise ValueError("codes repeat")
    lo, hi = int(np.argmin(c)), int(np.argmax(c))
    step = (m[hi] - m[lo]) / (c[hi] - c[lo])
    if step == 0:
        raise ValueError("end levels are equal: the step is zero")
    inl = np.abs(m - (m[lo] + step * (c - c[lo]))) / abs(step)
    i = int(np.argmax(inl))
    return float(inl[i]), c[i].item()


def sample_error(measured, expected):
    """Worst |error| of measured samples in LSB of the expected levels after a gain and offset fit, and its index."""
    m, e = _pair(measured, expected, "measured", "expected", 3)
    return _fit_error(m, e)


def settling_time(t, v, t_start, tolerance, final=None):
    """Time from t_start until v stays within tolerance of final (default: time mean of the record's last 5%)."""
    t, v = _waveform(t, v)
    tolerance = _positive(tolerance, "tolerance")
    if not (math.isfinite(t_start) and t[0] <= t_start < t[-1]):
        raise ValueError(f"t_start {t_start} is outside the record [{t[0]:.6g}, {t[-1]:.6g}]")
    if final is None:
        span = SETTLE_TAIL * (t[-1] - t[0])
        final = fourier_pwl(t, v, t[-1] - span, span, 0)[0].real
    elif not math.isfinite(final):
        raise ValueError(f"final must be finite, got {final}")
    after = t > t_start
    tt = np.concatenate(([t_start], t[after]))
    e = np.concatenate(([np.interp(t_start, t, v)], v[after])) - final
    outside = np.flatnonzero(np.abs(e) > tolerance)
    if outside.size == 0:
        return 0.0
    i = outside[-1]
    if i == tt.size - 1:
        raise ValueError("the record ends outside the tolerance band")
    edge = math.copysign(tolerance, e[i])
    return float(tt[i] + (tt[i + 1] - tt[i]) * (e[i] - edge) / (e[i] - e[i + 1]) - t_start)


def falling_crossing(t, v, level, start):
    """First time after start at which v falls through level, interpolated."""
    t, v = _waveform(t, v)
    after = t >= start
    tt, vv = t[after], v[after]
    hits = np.nonzero((vv[1:] <= level) & (vv[:-1] > level))[0]
    if hits.size == 0:
        raise ValueError(f"no fall through {level:.4g} after {start:.4g} s")
    k = hits[0]
    return float(tt[k] + (vv[k] - level) * (tt[k + 1] - tt[k]) / (vv[k] - vv[k + 1]))


def _clipped_integral(t, x, a, b):
    """Integral over [a, b] of x linear between points, split where it changes sign."""
    inside = (t > a) & (t < b)
    tt = np.concatenate(([a], t[inside], [b]))
    xx = np.concatenate(([np.interp(a, t, x)], x[inside], [np.interp(b, t, x)]))
    above = below = 0.0
    for k in range(tt.size - 1):
        t0, t1, x0, x1 = tt[k], tt[k + 1], xx[k], xx[k + 1]
        if x0 * x1 < 0:
            tz = t0 + x0 * (t1 - t0) / (x0 - x1)
            pieces = ((t0, tz, x0, 0.0), (tz, t1, 0.0, x1))
        else:
            pieces = ((t0, t1, x0, x1),)
        for u0, u1, y0, y1 in pieces:
            area = 0.5 * (y0 + y1) * (u1 - u0)
            if area > 0:
                above += area
            else:
                below -= area
    return above, below


def excess_charge(t, i, t_edge, before, after):
    """Charge (C) of a current beyond its steady value after an edge: the steady value is its time mean over
    [t_edge - before, t_edge]; the charge above it and the charge below it over [t_edge, t_edge + after]."""
    t, i = _waveform(t, i)
    before, after = _positive(before, "before"), _positive(after, "after")
    slack = WINDOW_SLACK * (before + after)
    if not (t[0] <= t_edge - before + slack and t_edge + after <= t[-1] + slack):
        raise ValueError(f"the window {t_edge - before:.4g} to {t_edge + after:.4g} s leaves the record")
    a = t_edge - before
    inside = (t > a) & (t < t_edge)
    tt = np.concatenate(([a], t[inside], [t_edge]))
    ii = np.concatenate(([np.interp(a, t, i)], i[inside], [np.interp(t_edge, t, i)]))
    steady = float(np.trapezoid(ii, tt) / before)
    return _clipped_integral(t, i - steady, t_edge, t_edge + after)


def read_wrdata(path):
    """Vectors of an ngspice wrdata file, as a list of (scale, values) pairs."""
    rows = []
    try:
        with open(path) as f:
            for number, line in enumerate(f, 1):
                fields = line.split()
                if not fields:
                    continue
                try:
                    rows.append([float(x) for x in fields])
                except ValueError:
                    raise ValueError(f"{path}:{number}: not a line of numbers: {line.strip()[:60]!r}") from None
                if len(rows[-1]) != len(rows[0]):
                    raise ValueError(f"{path}:{number}: {len(rows[-1])} columns, the first line has {len(rows[0])}")
    except OSError as err:
        raise ValueError(f"cannot read {path}: {err.strerror}") from None
    if not rows:
        raise ValueError(f"{path}: no data")
    data = np.array(rows)
    if data.shape[1] % 2:
        raise ValueError(f"{path}: {data.shape[1]} columns, expected scale and value pairs")
    return [(data[:, j], data[:, j + 1]) for j in range(0, data.shape[1], 2)]


def _vector(pairs, index, path):
    if not 1 <= index <= len(pairs):
        raise ValueError(f"{path}: no vector {index} (the file has {len(pairs)})")
    return pairs[index - 1]


def _number(x):
    return str(int(x)) if isinstance(x, (int, np.integer)) else f"{x:.6g}"


def _command(sub, name, text, vector=True):
    p = sub.add_parser(name, help=text, description=text)
    p.add_argument("file", help="ngspice wrdata file")
    if vector:
        p.add_argument("--vector", type=int, default=1, help="vector in the file, from 1 (default 1)")
    p.add_argument("--prefix", default="", help="text put before every printed name")
    return p


def main(argv=None):
    """Command line: one measurement on one wrdata file, printed as `name = number` lines."""
    parser = argparse.ArgumentParser(prog="measure.py", description=__doc__)
    sub = parser.add_subparsers(dest="command", required=True)
    p = _command(sub, "sfdr", "SFDR and peak-to-peak amplitude of a transient")
    p.add_argument("--t0", type=float, required=True, help="window start (s)")
    p.add_argument("--clock-period", type=float, required=True, help="clock period (s)")
    p.add_argument("--samples", type=int, required=True, help="clock periods in the window")
    p.add_argument("--cycles", type=int, required=True, help="signal cycles in the window")
    p.add_argument("--fmax", type=float, help="highest spur frequency (Hz; default half the clock rate)")
    _command(sub, "deviation", "worst deviation from the best-fit ideal sine; the scale column is the phase word")
    _command(sub, "inl", "endpoint-fit INL; the scale column is the code")
    p = _command(sub, "sample-error", "worst error of one vector against another after gain and offset", False)
    p.add_argument("--measured", type=int, default=1, help="vector of measured levels (default 1)")
    p.add_argument("--expected", type=int, default=2, help="vector of expected levels in LSB (default 2)")
    p = _command(sub, "settle", "settling time of a transient")
    p.add_argument("--t-start", type=float, required=True, help="start of settling (s)")
    p.add_argument("--tol", type=float, required=True, help="half width of the band")
    p.add_argument("--final", type=float, help="final value (default: time mean of the last 5%% of the record)")
    args = parser.parse_args(argv)
    try:
        pairs = read_wrdata(args.file)
        if args.command == "sample-error":
            xm, m = _vector(pairs, args.measured, args.file)
            xe, e = _vector(pairs, args.expected, args.file)
            if not np.array_equal(xm, xe):
                raise ValueError(f"{args.file}: vectors {args.measured} and {args.expected} have different scales")
            worst, i = sample_error(m, e)
            out = [("sample_error_lsb", worst), ("sample_error_at", xm[i])]
        else:
            x, y = _vector(pairs, args.vector, args.file)
            if args.command == "sfdr":
                dbc, amplitude = sfdr(x, y, args.t0, args.clock_period, args.samples, args.cycles, args.fmax)
                out = [("sfdr_dbc", dbc), ("vpp", 2 * amplitude)]
            elif args.command == "deviation":
                worst, phase = deviation(x, y)
                out = [("deviation_lsb", worst), ("deviation_phase", phase)]
            elif args.command == "inl":
                worst, code = inl_endpoint(x, y)
                out = [("inl_lsb", worst), ("inl_code", code)]
            else:
                out = [("settling_time", settling_time(x, y, args.t_start, args.tol, args.final))]
    except ValueError as err:
        print(f"measure.py: error: {err}", file=sys.stderr)
        return 1
    for name, value in out:
        print(f"{args.prefix}{name} = {_number(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
