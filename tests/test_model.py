"""Known answers of the real-number model (model/rivane_dac.sv) and its runner (tools/model_run.py).

The references are built here from the table model: the held levels of tools/rivane_table.py as piecewise-linear
waveforms through measure.sfdr, and the model's equations written out in numpy.
"""

import json
import math
import os
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import measure  # noqa: E402
import model_run  # noqa: E402
import rivane_table  # noqa: E402

TS = 5e-9
TABLE = rivane_table.build_table()
CONTROLS = np.array([rivane_table.controls(n, TABLE) for n in range(rivane_table.CODES)])
WEIGHTS = np.array(rivane_table.WEIGHTS)
UNARY = [f"u{j}" for j in range(1, 15)]
INCREMENTS = [7, 56, 64, 204]
IDEAL = model_run.ideal_params()
LSB_V = IDEAL.rload_p * model_run.FULL_SCALE / rivane_table.FULL_SCALE


@pytest.fixture(scope="module", params=model_run.ENGINES)
def vvp(request, tmp_path_factory):
    """The bench built in each engine: every test that runs the model runs it in Icarus and in Verilator."""
    return model_run.compile_model(tmp_path_factory.mktemp(f"model_build_{request.param}"), request.param)


def run(vvp, tmp_path, params, increments, samples, settle=model_run.SETTLE, **kwargs):
    path = tmp_path / "case.params"
    model_run.write_params(params, path)
    return model_run.read_dump(model_run.run_model(vvp, path, increments, tmp_path, samples, settle, **kwargs))


def model_sfdr(vvp, tmp_path, params, increments=INCREMENTS, samples=1024):
    dump = run(vvp, tmp_path, params, increments, samples)
    return {k: dbc for k, (dbc, _) in model_run.sfdr_per_increment(dump, increments).items()}


# REFERENCE 1: THE TABLE'S HELD LEVELS

def held_level_sfdr(increment, samples, groups):
    """SFDR of the table's held differential levels, one piecewise-linear part per group of cells.

    groups: (weights, centre, width): the group's 39 weights (0 outside it), the ramp's centre after the fall
    and its width; sample m's level is reached by a ramp centred at m TS + centre.
    """
    m = np.arange(-2, samples + 3)
    parts, times = [], []
    for weights, centre, width in groups:
        seq = rivane_table.differential_levels(TABLE, list(weights))[(m * increment) % rivane_table.CODES]
        t = np.ravel(np.column_stack((m[1:] * TS + centre - width / 2, m[1:] * TS + centre + width / 2)))
        v = np.ravel(np.column_stack((seq[:-1], seq[1:])))
        parts.append((t, v))
        times.append(t)
    t = np.unique(np.concatenate(times))
    v = sum(np.interp(t, tp, vp) for tp, vp in parts)
    return measure.sfdr(t, v, 0.0, TS, samples, increment * samples // rivane_table.CODES, model_run.FMAX)[0]


def ideal_group(weights=WEIGHTS, extra_delay=0.0):
    c = IDEAL.cells[0]
    return (weights, c.delay + IDEAL.tau_p + extra_delay, c.ramp + 2 * IDEAL.tau_p)


# REFERENCE 2: THE MODEL'S EQUATIONS

def equation_waveform(params, increment, samples, iref=model_run.IREF, vdda=model_run.VDDA):
    """OUTP - OUTN as a function of time, t = 0 at the fall that applies phase 0, for t in [-TS, (samples + 1) TS],
    and the times where its pieces meet (ramp starts, centres and ends)."""
    a = iref / params.iref
    m = np.arange(-3, samples + 3)
    swapped = np.array([c.weight < 0 for c in params.cells], dtype=int)
    on_p = CONTROLS[(m * increment) % rivane_table.CODES] ^ swapped
    lo, hi = -TS, (samples + 1) * TS
    cells = []  # per output: (current breakpoints and values, conductance step times and values)
    for side_of, tau in ((lambda x: x, params.tau_p), (lambda x: 1 - x, params.tau_n)):
        out = []
        for k, c in enumerate(params.cells):
            side = side_of(on_p[:, k])
            i = np.flatnonzero(np.diff(side)) + 1
            centre = m[i] * TS + c.delay + tau
            w = c.ramp + 2 * tau
            q = np.where(side[i] > side[i - 1], c.q_on, c.q_off)
            t = np.ravel(np.column_stack((centre - w / 2, centre, centre + w / 2)))
            level = np.ravel(np.column_stack((side[i - 1], (side[i - 1] + side[i]) / 2, side[i]))) * c.current
            level[1::3] += 2 * q / w
            t = np.concatenate(([lo - 10 * TS], t, [hi + 10 * TS]))
            level = np.concatenate(([side[0] * c.current], level, [side[-1] * c.current]))
            g = c.conductance * np.concatenate(([side[0]], side[i]))
            out.append((t, level, centre, g))
        cells.append(out)

    def v(t):
        total = np.zeros_like(t)
        for sign, r, out in ((1, params.rload_p, cells[0]), (-1, params.rload_n, cells[1])):
            current = sum(np.interp(t, tc, lc) for tc, lc, _, _ in out)
            g = sum(gc[np.searchsorted(centre, t, "right")] for _, _, centre, gc in out)
            total += sign * (vdda - r * a * (current + g * (vdda - params.vref)) / (1 + r * a * g))
        return total

    t = np.unique(np.concatenate([tc for out in cells for tc, _, _, _ in out] + [np.array([lo, hi])]))
    return v, t[(t >= lo) & (t <= hi)]


def first_fall(dump, index):
    """The fall that applies phase 0 of record `index`: two decode registers, then the retiming fall."""
    settle = dump.settle
    return dump.records[index][1] - (settle - 3.5) * TS


def held_node_levels(params, increment, samples, a=1.0, vdda=model_run.VDDA):
    """OUTP - OUTN settled after each fall of a record, from the node equation with conductances."""
    currents = np.array([c.current for c in params.cells])
    g = np.array([c.conductance for c in params.cells])
    on_p = CONTROLS[(np.arange(samples) * increment) % rivane_table.CODES]
    out = np.zeros(samples)
    for sign, r, on in ((1, params.rload_p, on_p), (-1, params.rload_n, 1 - on_p)):
        i, gs = on @ currents, on @ g
        out += sign * (vdda - r * a * (i + gs * (vdda - params.vref)) / (1 + r * a * gs))
    return out


def mid_period(dump, index, samples):
    """The dumped OUTP - OUTN half a period after each fall of a record."""
    t = first_fall(dump, index) + (np.arange(samples) + 0.5) * TS
    return np.interp(t, dump.t, dump.v)


# IDEAL PARAMETERS: THE TABLE'S OWN SPECTRUM

@pytest.fixture(scope="module")
def ideal_sfdr(vvp, tmp_path_factory):
    return model_sfdr(vvp, tmp_path_factory.mktemp("ideal"), IDEAL)


def test_ideal_model_reproduces_the_tables_spectrum(ideal_sfdr):
    for k in INCREMENTS:
        assert ideal_sfdr[k] == pytest.approx(held_level_sfdr(k, 1024, [ideal_group()]), abs=0.1), k
    # the table's sampled SFDR is 64.05 dBc at increment 64, its worst: the ramps and the 100 MHz band move it
    assert 62 < ideal_sfdr[64] < 67
    assert min(ideal_sfdr, key=ideal_sfdr.get) == 64


# ONE CELL CHANGED: THE SPECTRUM MOVES AS THE EQUATIONS SAY

def doubled(c):
    return replace(c, current=2 * c.current)


def swapped(c):
    return replace(c, weight=-c.weight)


def later(c):
    return replace(c, delay=c.delay + 50e-12)


def weights_with(name, factor):
    w = WEIGHTS.copy()
    w[rivane_table.CONTROL_NAMES.index(name)] *= factor
    return w


UNARY_MASK = np.array([n in UNARY for n in rivane_table.CONTROL_NAMES])
CHANGES = {
    # change, cells, reference groups, increments where the SFDR must fall by over 3 dB
    "b0 current doubled": (doubled, ["b0"], [ideal_group(weights_with("b0", 2))], [7, 56, 204]),
    "v3_0 output pair swapped": (swapped, ["v3_0"], [ideal_group(weights_with("v3_0", -1))], [7, 56, 204]),
    "unary cells 50 ps late": (later, UNARY, [ideal_group(WEIGHTS * UNARY_MASK, 50e-12),
                                              ideal_group(WEIGHTS * ~UNARY_MASK)], [7, 204]),
}


@pytest.mark.parametrize("case", CHANGES)
def test_one_change_moves_the_sfdr_as_the_equations_say(vvp, tmp_path, ideal_sfdr, case):
    change, names, groups, falls = CHANGES[case]
    got = model_sfdr(vvp, tmp_path, IDEAL.with_cells(change, names))
    for k in INCREMENTS:
        assert got[k] == pytest.approx(held_level_sfdr(k, 1024, groups), abs=0.2), (case, k)
    for k in falls:
        assert got[k] < ideal_sfdr[k] - 3, (case, k, got[k], ideal_sfdr[k])


# THE WHOLE WAVEFORM AGAINST THE EQUATIONS

def varied_params():
    """Charges, conductances, unequal loads and RCs, a per-cell delay and ramp, a swapped cell."""
    # all the capacitance fixed at tau / R: the capacitance term is nil
    p = replace(IDEAL, vref=1.05, rload_p=103.0, rload_n=98.0, tau_p=90e-12, tau_n=120e-12,
                c_fixed_p=90e-12 / 103.0, c_fixed_n=120e-12 / 98.0, cells=[replace(c, delay=150e-12 + 1e-12 * k, ramp=30e-12 + 2e-12 * math.log2(abs(c.weight) + 1),
                               conductance=abs(c.weight) * 5e-8, q_on=abs(c.weight) * 0.03e-15,
                               q_off=-abs(c.weight) * 0.01e-15)
                       for k, c in enumerate(IDEAL.cells)])
    return p.with_cells(swapped, ["b2"])


def test_waveform_follows_the_equations_piece_by_piece(vvp, tmp_path):
    params, samples, iref = varied_params(), 128, 60e-6
    dump = run(vvp, tmp_path, params, [56], samples, settle=6, iref=iref)
    v_ref, t_ref = equation_waveform(params, 56, samples, iref=iref)
    # both waveforms are linear between the reference's breakpoints, with steps of G only at them: compare at
    # the middle of every piece of one record, the model's time taken from the fall that applies phase 0
    t_ref = t_ref[(t_ref >= 0) & (t_ref <= samples * TS)]
    long = np.diff(t_ref) > 10e-15  # wider than the model's 1 fs time step
    middle = (t_ref[:-1] + t_ref[1:])[long] / 2
    t0 = dump.records[0][1]
    t_model = t0 + (first_fall(dump, 0) + middle - t0) % (samples * TS)
    error = np.abs(np.interp(t_model, dump.t, dump.v) - v_ref(middle))
    assert middle.size > 2000 and error.max() < 0.5e-6  # V; the charges alone reach about 1 mV
    # the model writes each step of G as two points at one time
    assert np.count_nonzero(np.diff(dump.t) == 0) > 100
    # amplitude scales with IREF: 60 uA into a file taken at 50 uA gives 1.2 times 0.4 V peak to peak, less
    # about 1 % through the conductances
    inside = (dump.t >= t0) & (dump.t <= t0 + samples * TS)
    assert np.ptp(dump.v[inside]) == pytest.approx(1.2 * 1023 * LSB_V * 2 * (103 + 98) / 200, rel=0.02)


def capacitance_waveform(params, increment, samples, vdda=model_run.VDDA):
    """OUTP - OUTN with the capacitance's first-order term, v_s = v0_s - R_th (C_s(u0_s) - c_mean_s) dv0_s/dt,
    evaluated at given times; the times where the pieces meet, as in equation_waveform."""
    m = np.arange(-3, samples + 3)
    swapped = np.array([c.weight < 0 for c in params.cells], dtype=int)
    on_p = CONTROLS[(m * increment) % rivane_table.CODES] ^ swapped
    lo, hi = -TS, (samples + 1) * TS
    currents = np.array([c.current for c in params.cells])
    # settled outputs less vref after each fall (no conductance in these cases): the voltages the charges see
    u = {"p": vdda - params.rload_p * (on_p @ currents) - params.vref,
         "n": vdda - params.rload_n * ((1 - on_p) @ currents) - params.vref}
    sides = []
    for name, side_of, tau, r, c_fixed in (("p", lambda x: x, params.tau_p, params.rload_p, params.c_fixed_p),
                                           ("n", lambda x: 1 - x, params.tau_n, params.rload_n, params.c_fixed_n)):
        other = "n" if name == "p" else "p"
        pieces = []
        for k, c in enumerate(params.cells):
            side = side_of(on_p[:, k])
            i = np.flatnonzero(np.diff(side)) + 1
            centre = m[i] * TS + c.delay + tau
            w = c.ramp + 2 * tau
            gains = side[i] > side[i - 1]
            # u_take - u_lose before the fall: this output's less the other's when it takes the current
            diff = np.where(gains, 1, -1) * (u[name][i - 1] - u[other][i - 1])
            q = np.where(gains, c.q_on + c.qv_on * diff, c.q_off + c.qv_off * diff)
            t = np.ravel(np.column_stack((centre - w / 2, centre, centre + w / 2)))
            level = np.ravel(np.column_stack((side[i - 1], (side[i - 1] + side[i]) / 2, side[i]))) * c.current
            level[1::3] += 2 * q / w
            t = np.concatenate(([lo - 10 * TS], t, [hi + 10 * TS]))
            level = np.concatenate(([side[0] * c.current], level, [side[-1] * c.current]))
            state = np.concatenate(([side[0]], side[i]))
            pieces.append((t, level, centre, state, c))
        sides.append((pieces, r, tau / r, c_fixed))

    def node(t, pieces, r, c_mean, c_fixed, dt=1e-16):
        def v0(x):
            current = sum(np.interp(x, tc, lc) for tc, lc, _, _, _ in pieces)
            return vdda - r * current
        u0 = v0(t) - params.vref
        cap = c_fixed + sum(np.where(st[np.searchsorted(ce, t, "right")] == 1, c.c_on + c.cv_on * u0,
                                     c.c_off + c.cv_off * u0) for _, _, ce, st, c in pieces)
        slope = (v0(t + dt) - v0(t - dt)) / (2 * dt)
        return v0(t) - r * (cap - c_mean) * slope

    def v(t):
        return node(t, *sides[0]) - node(t, *sides[1])

    t = np.unique(np.concatenate([tc for pieces, _, _, _ in sides for tc, _, _, _, _ in pieces] + [np.array([lo, hi])]))
    return v, t[(t >= lo) & (t <= hi)]


def capacitance_params():
    """Capacitance on and off in proportion to weight, falling with the voltage, unequal loads, charges that move
    with the outputs' difference at the fall."""
    p = replace(IDEAL, vref=1.09, rload_p=103.0, rload_n=98.0, tau_p=140e-12, tau_n=140e-12,
                c_fixed_p=1.0e-12, c_fixed_n=1.01e-12,
                cells=[replace(c, delay=300e-12 + 1e-12 * k, ramp=250e-12, q_on=abs(c.weight) * 0.05e-15,
                               c_on=abs(c.weight) * 0.5e-15, c_off=abs(c.weight) * 0.3e-15,
                               cv_on=-abs(c.weight) * 0.2e-15, cv_off=-abs(c.weight) * 0.05e-15,
                               qv_on=abs(c.weight) * 2e-15, qv_off=-abs(c.weight) * 1.5e-15)
                       for k, c in enumerate(IDEAL.cells)])
    return p.with_cells(swapped, ["b2"])


def test_capacitance_and_voltage_charges_move_the_waveform_as_the_equations_say(vvp, tmp_path):
    params, samples = capacitance_params(), 128
    dump = run(vvp, tmp_path, params, [200], samples, settle=6)
    v_ref, t_ref = capacitance_waveform(params, 200, samples)
    t_ref = t_ref[(t_ref >= 0) & (t_ref <= samples * TS)]
    long = np.diff(t_ref) > 10e-15
    middle = (t_ref[:-1] + t_ref[1:])[long] / 2
    t0 = dump.records[0][1]
    t_model = t0 + (first_fall(dump, 0) + middle - t0) % (samples * TS)
    got = np.interp(t_model, dump.t, dump.v)
    assert middle.size > 2000 and np.abs(got - v_ref(middle)).max() < 0.5e-6  # V
    # the term is there and has its sign: without it the waveform is mV away during the transitions
    # each term is there with its sign: without it the waveform is far away during the transitions
    no_c = replace(params, cells=[replace(c, c_on=0.0, c_off=0.0, cv_on=0.0, cv_off=0.0) for c in params.cells],
                   c_fixed_p=params.tau_p / params.rload_p, c_fixed_n=params.tau_n / params.rload_n)
    no_qv = replace(params, cells=[replace(c, qv_on=0.0, qv_off=0.0) for c in params.cells])
    flipped = replace(params, cells=[replace(c, qv_on=-c.qv_on, qv_off=-c.qv_off) for c in params.cells])
    for other in (no_c, no_qv, flipped):
        v_other, _ = capacitance_waveform(other, 200, samples)
        assert np.abs(v_other(middle) - v_ref(middle)).max() > 1e-4
        assert np.abs(got - v_other(middle)).max() > 1e-4


def test_a_fixed_capacitance_beyond_the_mean_delays_the_tone_by_r_delta_c(vvp, tmp_path):
    """All capacitance fixed and 0.2 pF over tau / R: every step arrives R 0.2 pF = 20 ps later, so the
    fundamental's phase moves by 2 pi f 20 ps and its amplitude and SFDR stay."""
    samples, k = 128, 200
    cycles = k * samples // rivane_table.CODES
    base = model_run.read_dump(model_run.run_model(vvp, write_case(tmp_path / "a", IDEAL), [k], tmp_path / "a",
                                                   samples, 6))
    more = replace(IDEAL, c_fixed_p=IDEAL.c_fixed_p + 0.2e-12, c_fixed_n=IDEAL.c_fixed_n + 0.2e-12)
    late = model_run.read_dump(model_run.run_model(vvp, write_case(tmp_path / "b", more), [k], tmp_path / "b",
                                                   samples, 6))
    phases, amplitudes = [], []
    for dump in (base, late):
        t0 = dump.records[0][1]
        c = measure.fourier_pwl(dump.t, dump.v, t0, samples * TS, np.array([cycles]))[0]
        phases.append(np.angle(c))
        amplitudes.append(abs(c))
    f = cycles / (samples * TS)
    shift = (phases[0] - phases[1]) % (2 * np.pi)
    assert shift == pytest.approx(2 * np.pi * f * IDEAL.rload_p * 0.2e-12, rel=0.01)
    assert amplitudes[1] == pytest.approx(amplitudes[0], rel=1e-3)
    sfdr = [model_run.sfdr_per_increment(d, [k])[k][0] for d in (base, late)]
    assert sfdr[1] == pytest.approx(sfdr[0], abs=0.05)


def write_case(folder, params):
    folder.mkdir(parents=True, exist_ok=True)
    model_run.write_params(params, folder / "case.params")
    return folder / "case.params"


def test_retiming_is_on_clk_falling(vvp, tmp_path):
    dump = run(vvp, tmp_path, IDEAL, [64], 16, settle=5)
    c = IDEAL.cells[0]
    start = first_fall(dump, 0) + TS + c.delay - c.ramp / 2  # phase 64's ramps start here
    before = dump.t[dump.t < start]
    assert dump.t[np.searchsorted(dump.t, start - 1e-15)] == pytest.approx(start, abs=1e-15)
    assert np.all(np.abs(dump.v[(dump.t > start - TS + 1e-12) & (dump.t < start)] - dump.v[before.size - 1]) < 1e-12)


# CONDUCTANCE AND LOADS: THE HELD LEVELS OF THE NODE EQUATION

def test_held_levels_follow_the_node_equation_with_conductance(vvp, tmp_path):
    params = replace(IDEAL, vref=1.05, rload_p=104.0, rload_n=97.0,
                     cells=[replace(c, conductance=abs(c.weight) * 1e-7) for c in IDEAL.cells])
    samples = 128
    # 60 uA into a file taken at 50 uA: currents and conductances 1.2 times theirs
    dump = run(vvp, tmp_path, params, [56], samples, iref=60e-6)
    got = mid_period(dump, 0, samples)
    expected = held_node_levels(params, 56, samples, a=1.2)
    assert np.abs(got - expected).max() < 0.01e-6
    # a factor of 2 in G, or G left at its file value, is far outside that
    twice = held_node_levels(params.with_cells(lambda c: replace(c, conductance=2 * c.conductance),
                                               rivane_table.CONTROL_NAMES), 56, samples, a=1.2)
    assert np.abs(twice - expected).max() > 100e-6
    unscaled = held_node_levels(params.with_cells(lambda c: replace(c, conductance=c.conductance / 1.2),
                                                  rivane_table.CONTROL_NAMES), 56, samples, a=1.2)
    assert np.abs(unscaled - expected).max() > 100e-6


# POWER-DOWN AND WAKE-UP

def test_wake_up_follows_the_exponential_to_one_lsb_at_t_wake(vvp, tmp_path):
    t_wake, pd_fall, samples = 1e-6, 101.3e-9, 128
    params = replace(IDEAL, t_wake=t_wake)
    dump = run(vvp, tmp_path, params, [56], samples, settle=5, pd_until_ns=pd_fall * 1e9)
    assert np.all(dump.v[dump.t < 102.5e-9] == 0)  # both outputs at VDDA until the first fall after PD falls
    falls = first_fall(dump, 0) + np.arange(samples) * TS
    w = 1 - np.exp(-(falls - pd_fall) * math.log(1023) / t_wake)
    got = mid_period(dump, 0, samples)
    assert np.abs(got - w * held_node_levels(params, 56, samples)).max() < 0.01e-6
    assert 0.1 < w[0] and w[-1] < 0.99  # the record spans the wake-up


def test_transition_past_the_next_fall_stops_the_model(vvp, tmp_path):
    with pytest.raises(model_run.ModelError, match="outlasts the clock period"):
        model_run.run_model(vvp, CASES / "model_long_transition.params", [64], tmp_path, 16, 5)


# THE WORST INCREMENT

def test_worst_is_the_lowest_in_both_orders():
    assert model_run.worst({7: 60.0, 56: 55.0}) == (55.0, 56)
    assert model_run.worst({7: 55.0, 56: 60.0}) == (55.0, 7)
    assert model_run.worst({56: 55.0, 7: 60.0}) == (55.0, 56)
    with pytest.raises(model_run.ModelError):
        model_run.worst({})
    with pytest.raises(model_run.ModelError):
        model_run.worst({7: float("nan"), 56: 60.0})


def cli(*args, env=None):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "model_run.py"), *map(str, args)],
                          capture_output=True, text=True, env=env)


@pytest.mark.parametrize("order", ["64,128", "128,64"])
def test_command_line_picks_the_worst_increment_in_both_orders(tmp_path, order):
    params = tmp_path / "ideal.params"
    assert cli("--ideal", params).returncode == 0
    # one order in the default engine (Verilator), the other in Icarus
    keep = ["--keep-dump"] if order == "64,128" else ["--engine", "icarus"]
    result = cli(params, "--increments", order, "--samples", 16, "--settle", 5, "--out", tmp_path / "run",
                 "--json", tmp_path / "figures.json", *keep)
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.split("\n") if " = " in line)
    # 16 samples: increment 64 is one cycle, 128 two; the one-cycle record is the worse
    assert float(lines["sfdr_min_dbc"]) == pytest.approx(64.50, abs=0.01)
    assert lines["sfdr_worst_increment"] == "64"
    figures = json.loads((tmp_path / "figures.json").read_text())
    assert figures["sfdr_worst_increment"] == 64
    assert figures["sfdr_dbc"]["128"] == pytest.approx(74.14, abs=0.01)
    assert len((tmp_path / "run" / "sfdr.txt").read_text().splitlines()) == 3
    assert (tmp_path / "run" / "dump.txt").exists() == ("--keep-dump" in keep)


def test_sfdr_of_one_file(tmp_path):
    params = tmp_path / "ideal.params"
    model_run.write_params(IDEAL, params)
    got = model_run.sfdr_of(params, [128, 64], tmp_path / "run", samples=16, settle=5)
    assert list(got) == [128, 64]
    assert got[64] == pytest.approx(64.50, abs=0.01) and got[128] == pytest.approx(74.14, abs=0.01)
    assert not (tmp_path / "run" / "dump.txt").exists()
    # callers that catch ValueError catch the model's refusals
    with pytest.raises(ValueError, match="unknown key"):
        model_run.sfdr_of(CASES / "model_unknown_key.params", [64], tmp_path / "bad", samples=16, settle=5,
                          engine="icarus")


# REFUSALS

BAD_FILES = {
    "unknown_key": "unknown key tau_q",
    "garbled_number": "a cell line is",
    "missing_cell": "cell b2 where the control word has b3",
    "misordered_cells": "cell b1 where the control word has b2",
    "extra_cell": "beyond the 39 cells",
    "short_cell": "a cell line is",
    "zero_rload": "rload 0 is not positive",
    "missing_key": "no tau_p",
    "duplicate_key": "vref given twice",
    "wrong_weight": "weight 4, the decode's is 8",
    "negative_current": "current -0.000125122 is not positive",
    "negative_conductance": "leave the node none",
    "negative_capacitance": "cell b3 capacitance 0 / -1e-15 is negative",
    "missing_c_fixed": "no c_fixed_n",
    "old_cell_line": "a cell line is",
}


@pytest.mark.parametrize("case", BAD_FILES)
def test_bad_parameter_file_stops_the_model(vvp, tmp_path, case):
    with pytest.raises(model_run.ModelError, match=BAD_FILES[case]):
        model_run.run_model(vvp, CASES / f"model_{case}.params", [64], tmp_path, 16, 5)
    assert not (tmp_path / "dump.txt").exists() or "e " not in (tmp_path / "dump.txt").read_text()


@pytest.mark.parametrize("case", BAD_FILES)
def test_bad_parameter_file_is_refused_by_the_reader_too(case):
    with pytest.raises(model_run.ModelError):
        model_run.read_params(CASES / f"model_{case}.params")


def test_missing_parameter_file_fails_in_model_and_command_line(vvp, tmp_path):
    with pytest.raises(model_run.ModelError, match="cannot open parameter file"):
        model_run.run_model(vvp, tmp_path / "none.params", [64], tmp_path, 16, 5)
    result = cli(tmp_path / "none.params", "--increments", 64, "--samples", 16, "--out", tmp_path / "run",
                 "--engine", "icarus")
    assert result.returncode != 0
    assert "cannot open parameter file" in result.stderr
    assert "sfdr_min_dbc" not in result.stdout


@pytest.mark.parametrize("engine, tool", [("icarus", "iverilog"), ("verilator", "verilator")])
def test_command_line_fails_on_a_bad_file_and_without_its_simulator(tmp_path, engine, tool):
    result = cli(CASES / "model_garbled_number.params", "--increments", 64, "--samples", 16, "--out", tmp_path,
                 "--engine", engine)
    assert result.returncode != 0 and "b2" in result.stderr and "sfdr_min_dbc" not in result.stdout
    env = dict(os.environ)
    env["PATH"] = ":".join(p for p in os.environ["PATH"].split(":") if not (Path(p) / tool).exists())
    result = cli(CASES / "model_zero_rload.params", "--increments", 64, "--samples", 16, "--out", tmp_path,
                 "--engine", engine, env=env)
    assert result.returncode != 0 and f"{tool} is not on the PATH" in result.stderr
    assert "sfdr_min_dbc" not in result.stdout


def test_both_engines_write_the_same_dump(tmp_path):
    """Verilator, which the model bench runs, writes Icarus's dump byte for byte: varied parameters with moving
    capacitance and voltage charges, two increments, a power-down release in the first record."""
    params = varied_params().with_cells(lambda c: replace(c, c_on=abs(c.weight) * 2e-15, c_off=abs(c.weight) * 1e-15,
                                                          cv_on=-abs(c.weight) * 1e-15, qv_on=abs(c.weight) * 4e-15,
                                                          qv_off=-abs(c.weight) * 1e-15), ["u3", "b0", "anc"])
    params = replace(params, t_wake=200e-9)
    path = tmp_path / "case.params"
    model_run.write_params(params, path)
    dumps = []
    for engine in model_run.ENGINES:
        built = model_run.compile_model(tmp_path / engine, engine)
        dumps.append(model_run.run_model(built, path, [56, 200], tmp_path / engine, 128, 6,
                                         pd_until_ns=30.0).read_bytes())
    assert len(dumps[0]) > 100_000 and dumps[0].count(b"\n") > 4000
    assert dumps[0] == dumps[1]


def test_written_file_reads_back_exactly(tmp_path):
    p = varied_params()
    model_run.write_params(p, tmp_path / "p.params")
    assert model_run.read_params(tmp_path / "p.params") == p


GOOD_DUMP = CASES / "model_dump_good.txt"


def test_good_dump_gives_both_records():
    dump = model_run.read_dump(GOOD_DUMP)
    got = model_run.sfdr_per_increment(dump, [64, 128])
    assert got[64][0] == pytest.approx(64.50, abs=0.01)
    assert got[128][0] == pytest.approx(74.14, abs=0.01)


@pytest.mark.parametrize("case, message", [
    ("empty", "empty dump"),
    ("garbled", "not .T_PS V_UV."),
    ("short_line", "not 'T_PS V_UV'"),
    ("no_end", "no end mark"),
    ("backwards", "time goes backwards"),
    ("missing_record", "missing \\[128\\]"),
    ("uncovered", "not covered"),
])
def test_bad_dump_fails(case, message):
    with pytest.raises(model_run.ModelError, match=message):
        model_run.sfdr_per_increment(model_run.read_dump(CASES / f"model_dump_{case}.txt"), [64, 128])


def test_increments_and_record_lengths():
    assert model_run.parse_increments("1-3,7") == [1, 2, 3, 7]
    for bad in ("0", "5-3", "abc", "512", "1-204,"):
        with pytest.raises(model_run.ModelError):
            model_run.parse_increments(bad)
    assert model_run.cycles_of(56, 128) == 7
    with pytest.raises(model_run.ModelError, match="not a whole number"):
        model_run.cycles_of(7, 128)


def test_combine_takes_the_static_part_of_one_file_and_the_timing_of_the_other(tmp_path):
    static = replace(varied_params(), cells=[replace(c, current=c.current * 1.01, c_on=2e-15, cv_off=-1e-15)
                                             for c in varied_params().cells])
    timing = replace(IDEAL, rload_p=50.0, cells=[replace(c, delay=400e-12, ramp=90e-12, q_on=1e-15, q_off=-2e-15,
                                                         qv_on=3e-15, qv_off=-4e-15, current=1e-3)
                                                 for c in IDEAL.cells])
    mixed = model_run.combine(static, timing)
    for m, s, w in zip(mixed.cells, static.cells, timing.cells):
        assert (m.current, m.conductance, m.c_on, m.cv_off) == (s.current, s.conductance, s.c_on, s.cv_off)
        assert (m.delay, m.ramp, m.q_on, m.q_off, m.qv_on, m.qv_off) == (400e-12, 90e-12, 1e-15, -2e-15, 3e-15,
                                                                        -4e-15)
        assert m.weight == s.weight  # the swapped b2 stays swapped
    assert mixed.rload_p == static.rload_p
    # the command line writes the same file, and refuses files of other cells
    model_run.write_params(static, tmp_path / "s.params")
    model_run.write_params(timing, tmp_path / "t.params")
    assert cli("--combine", tmp_path / "s.params", tmp_path / "t.params", tmp_path / "m.params").returncode == 0
    assert model_run.read_params(tmp_path / "m.params").cells == mixed.cells
    with pytest.raises(model_run.ModelError, match="same cells"):
        model_run.combine(static, replace(timing, cells=timing.cells[:-1]))
    result = cli("--combine", tmp_path / "s.params", CASES / "model_garbled_number.params", tmp_path / "x.params")
    assert result.returncode != 0 and not (tmp_path / "x.params").exists()
