"""Known answers for the charge through a cell's tail (driver_cell): the cascode's channel current beyond its
steady value after CLK falls, worst over weights and edges."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import bench_post  # noqa: E402
import measure  # noqa: E402

DT = 10e-12
FALLS = (23.5e-9, 33.5e-9)
UNIT = 1.955e-6
FC = 1e-15


def clock(t):
    """1.2 V clock of 5 ns, falling through 0.6 V at 23.5 and 33.5 ns, with 50 ps edges."""
    phase = (t - 21e-9) % 5e-9
    rise = np.clip(phase / 50e-12, 0, 1)
    fall = np.clip((phase - 2.475e-9) / 50e-12, 0, 1)
    return 1.2 * (rise - fall)


def pulse(t, start, charge, width=200e-12):
    """A triangle of the given charge starting at start."""
    centre = start + width / 2
    return np.clip(1 - np.abs(t - centre) / (width / 2), 0, None) * 2 * charge / width


def record(tmp_path, extras=None, c_tail=50 * FC, c_gate=20 * FC, c_source=-30 * FC):
    """tail.dat as the deck writes it: v(clk), v(vbc), then for each weight the cascode's channel current (steady at
    its weight's current), its drain's capacitances on the tail, VBC and its source, the tail and the source node;
    extras {weight: {vector: function of t}} are added on top. An empty run.log beside it."""
    t = np.arange(20e-9, 44e-9 + DT / 2, DT)
    extras = extras or {}
    vbc = np.full_like(t, 0.95) + extras.get("vbc", lambda t: 0.0)(t)
    columns = [t, clock(t), t, vbc]
    for weight in bench_post.TAIL_WEIGHTS:
        more = extras.get(weight, {})
        base = {"ids": float(weight) * UNIT, "c_tail": c_tail, "c_gate": c_gate, "c_source": c_source,
                "v_tail": 0.72, "v_source": 0.25}
        for name in ("ids", "c_tail", "c_gate", "c_source", "v_tail", "v_source"):
            columns += [t, np.full_like(t, base[name]) + more.get(name, lambda t: 0.0)(t)]
    np.savetxt(tmp_path / "tail.dat", np.column_stack(columns), fmt="%.12e")
    (tmp_path / "run.log").write_text("No. of Data Rows : 2401\n")
    return t


def dip(t, start, depth, fall=100e-12, hold=300e-12, rise=500e-12):
    """A dip of the given depth: down in `fall`, held, back up in `rise`."""
    down = np.clip((t - start) / fall, 0, 1)
    up = np.clip((t - start - fall - hold) / rise, 0, 1)
    return -depth * (down - up)


def charge(capsys):
    lines = [line for line in capsys.readouterr().out.splitlines() if line.startswith("extra_charge_fc = ")]
    assert len(lines) == 1
    return float(lines[0].split(" = ")[1])


def test_a_steady_cascode_reads_zero(tmp_path, capsys):
    # the switches' gate-to-bulk charge leaves through the bulk; the cascode's current does not move
    record(tmp_path)
    assert bench_post.main(["driver_cell", "--folder", str(tmp_path)]) == 0
    assert charge(capsys) == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_one_femtocoulomb_into_the_tail_reads_one(tmp_path, capsys, sign):
    record(tmp_path, {"64": {"ids": lambda t: sign * pulse(t, FALLS[0] + 80e-12, FC)}})
    assert bench_post.main(["driver_cell", "--folder", str(tmp_path)]) == 0
    assert charge(capsys) == pytest.approx(1.0, rel=1e-3)


def test_the_tail_refilling_its_capacitance_reads_c_times_the_dip(tmp_path, capsys):
    # a 20 mV dip on 50 fF gives up 1 fC to the switches and takes it back from them
    record(tmp_path, {"16": {"v_tail": lambda t: dip(t, FALLS[0] + 50e-12, 0.02)}})
    assert bench_post.main(["driver_cell", "--folder", str(tmp_path)]) == 0
    assert charge(capsys) == pytest.approx(1.0, rel=1e-3)


def test_the_gate_and_source_terms_take_their_signs(tmp_path, capsys):
    # the tail, VBC and the source node moving together on c_tail = c_gate and c_source = 0 move no charge
    move = {"v_tail": lambda t: dip(t, FALLS[0] + 50e-12, 0.01)}
    weights = {w: move for w in bench_post.TAIL_WEIGHTS}
    record(tmp_path, {**weights, "vbc": lambda t: dip(t, FALLS[0] + 50e-12, 0.01)}, c_tail=20 * FC, c_source=0.0)
    assert bench_post.main(["driver_cell", "--folder", str(tmp_path)]) == 0
    assert charge(capsys) == pytest.approx(0, abs=1e-6)
    # the source node alone 10 mV down on cds = -30 fF: 0.3 fC
    record(tmp_path, {"2": {"v_source": lambda t: dip(t, FALLS[1] + 50e-12, 0.01)}})
    assert bench_post.main(["driver_cell", "--folder", str(tmp_path)]) == 0
    assert charge(capsys) == pytest.approx(0.3, rel=1e-3)


def test_a_pulse_before_the_edge_moves_the_steady_current_not_the_charge(tmp_path, capsys):
    # 1 fC spread over the 1 ns before CLK falls raises the steady current by 1 uA; 3 ns after it read 3 fC below
    record(tmp_path, {"8": {"ids": lambda t: np.where((t > FALLS[1] - 1e-9) & (t < FALLS[1]), 1e-6, 0.0)}})
    assert bench_post.main(["driver_cell", "--folder", str(tmp_path)]) == 0
    assert charge(capsys) == pytest.approx(3.0, rel=0.02)


@pytest.mark.parametrize("small, large", [("0.5", "64"), ("64", "0.5")])
@pytest.mark.parametrize("first, second", [(0, 1), (1, 0)])
def test_the_worst_weight_and_edge_in_either_order(tmp_path, capsys, small, large, first, second):
    record(tmp_path, {small: {"ids": lambda t: pulse(t, FALLS[first] + 50e-12, 0.4 * FC)},
                      large: {"ids": lambda t: pulse(t, FALLS[second] + 50e-12, 1.7 * FC)}})
    assert bench_post.main(["driver_cell", "--folder", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    worst = [line for line in out.splitlines() if line.startswith("# worst: ")]
    assert worst == [f"# worst: {large} LSB at {FALLS[second] * 1e9:.3f} ns"]
    assert float(out.split("extra_charge_fc = ")[1]) == pytest.approx(1.7, rel=1e-3)


def test_a_missing_record_fails(tmp_path, capsys):
    (tmp_path / "run.log").write_text("")
    assert bench_post.main(["driver_cell", "--folder", str(tmp_path)]) == 1
    assert "extra_charge_fc" not in capsys.readouterr().out


def test_a_garbled_record_fails(tmp_path, capsys):
    (tmp_path / "tail.dat").write_text((ROOT / "tests/cases/tail_garbled.dat").read_text())
    (tmp_path / "run.log").write_text("")
    assert bench_post.main(["driver_cell", "--folder", str(tmp_path)]) == 1
    assert "not a line of numbers" in capsys.readouterr().err


def test_a_record_short_of_a_weight_or_of_an_edge_fails(tmp_path, capsys):
    t = record(tmp_path)
    data = np.loadtxt(tmp_path / "tail.dat")
    np.savetxt(tmp_path / "tail.dat", data[:, :-12], fmt="%.12e")
    assert bench_post.main(["driver_cell", "--folder", str(tmp_path)]) == 1
    # the record stops before the second edge's window ends
    record(tmp_path)
    data = np.loadtxt(tmp_path / "tail.dat")
    np.savetxt(tmp_path / "tail.dat", data[t < 35e-9], fmt="%.12e")
    assert bench_post.main(["driver_cell", "--folder", str(tmp_path)]) == 1
    assert "extra_charge_fc" not in capsys.readouterr().out


def test_excess_charge_splits_a_current_at_its_crossings():
    t = np.arange(0, 4e-9 + DT / 2, DT)
    # steady 1 uA, then +2 uA for 1 ns and -1 uA for 2 ns: 2 fC above, 2 fC below
    i = 1e-6 + np.where((t > 1.2e-9) & (t <= 2.2e-9), 2e-6, 0.0) - np.where((t > 2.2e-9) & (t <= 4e-9), 1e-6, 0.0)
    above, below = measure.excess_charge(t, i, 1e-9, 1e-9, 3e-9)
    assert above == pytest.approx(2e-15, rel=0.02)
    assert below == pytest.approx(1.8e-15, rel=0.02)
    with pytest.raises(ValueError):
        measure.excess_charge(t, i, 0.5e-9, 1e-9, 3e-9)
    with pytest.raises(ValueError):
        measure.excess_charge(t, np.where(t > 3e-9, np.nan, i), 1e-9, 1e-9, 2e-9)
