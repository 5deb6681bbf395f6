"""Known answers for the model's characterisation (tools/model_char.py): delay, ramp and charge of an edge, the
DC sweep's currents and conductances, and the AC print."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import model_char  # noqa: E402

DT = 1e-12
VDDD = 1.2


def ramp(t, centre, width):
    return np.clip((t - centre) / width + 0.5, 0.0, 1.0)


def triangle(t, centre, base, area):
    return np.clip(1 - np.abs(t - centre) / (base / 2), 0, None) * 2 * area / base


def edge_pair(delay_on, delay_off, width, current, q_on, q_off):
    """CLK falling at 23.5 and 33.5 ns; a cell moving to OUTP at the first fall and back at the second. The charges
    come as triangles two ramp widths after each side's 50% point, so that they leave that point where it is."""
    t = np.arange(20e-9, 38e-9, DT)
    clk = np.where(((t - 21e-9) % 5e-9) < 2.5e-9, VDDD, 0.0)
    i_p = np.zeros_like(t)
    i_n = np.zeros_like(t)
    for fall, take, lose in ((23.5e-9, "p", "n"), (33.5e-9, "n", "p")):
        on = current * ramp(t, fall + delay_on, width) + triangle(t, fall + delay_on + 2 * width, width, q_on)
        off = current * (1 - ramp(t, fall + delay_off, width)) + triangle(t, fall + delay_off + 2 * width, width, q_off)
        window = (t > fall - 2e-9) & (t < fall + 9e-9)
        for side, wave in ((take, on), (lose, off)):
            target = i_p if side == "p" else i_n
            target[window] = wave[window]
    # before the first fall the cell sits on OUTN
    first = t <= 23.5e-9 - 2e-9
    i_n[first] = current
    return t, clk, i_p, i_n


def test_delay_ramp_and_charge_of_a_known_edge():
    t, clk, i_p, i_n = edge_pair(150e-12, 150e-12, 40e-12, 125e-6, 2e-15, -1e-15)
    f = model_char.weight_figures(t, clk, i_p, i_n, VDDD)
    assert f["delay"] == pytest.approx(150e-12, abs=1.5e-12)
    assert f["ramp"] == pytest.approx(40e-12, rel=0.05)
    assert f["q_on"] == pytest.approx(2e-15, rel=0.02)
    assert f["q_off"] == pytest.approx(-1e-15, rel=0.02)
    assert f["delay_spread"] == pytest.approx(0, abs=2e-12)


def test_make_before_break_shows_as_charge_on_the_side_that_lets_go_late():
    # the losing side lets go 20 ps after the taking side takes: its delay sits between, and the losing side keeps
    # 125 uA x 10 ps more than an ideal step at the mean, the taking side 10 ps less
    t, clk, i_p, i_n = edge_pair(140e-12, 160e-12, 40e-12, 125e-6, 0.0, 0.0)
    f = model_char.weight_figures(t, clk, i_p, i_n, VDDD)
    assert f["delay"] == pytest.approx(150e-12, abs=1.5e-12)
    assert f["q_on"] == pytest.approx(125e-6 * 10e-12, rel=0.03)
    assert f["q_off"] == pytest.approx(125e-6 * 10e-12, rel=0.03)
    assert f["delay_spread"] == pytest.approx(20e-12, abs=2e-12)


def test_sides_swapped_give_the_wrong_way_error():
    t, clk, i_p, i_n = edge_pair(150e-12, 150e-12, 40e-12, 125e-6, 0.0, 0.0)
    with pytest.raises(ValueError, match="wrong way"):
        model_char.weight_figures(t, clk, i_n, i_p, VDDD)


def test_no_clock_edge_fails():
    t, clk, i_p, i_n = edge_pair(150e-12, 150e-12, 40e-12, 125e-6, 0.0, 0.0)
    with pytest.raises(ValueError, match="crossing"):
        model_char.weight_figures(t, np.full_like(clk, VDDD), i_p, i_n, VDDD)


def write_dc(path, currents, slope, load_currents):
    vref = 1.09
    rows = []
    for v in (vref - 0.05, vref, vref + 0.05):
        row = []
        for i in currents:
            row += [v, i + slope * (v - vref)]
        for i in load_currents:
            row += [v, i]
        rows.append(" ".join(f"{x:.12e}" for x in row))
    path.write_text("\n".join(rows) + "\n")


def test_cells_dc_reads_currents_conductance_and_load(tmp_path):
    names = ["a", "b"]
    write_dc(tmp_path / "dc.dat", [125e-6, 1e-6], 3e-8, [1e-3, 0.99e-3])
    cells, loads = model_char.read_cells_dc(tmp_path / "dc.dat", names)
    assert cells["a"][0] == pytest.approx(125e-6)
    assert cells["b"][0] == pytest.approx(1e-6)
    assert cells["a"][1] == pytest.approx(3e-8, rel=1e-6)
    assert loads == pytest.approx([100.0, 0.1 / 0.99e-3])


def test_cells_dc_with_a_dead_cell_or_a_missing_vector_fails(tmp_path):
    write_dc(tmp_path / "dc.dat", [125e-6, 0.0], 0.0, [1e-3, 1e-3])
    with pytest.raises(ValueError, match="cell b"):
        model_char.read_cells_dc(tmp_path / "dc.dat", ["a", "b"])
    write_dc(tmp_path / "dc.dat", [125e-6], 0.0, [1e-3, 1e-3])
    with pytest.raises(ValueError, match="vectors"):
        model_char.read_cells_dc(tmp_path / "dc.dat", ["a", "b"])


def test_ac_print_is_read_by_name(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text("imag(yp) = -3.4e-04\nreal(ylp) = -9.9e-03\nimag(ylp) = -2.8e-07\n")
    assert model_char.read_ac(path, ["imag(yp)", "real(ylp)", "imag(ylp)"]) == [-3.4e-4, -9.9e-3, -2.8e-7]
    path.write_text("imag(yp) = -3.4e-04\nreal(ylp) = nonsense\n")
    with pytest.raises(ValueError):
        model_char.read_ac(path, ["imag(yp)", "real(ylp)", "imag(ylp)"])
    path.write_text("imag(yp) = -3.4e-04\n")
    with pytest.raises(ValueError, match="no value"):
        model_char.read_ac(path, ["imag(yp)", "real(ylp)"])


def test_parameter_file_carries_every_cell_in_control_order():
    names = model_char.cell_names()
    cells = {n: (1e-6 * (k + 1), 1e-9) for k, n in enumerate(names)}
    edges = {w: {"delay": 1.5e-10, "ramp": 4e-11, "q_on": 1e-15, "q_off": -1e-15} for w in model_char.WEIGHT_TAGS}
    text = model_char.parameters("tt", 3, 1.2, 1.09, cells, [100.0, 101.0], [1.4e-12, 1.4e-12], edges, 0.8e-6)
    lines = [line.split() for line in text.splitlines() if line.startswith("cell ")]
    assert [line[1] for line in lines] == names
    assert float(lines[0][3]) == pytest.approx(1e-6) and float(lines[-1][3]) == pytest.approx(39e-6)
    # one tau for both sides: the mean load on the mean capacitance
    assert "tau_p 1.407e-10" in text and "tau_n 1.407e-10" in text and "t_wake 8e-07" in text
    assert "vdda" not in text  # the model takes VDDA from its pin
    assert "seed 3" in text and "mismatch seed 3" in text
    nominal = model_char.parameters("tt", "", 1.2, 1.09, cells, [100.0, 101.0], [1.4e-12, 1.4e-12], edges, 0.8e-6)
    assert "seed" not in nominal and "no mismatch" in nominal  # a run without mismatch has no seed to write


def test_wake_time_is_read_in_seconds(tmp_path):
    path = tmp_path / "wake.log"
    path.write_text("t_wake_13_us = 1.1\nt_wake_us = 0.85\n")
    assert model_char.read_wake(path) == pytest.approx(0.85e-6)
    path.write_text("t_wake_us = 0\n")
    with pytest.raises(ValueError, match="wake-up time"):
        model_char.read_wake(path)
    path.write_text("t_wake_13_us = 1.1\n")
    with pytest.raises(ValueError, match="no t_wake_us"):
        model_char.read_wake(path)


def test_signoff_run_reads_the_environment(monkeypatch, tmp_path):
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "h.spice"), ("SIGNOFF_NETLIST", "c.spice"),
                        ("SIGNOFF_CORNER", "ss_cold"), ("SIGNOFF_SEED", "7"), ("SIGNOFF_VDD", "1.08"),
                        ("SIGNOFF_VDDD", "1.32")):
        monkeypatch.setenv(name, value)
    run = model_char.signoff_run()
    assert run == {"folder": tmp_path, "header": "h.spice", "netlist": "c.spice", "corner": "ss_cold", "seed": "7",
                   "vdd": 1.08, "vddd": 1.32}
    monkeypatch.setenv("SIGNOFF_SEED", "")
    monkeypatch.delenv("SIGNOFF_VDDD")
    run = model_char.signoff_run()
    assert run["seed"] == "" and run["vddd"] == 1.08  # no mismatch; VDDD follows VDDA when the corner sets none
    monkeypatch.delenv("SIGNOFF_VDD")
    with pytest.raises(KeyError):
        model_char.signoff_run()
