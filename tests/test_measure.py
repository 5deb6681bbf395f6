"""Tests of tools/measure.py against signals with closed-form answers."""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import measure  # noqa: E402

N = 128
TS = 5e-9
T = N * TS
K0 = 7
A = 0.2
PHI = 0.3


def samples():
    n = np.arange(N)
    return A * np.sin(2 * np.pi * K0 * n / N + PHI)


def held_sine_with_glitches(t0, delay, rise, width, g, filler_start, filler_step=0.3e-9):
    """Zero-order-hold sine with linear edges, plus a triangular glitch of area g * step^2 at every transition.

    The record holds the breakpoints of the signal and a coarse filler grid, as a simulator would write it.
    """
    s = samples()
    n = np.arange(-3, N + 3)
    step = s[n % N] - s[(n - 1) % N]
    tn = t0 + delay + n * TS
    t = np.concatenate((tn, tn + rise, tn + width / 2, tn + width,
                        np.arange(t0 - 2 * TS + filler_start, t0 + T + 2 * TS, filler_step)))
    t = np.unique(t[(t >= t0 - 2 * TS) & (t <= t0 + T + 2 * TS)])
    u = t[:, None] - tn[None, :]
    v = s[(n[0] - 1) % N] + np.sum(step * np.clip(u / rise, 0, 1), axis=1)
    peak = 2 * g * step ** 2 / width
    v += np.sum(peak * np.clip(1 - np.abs(u - width / 2) / (width / 2), 0, None), axis=1)
    return t, v


def glitch_sfdr_closed_form(rise, width, g):
    """Fundamental over the glitch spur at harmonic 2 K0, the only in-band spur of the held sine with glitches."""
    half = math.pi * K0 / N
    fund = A / 2 * np.sinc(K0 / N) * np.sinc(K0 * rise / T)
    spur = g * A ** 2 * math.sin(half) ** 2 / TS * np.sinc(2 * K0 * width / (2 * T)) ** 2
    return 20 * math.log10(fund / spur), fund


def naive_sfdr(t, v, t0, points):
    x = np.interp(t0 + np.arange(points) * T / points, t, v)
    mag = np.abs(np.fft.rfft(x) / points)[1:N // 2 + 1]
    return 20 * math.log10(mag[K0 - 1] / np.max(np.delete(mag, K0 - 1)))


# fourier_pwl

def test_fourier_pwl_of_linear_interpolated_sine_is_sinc_squared_exact():
    t = np.arange(N + 1) * TS
    v = np.append(samples(), samples()[0])
    c = measure.fourier_pwl(t, v, 0.0, T, [K0, -K0])
    expected = A / 2j * np.exp(1j * PHI) * np.sinc(K0 / N) ** 2
    assert abs(c[0] - expected) < 1e-12 * A
    assert abs(c[1] - np.conj(expected)) < 1e-9 * A
    assert abs(2 * abs(c[0]) - A * np.sinc(K0 / N) ** 2) < 1e-6 * A


def test_fourier_pwl_of_ramp_off_grid_window_has_known_sign_and_mean():
    t = np.array([0.0, 0.7, 1.3, 2.9, 3.1, 5.0])
    t0, period = 0.4, 3.3
    c = measure.fourier_pwl(t, 2 * t, t0, period, [0, 1, 2, -3])
    assert c[0] == pytest.approx(2 * (t0 + period / 2), rel=1e-12)
    for k, ck in zip([1, 2, -3], c[1:]):
        assert ck == pytest.approx(2j * period / (2 * np.pi * k), rel=1e-9)


def test_fourier_pwl_handles_picosecond_pieces_and_steps():
    t = np.array([0.0, 1.0, 1.0, 1.0 + 1e-12, 2.0])
    v = np.array([0.0, 0.0, 1.0, 1.0, 1.0])
    c = measure.fourier_pwl(t, v, 0.0, 2.0, [0, 1, 2])
    assert c[0] == pytest.approx(0.5, rel=1e-12)
    assert c[1] == pytest.approx(1j / np.pi, rel=1e-9)
    assert abs(c[2]) < 1e-12


@pytest.mark.parametrize("t, v, t0, period, harmonics", [
    ([], [], 0.0, 1.0, [1]),
    ([0.0, 1.0, 2.0], [0.0, 1.0], 0.0, 1.0, [1]),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0], 0.0, 1.0, [1]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 1.0], 0.0, 1.0, [1]),
    ([0.0], [1.0], 0.0, 1.0, [1]),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 1.0], 1.5, 1.0, [1]),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 1.0], -0.5, 1.0, [1]),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 1.0], 0.0, 0.0, [1]),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 1.0], 0.0, 1.0, [1.5]),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 1.0], 0.0, 1.0, []),
])
def test_fourier_pwl_rejects_bad_input(t, v, t0, period, harmonics):
    with pytest.raises(ValueError):
        measure.fourier_pwl(t, v, t0, period, harmonics)


# fourier_pwl_clocked

def clocked_waveform(seed=1, periods=64, clock=5e-9):
    """Random values at five fixed offsets in each clock period, with a jump (two points at one time) in each."""
    rng = np.random.default_rng(seed)
    offsets = np.sort(rng.uniform(0, clock, 5))
    t, v = [], []
    for n in range(-1, periods + 2):
        for k, o in enumerate(offsets):
            t.append(n * clock + o)
            v.append(rng.normal())
            if k == 2:
                t.append(n * clock + o)
                v.append(rng.normal())
    return np.array(t), np.array(v)


def test_clocked_series_equals_the_piecewise_one():
    t, v = clocked_waveform()
    harmonics = np.arange(1, 150)  # beyond the 64 periods too, where the FFT wraps
    for t0 in (0.0, 0.3e-9, t[7]):
        plain = measure.fourier_pwl(t, v, t0, 64 * 5e-9, harmonics)
        clocked = measure.fourier_pwl_clocked(t, v, t0, 5e-9, 64, harmonics)
        assert np.max(np.abs(clocked - plain)) < 1e-8 * np.max(np.abs(plain))


def test_clocked_series_of_linear_interpolated_sine_is_sinc_squared_exact():
    t = np.arange(N + 1) * TS
    v = np.append(samples(), samples()[0])
    c = measure.fourier_pwl_clocked(t, v, 0.0, TS, N, [K0, 2 * K0])
    expected = A / 2j * np.exp(1j * PHI) * np.sinc(K0 / N) ** 2
    assert abs(c[0] - expected) < 1e-9 * A
    assert abs(c[1]) < 1e-9 * A


def test_clocked_sfdr_equals_the_plain_one_with_a_glitch():
    # held samples with a 20 ps step late on every rising code: a spur the clocked sum must see as the plain one
    levels = np.round(511.5 * np.sin(2 * np.pi * K0 * (np.arange(N) + 0.5) / N))
    t, v = [], []
    for n in range(-1, N + 1):
        previous, level = levels[(n - 1) % N], levels[n % N]
        late = 20e-12 if level > previous else 0.0
        t += [n * TS + 100e-12, n * TS + 140e-12 + late]
        v += [previous, level]
    plain = measure.sfdr(np.array(t), np.array(v), 0.0, TS, N, K0)
    clocked = measure.sfdr(np.array(t), np.array(v), 0.0, TS, N, K0, clocked=True)
    assert clocked[0] == pytest.approx(plain[0], abs=1e-6)
    assert clocked[1] == pytest.approx(plain[1], rel=1e-9)


@pytest.mark.parametrize("harmonics, samples_, t0, message", [
    ([0, 1], 64, 0.0, "positive"),
    ([-1], 64, 0.0, "positive"),
    ([1.5], 64, 0.0, "integers"),
    ([1], 0, 0.0, "samples"),
    ([1], 64, 1e-6, "not covered"),
])
def test_clocked_series_refuses_bad_requests(harmonics, samples_, t0, message):
    t, v = clocked_waveform()
    with pytest.raises(ValueError, match=message):
        measure.fourier_pwl_clocked(t, v, t0, 5e-9, samples_, harmonics)


# sfdr

@pytest.mark.parametrize("delay", [-7e-12, 0.0, 3e-12, 0.31e-9, 1.23e-9, 2.5e-9, 3.77e-9, 4.99e-9])
def test_sfdr_of_held_sine_with_glitches_matches_closed_form_at_any_grid_offset(delay):
    rise, width, g = 10e-12, 20e-12, 1.35e-10
    t0 = 100e-9
    t, v = held_sine_with_glitches(t0, delay, rise, width, g, filler_start=0.0123e-9)
    expected_db, fund = glitch_sfdr_closed_form(rise, width, g)
    dbc, amplitude = measure.sfdr(t, v, t0, TS, N, K0)
    assert dbc == pytest.approx(expected_db, abs=0.1)
    assert 60 < expected_db < 80
    assert amplitude == pytest.approx(2 * fund, rel=1e-6)
    assert abs(naive_sfdr(t, v, t0, 32 * N) - expected_db) > 0.1


def test_sfdr_of_zero_order_hold_is_its_first_image():
    s = samples()
    t = np.repeat(np.arange(N + 1) * TS, 2)[1:-1]
    v = np.repeat(s, 2)
    dbc, amplitude = measure.sfdr(t, v, 0.0, TS, N, K0, fmax=1 / TS)
    assert dbc == pytest.approx(20 * math.log10(np.sinc(K0 / N) / np.sinc((N - K0) / N)), abs=1e-6)
    assert amplitude == pytest.approx(A * np.sinc(K0 / N), rel=1e-9)
    in_band, _ = measure.sfdr(t, v, 0.0, TS, N, K0)
    assert in_band > 200


def test_sfdr_of_linear_interpolated_sine_has_no_in_band_spur():
    t = np.arange(N + 1) * TS
    v = np.append(samples(), samples()[0])
    dbc, amplitude = measure.sfdr(t, v, 0.0, TS, N, K0)
    assert dbc > 200
    assert amplitude == pytest.approx(A * np.sinc(K0 / N) ** 2, abs=1e-6 * A)


@pytest.mark.parametrize("low, high", [(1e-3, 3e-3), (3e-3, 1e-3)])
def test_sfdr_picks_the_largest_spur_in_either_order_and_ignores_dc(low, high):
    m = 2048
    t = np.arange(m + 1) * T / m
    w = 2 * np.pi * t / T
    v = 0.5 + A * np.sin(K0 * w) + low * np.sin(3 * w) + high * np.cos(20 * w) + 0.05 * np.sin(70 * w)
    dbc, amplitude = measure.sfdr(t, v, 0.0, TS, N, K0)
    fund = A * np.sinc(K0 / m) ** 2
    spur = max(low * np.sinc(3 / m) ** 2, high * np.sinc(20 / m) ** 2)
    assert dbc == pytest.approx(20 * math.log10(fund / spur), abs=1e-6)
    assert amplitude == pytest.approx(fund, rel=1e-9)
    wide, _ = measure.sfdr(t, v, 0.0, TS, N, K0, fmax=75 / T)
    assert wide == pytest.approx(20 * math.log10(fund / (0.05 * np.sinc(70 / m) ** 2)), abs=1e-6)


@pytest.mark.parametrize("t0, cycles, samples_, fmax", [
    (-1e-9, K0, N, None),
    (1e-9, K0, N, None),
    (0.0, 65, N, None),
    (0.0, 0, N, None),
    (0.0, K0, 1, None),
    (0.0, 1, N, 1.5 / T),
])
def test_sfdr_rejects_uncovered_window_and_bad_harmonics(t0, cycles, samples_, fmax):
    t = np.arange(N + 1) * TS
    v = np.append(samples(), samples()[0])
    with pytest.raises(ValueError):
        measure.sfdr(t, v, t0, TS, samples_, cycles, fmax)


def test_sfdr_rejects_a_silent_record():
    with pytest.raises(ValueError):
        measure.sfdr([0.0, T], [0.1, 0.1], 0.0, TS, N, K0)


# deviation

def triple_error(ref, idx, worst):
    """Errors at three points that a gain and offset fit cannot absorb: orthogonal to ones and ref."""
    e = np.cross(np.ones(3), ref[idx])
    out = np.zeros(ref.size)
    out[idx] = e * worst / np.max(np.abs(e))
    return out


def test_deviation_is_exact_for_errors_orthogonal_to_the_fit_with_negative_gain():
    n = np.arange(1024)
    ideal = measure.ideal_sine(n)
    err = triple_error(ideal, [50, 300, 800], 0.8)
    a, b = -195.5e-6, 1.1
    worst, phase = measure.deviation(n, a * (ideal + err) + b)
    assert worst == pytest.approx(0.8, rel=1e-9)
    assert phase == n[[50, 300, 800]][np.argmax(np.abs(err[[50, 300, 800]]))]


@pytest.mark.parametrize("big, small", [(100, 700), (700, 100)])
def test_deviation_finds_the_worst_bump_in_either_order(big, small):
    n = np.arange(1024)
    ideal = measure.ideal_sine(n)
    err = np.zeros(1024)
    err[big], err[small] = 1.0, -0.6
    worst, phase = measure.deviation(n[::-1], (195.5e-6 * (ideal + err) - 0.3)[::-1])
    assert worst == pytest.approx(1.0, rel=0.01)
    assert phase == big


def test_ideal_sine_is_sampled_at_half_step_phases():
    assert measure.ideal_sine(0) == pytest.approx(511.5 * math.sin(math.pi / 1024))
    assert measure.ideal_sine(255) == pytest.approx(511.5 * math.sin(2 * math.pi * 255.5 / 1024))
    assert measure.ideal_sine(767) == pytest.approx(-measure.ideal_sine(255))


@pytest.mark.parametrize("n, m", [
    ([], []),
    ([0, 1, 2], [0.1, 0.2]),
    ([0, 1], [0.1, 0.2]),
    ([0, 1, 1024], [0.1, 0.2, 0.3]),
    ([0, 1, 2.5], [0.1, 0.2, 0.3]),
    ([0, 1, 1], [0.1, 0.2, 0.3]),
    ([0, 1, 2], [0.1, np.inf, 0.3]),
    ([0, 1, 2], [0.5, 0.5, 0.5]),
])
def test_deviation_rejects_bad_input(n, m):
    with pytest.raises(ValueError):
        measure.deviation(n, m)


# inl_endpoint

@pytest.mark.parametrize("first, second", [(0.7, -1.3), (-1.3, 0.7)])
def test_inl_endpoint_finds_the_worst_code_in_either_order_with_negative_step(first, second):
    codes = np.arange(1024)
    step = -195.5e-6
    m = 0.9 + step * codes
    m[200] += first * step
    m[900] += second * step
    order = np.random.default_rng(1).permutation(1024)
    inl, code = measure.inl_endpoint(codes[order], m[order])
    assert inl == pytest.approx(1.3, rel=1e-9)
    assert code == (200 if abs(first) > abs(second) else 900)


def test_inl_endpoint_uses_the_lowest_and_highest_codes_not_a_best_fit_nor_the_list_ends():
    codes = np.array([4, 10, 2, 9, 0, 7, 1, 3, 8, 5, 6])
    m = codes + 0.5 * (codes == 10)
    inl, code = measure.inl_endpoint(codes, m)
    assert inl == pytest.approx(0.45 / 1.05, rel=1e-12)
    assert code == 9


@pytest.mark.parametrize("c, m", [
    ([], []),
    ([0, 1], [0.0, 1.0]),
    ([0, 1, 2], [0.0, 1.0]),
    ([0, 1, 1], [0.0, 1.0, 2.0]),
    ([0, 1, 2], [0.0, 1.0, 0.0]),
    ([0, 1, 2], [0.0, np.nan, 2.0]),
])
def test_inl_endpoint_rejects_bad_input(c, m):
    with pytest.raises(ValueError):
        measure.inl_endpoint(c, m)


# sample_error

def test_sample_error_is_exact_in_expected_lsb_with_negative_gain():
    expected = measure.ideal_sine(np.arange(0, 1024, 8)) + 511.5
    err = triple_error(expected, [3, 40, 90], 0.35)
    worst, i = measure.sample_error(-2 * (expected + err) + 7, expected)
    assert worst == pytest.approx(0.35, rel=1e-9)
    assert i == [3, 40, 90][np.argmax(np.abs(err[[3, 40, 90]]))]


@pytest.mark.parametrize("first, second", [(0.9, -0.4), (0.4, -0.9)])
def test_sample_error_finds_the_worst_sample_in_either_order(first, second):
    expected = measure.ideal_sine(np.arange(0, 1024, 4))
    err = np.zeros(expected.size)
    err[10], err[200] = first, second
    worst, i = measure.sample_error(3e-3 * (expected + err), expected)
    assert worst == pytest.approx(0.9, rel=0.02)
    assert i == (10 if abs(first) > abs(second) else 200)


@pytest.mark.parametrize("m, e", [
    ([], []),
    ([1.0, 2.0, 3.0], [1.0, 2.0]),
    ([1.0, 2.0], [1.0, 2.0]),
    ([1.0, 2.0, 3.0], [1.0, 1.0, 1.0]),
    ([1.0, 2.0, 3.0], [1.0, np.nan, 3.0]),
])
def test_sample_error_rejects_bad_input(m, e):
    with pytest.raises(ValueError):
        measure.sample_error(m, e)


# settling_time

@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_settling_time_of_a_ramp_is_its_band_entry_for_either_step_sign(sign):
    t = np.array([0.0, 1.0, 2.0, 10.0]) * 1e-9
    v = sign * np.array([0.0, 0.0, 1.0, 1.0]) + 0.2
    assert measure.settling_time(t, v, 0.5e-9, 0.1) == pytest.approx(1.4e-9, rel=1e-12)


@pytest.mark.parametrize("v, expected", [
    ([0.0, 0.0, 1.3, 0.85, 1.05, 1.0, 1.0], 3.25e-9),
    ([0.0, 0.0, 1.3, 0.95, 1.2, 1.0, 1.0], 4.5e-9),
    ([0.0, 0.0, 1.15, 0.7, 1.0, 1.0, 1.0], 11e-9 / 3),
])
def test_settling_time_is_the_last_exit_from_the_band(v, expected):
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 20.0]) * 1e-9
    assert measure.settling_time(t, np.array(v), 0.0, 0.1) == pytest.approx(expected, rel=1e-12)


def test_settling_time_default_final_is_the_time_mean_of_the_tail():
    tail = np.linspace(99.5, 100.0, 50)
    t = np.concatenate(([0.0, 10.0, 11.0, 95.0], tail)) * 1e-9
    v = np.concatenate(([0.0, 0.0, 1.0, 0.98], 0.98 + 0.04 * (tail - 95.0) / 5.0))
    assert measure.settling_time(t, v, 0.0, 0.05) == pytest.approx(10.95e-9, rel=1e-9)
    assert measure.settling_time(t, v, 0.0, 0.05, final=0.98) == pytest.approx(10.93e-9, rel=1e-9)


def test_settling_time_is_zero_when_already_in_band():
    assert measure.settling_time([0.0, 1.0, 2.0], [1.0, 1.02, 1.0], 0.5, 0.1, final=1.0) == 0.0


@pytest.mark.parametrize("t, v, t_start, tol, final", [
    ([0.0, 1.0, 2.0], [0.0, 0.5, 1.0], 0.0, 0.1, 2.0),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 1.5], 0.0, 0.1, 1.0),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 1.0], 2.5, 0.1, None),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 1.0], -1.0, 0.1, None),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 1.0], 0.0, 0.0, None),
    ([0.0, 1.0, 0.5], [0.0, 1.0, 1.0], 0.0, 0.1, None),
    ([0.0, 1.0, 2.0], [0.0, 1.0], 0.0, 0.1, None),
    ([], [], 0.0, 0.1, None),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0], 0.0, 0.1, None),
])
def test_settling_time_rejects_bad_input_and_unsettled_records(t, v, t_start, tol, final):
    with pytest.raises(ValueError):
        measure.settling_time(t, v, t_start, tol, final)


# command line

def write_case(folder, name, columns):
    path = folder / name
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")
    return str(path)


def run_cli(capsys, *argv):
    code = measure.main(list(argv))
    out, err = capsys.readouterr()
    values = dict(line.split(" = ") for line in out.splitlines())
    return code, {k: float(x) for k, x in values.items()}, err


def test_cli_sfdr_reads_the_second_vector_of_a_wrdata_file(capsys, tmp_path):
    t0, rise, width, g = 100e-9, 10e-12, 20e-12, 1.35e-10
    t, v = held_sine_with_glitches(t0, 1.23e-9, rise, width, g, filler_start=0.0123e-9, filler_step=2.1e-9)
    path = write_case(tmp_path, "measure_sfdr.txt", [t, np.zeros_like(v), t, v])
    code, values, _ = run_cli(capsys, "sfdr", path, "--vector", "2", "--t0", str(t0), "--clock-period", "5e-9",
                              "--samples", "128", "--cycles", "7", "--prefix", "tt_")
    expected_db, fund = glitch_sfdr_closed_form(rise, width, g)
    assert code == 0
    assert values["tt_sfdr_dbc"] == pytest.approx(expected_db, abs=0.1)
    assert values["tt_vpp"] == pytest.approx(4 * fund, rel=1e-5)


def test_cli_level_commands_print_worst_and_where(capsys, tmp_path):
    n = np.arange(1024)
    ideal = measure.ideal_sine(n)
    m = 195.5e-6 * ideal
    m[333] += 195.5e-6 * 0.5
    path = write_case(tmp_path, "measure_levels.txt", [n, m, n, ideal])
    code, values, _ = run_cli(capsys, "deviation", path)
    assert code == 0 and values["deviation_lsb"] == pytest.approx(0.5, rel=0.01)
    assert values["deviation_phase"] == 333
    code, values, _ = run_cli(capsys, "inl", path, "--vector", "2")
    assert code == 0 and values["inl_code"] == 256 and values["inl_lsb"] > 100
    code, values, _ = run_cli(capsys, "sample-error", path, "--measured", "1", "--expected", "2")
    assert code == 0 and values["sample_error_lsb"] == pytest.approx(0.5, rel=0.01)
    assert values["sample_error_at"] == 333


def test_cli_settle(capsys, tmp_path):
    path = write_case(tmp_path, "measure_settle.txt", [np.array([0.0, 1.0, 2.0, 10.0]) * 1e-9, [0.0, 0.0, 1.0, 1.0]])
    code, values, _ = run_cli(capsys, "settle", path, "--t-start", "0.5e-9", "--tol", "0.1")
    assert code == 0 and values == pytest.approx({"settling_time": 1.4e-9}, rel=1e-5)


@pytest.mark.parametrize("name, argv", [
    ("measure_garbled.txt", ["--tol", "0.1", "--t-start", "0"]),
    ("measure_short_line.txt", ["--tol", "0.1", "--t-start", "0"]),
    ("measure_odd.txt", ["--tol", "0.1", "--t-start", "0"]),
    ("measure_empty.txt", ["--tol", "0.1", "--t-start", "0"]),
    ("measure_one_vector.txt", ["--tol", "0.1", "--t-start", "0", "--vector", "2"]),
    ("measure_unsettled.txt", ["--tol", "0.1", "--t-start", "0", "--final", "5"]),
    ("measure_missing.txt", ["--tol", "0.1", "--t-start", "0"]),
])
def test_cli_fails_loudly_and_prints_no_number(capsys, name, argv):
    path = CASES / name
    assert path.exists() == (name != "measure_missing.txt")
    code = measure.main(["settle", str(path), *argv])
    out, err = capsys.readouterr()
    assert code != 0
    assert out == ""
    assert "error" in err


def test_cli_runs_as_a_script_and_exits_nonzero_on_failure(tmp_path):
    script = str(ROOT / "tools" / "measure.py")
    ok = subprocess.run([sys.executable, script, "settle", write_case(tmp_path, "measure_settle.txt",
                        [np.array([0.0, 1.0, 2.0, 10.0]) * 1e-9, [0.0, 0.0, 1.0, 1.0]]),
                        "--t-start", "0.5e-9", "--tol", "0.1"], capture_output=True, text=True)
    assert ok.returncode == 0 and ok.stdout == "settling_time = 1.4e-09\n"
    bad = subprocess.run([sys.executable, script, "inl", str(CASES / "measure_missing.txt")],
                         capture_output=True, text=True)
    assert bad.returncode != 0 and bad.stdout == "" and "cannot read" in bad.stderr
