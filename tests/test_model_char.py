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


def write_ac(path, admittances, freq=model_char.AC_FREQ):
    path.write_text(" ".join(f"{freq:.12e} {y.real:.12e} {y.imag:.12e}" for y in admittances) + "\n")


def test_ac_rows_give_each_cells_capacitance_and_slope_on_and_off(tmp_path):
    names = ["a", "b"]
    w = 2 * np.pi * model_char.AC_FREQ
    # on: a 30 fF falling 0.2 fF a mV, b 1 fF flat; off: a 18 fF, b 0.8 fF, both flat; load 0.5 fF a side
    for k, step in enumerate(model_char.AC_STEPS):
        write_ac(tmp_path / f"cells_acp{k}.dat", [1j * w * (30e-15 - 0.2e-12 * step) + 1e-6, 1j * w * 1e-15,
                                                  -1j * w * 0.5e-15])
        write_ac(tmp_path / f"cells_acn{k}.dat", [1j * w * 18e-15, 1j * w * 0.8e-15, -1j * w * 0.5e-15])
    caps, loads = model_char.capacitances(tmp_path, names)
    assert caps["a"] == pytest.approx((30e-15, 18e-15, -0.2e-12, 0.0), abs=1e-20)
    assert caps["b"] == pytest.approx((1e-15, 0.8e-15, 0.0, 0.0), abs=1e-20)
    assert loads == pytest.approx([0.5e-15, 0.5e-15])


def test_ac_rows_garbled_short_or_at_another_frequency_fail(tmp_path):
    w = 2 * np.pi * model_char.AC_FREQ
    path = tmp_path / "ac.dat"
    write_ac(path, [1j * w * 1e-15, 1j * w * 2e-15])
    assert model_char.read_ac(path, 2) == pytest.approx([1j * w * 1e-15, 1j * w * 2e-15])
    with pytest.raises(ValueError, match="one row of 3"):
        model_char.read_ac(path, 3)
    write_ac(path, [1j * w * 1e-15, 1j * w * 2e-15], freq=1e9)
    with pytest.raises(ValueError, match="not at"):
        model_char.read_ac(path, 2)
    path.write_text("1e8 nonsense 1e-6\n")
    with pytest.raises(ValueError, match="not a number"):
        model_char.read_ac(path, 1)
    with pytest.raises(OSError):
        model_char.read_ac(tmp_path / "missing.dat", 1)


def test_a_negative_capacitance_fails(tmp_path):
    w = 2 * np.pi * model_char.AC_FREQ
    for k in range(len(model_char.AC_STEPS)):
        write_ac(tmp_path / f"cells_acp{k}.dat", [-1j * w * 1e-15, -1j * w * 0.5e-15])
        write_ac(tmp_path / f"cells_acn{k}.dat", [1j * w * 1e-15, -1j * w * 0.5e-15])
    with pytest.raises(ValueError, match="negative capacitance on output p"):
        model_char.capacitances(tmp_path, ["a"])


def test_parameter_file_carries_every_cell_in_control_order():
    names = model_char.cell_names()
    cells = {n: (1e-6 * (k + 1), 1e-9) for k, n in enumerate(names)}
    # 39 cells: 5 fF on and 3 fF off each, 0.2 pF + 0.117 pF; 1 fF of load a side
    caps = {n: (5e-15, 3e-15, -1e-15, -0.1e-15) for n in names}
    edges = {w: {"delay": 1.5e-10, "ramp": 4e-11, "q_on": 1e-15, "q_off": -1e-15, "qv_on": 2e-14 * w,
                 "qv_off": -1e-14 * w} for w in model_char.WEIGHT_TAGS}
    text = model_char.parameters("tt", 3, 1.2, 1.09, cells, [100.0, 101.0], caps, [1e-15, 1e-15], edges, 0.8e-6)
    lines = [line.split() for line in text.splitlines() if line.startswith("cell ")]
    assert [line[1] for line in lines] == names
    assert float(lines[0][3]) == pytest.approx(1e-6) and float(lines[-1][3]) == pytest.approx(39e-6)
    assert [float(x) for x in lines[5][9:]] == pytest.approx([5e-15, 3e-15, -1e-15, -0.1e-15, 64 * 2e-14, -64 * 1e-14])
    assert len(lines[5]) == 15
    # one tau for both sides: the mean load on the mean capacitance, 1 pF of bench and 1 fF of load a side
    # fixed, (0.195 + 0.117) / 2 pF from the cells: 100.5 ohm on 1.157 pF
    assert "c_fixed_p 1.001e-12" in text and "c_fixed_n 1.001e-12" in text
    assert "tau_p 1.16278e-10" in text and "tau_n 1.16278e-10" in text and "t_wake 8e-07" in text
    assert "vdda" not in text  # the model takes VDDA from its pin
    assert "seed 3" in text and "mismatch seed 3" in text
    nominal = model_char.parameters("tt", "", 1.2, 1.09, cells, [100.0, 101.0], caps, [1e-15, 1e-15], edges, 0.8e-6)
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


def four_edges(q_on, q_off, voltages, delay=150e-12, width=40e-12, current=125e-6):
    """CLK falling at 23.5, 33.5, 43.5 and 53.5 ns; the cell moves to OUTP, back, to OUTP, back. q_on(u_take,
    u_lose) and q_off(...) give each edge's charges; voltages: (v_p, v_n) held around each fall."""
    t = np.arange(20e-9, 58e-9, DT)
    clk = np.where(((t - 21e-9) % 5e-9) < 2.5e-9, VDDD, 0.0)
    i_p, i_n = np.zeros_like(t), np.zeros_like(t)
    v_p, v_n = np.zeros_like(t), np.zeros_like(t)
    i_n[t <= 21.5e-9] = current
    for k, fall in enumerate((23.5e-9, 33.5e-9, 43.5e-9, 53.5e-9)):
        to_p = k % 2 == 0
        vp, vn = voltages[k]
        near = (t > fall - 2.5e-9) & (t <= fall + 2.5e-9)
        v_p[near], v_n[near] = vp, vn
        u_take, u_lose = (vp, vn) if to_p else (vn, vp)
        u_take, u_lose = u_take - 1.09, u_lose - 1.09
        on = current * ramp(t, fall + delay, width) + triangle(t, fall + delay + 2 * width, width,
                                                               q_on(u_take, u_lose))
        off = current * (1 - ramp(t, fall + delay, width)) + triangle(t, fall + delay + 2 * width, width,
                                                                      q_off(u_take, u_lose))
        window = (t > fall - 2e-9) & (t < fall + 9e-9)
        for side, wave in ((("p", on), ("n", off)) if to_p else (("n", on), ("p", off))):
            (i_p if side == "p" else i_n)[window] = wave[window]
    return t, clk, i_p, i_n, v_p, v_n


VOLTAGES = [(1.112, 1.087), (1.087, 1.112), (1.043, 1.156), (1.016, 1.182)]


def test_charge_slopes_recover_the_slope_with_the_outputs_difference():
    # unequal slopes of both signs on the two sides, so that a swapped voltage or side shows
    t, clk, i_p, i_n, v_p, v_n = four_edges(lambda ut, ul: -10e-15 + 60e-15 * (ut - ul),
                                            lambda ut, ul: 4e-15 - 25e-15 * (ut - ul), VOLTAGES)
    got = model_char.charge_slopes(t, clk, i_p, i_n, v_p, v_n, VDDD, 150e-12)
    assert got["q_on"] == pytest.approx(-10e-15, rel=0.01)
    assert got["qv_on"] == pytest.approx(60e-15, rel=0.02)
    assert got["q_off"] == pytest.approx(4e-15, rel=0.01)
    assert got["qv_off"] == pytest.approx(-25e-15, rel=0.02)


def test_charge_slopes_see_a_late_edge_as_charge_against_the_nominal_step():
    # every edge 8 ps later than the nominal delay: 125 uA x 8 ps = 1 fC less on the taking side, more on the losing
    t, clk, i_p, i_n, v_p, v_n = four_edges(lambda ut, ul: 0.0, lambda ut, ul: 0.0, VOLTAGES, delay=158e-12)
    got = model_char.charge_slopes(t, clk, i_p, i_n, v_p, v_n, VDDD, 150e-12)
    assert got["q_on"] == pytest.approx(-1e-15, rel=0.03) and got["q_off"] == pytest.approx(1e-15, rel=0.03)
    assert abs(got["qv_on"]) < 1e-16 and abs(got["qv_off"]) < 1e-16


def test_charge_slopes_without_the_split_fail():
    same = [(1.1, 1.09)] * 4
    t, clk, i_p, i_n, v_p, v_n = four_edges(lambda ut, ul: 0.0, lambda ut, ul: 0.0, same)
    with pytest.raises(ValueError, match="no voltage slope"):
        model_char.charge_slopes(t, clk, i_p, i_n, v_p, v_n, VDDD, 150e-12)


def test_edges_deck_splits_the_held_array_and_refuses_a_bench_without_it():
    text = model_char.edges_deck("h", "n", "s", model_char.EDGE_BENCH.read_text())
    lines = text.splitlines()
    assert "xcrn srn vbc 0 vdda outp outn 0 rivane_cell units=90" in lines
    assert "xcrm srm vbc gmp gmn outp outn 0 rivane_cell units=355" in lines
    assert any(l.startswith("xsrm srm vbn 0 0 sg13_lv_nmos w=532.5u l=10u ng=355 ") for l in lines)
    assert "vgmp gmp 0 pwl(0 0 3.8e-08 0 3.85e-08 {vdd})" in lines
    assert "tran 10p 58n" in lines and lines[-3].startswith("wrdata edges.dat")
    assert " v(outp) v(outn) v(dp05) v(dn05) " in lines[-3] and lines[-3].endswith("v(gpi29) v(gni29)")
    # every driver on its own PD line, released before the first clock; each of the 30 others with data and a cell
    assert sum(1 for l in lines if " rivane_driver " in l and l.split()[4] == "pdrv") == 39
    assert "vpdrv pdrv 0 pwl(0 {vdd} 3e-10 {vdd} 3.5e-10 0)" in lines
    assert "xi0 dat ck ckb pdrv gpi0 gni0 vddai vddd 0 rivane_driver units=64" in lines
    assert "xci0 si0 vbc2 gpi0 gni0 vq vq 0 rivane_cell units=64" in lines
    assert "xci29 si29 vbc2 gpi29 gni29 vq vq 0 rivane_cell units=0.5" in lines
    assert any(l.startswith("xsi29a si29 vbn2 mi29 0 sg13_lv_nmos w=1.5u") for l in lines)
    assert "xb2 iref2 pdin vbn2 vbc2 vdda 0 rivane_bias" in lines and "vq vq 0 {vdd-0.11}" in lines
    bench = model_char.EDGE_BENCH.read_text()
    with pytest.raises(ValueError, match="xsrn"):
        model_char.edges_deck("h", "n", "s", bench.replace("xsrn ", "xsrx "))
    with pytest.raises(ValueError, match="NG fingers"):
        model_char.edges_deck("h", "n", "s", bench.replace("units=445\nxsrn", "units=445\nxsrn").replace(
            "xcrn srn vbc 0 vdda outp outn 0 rivane_cell units=445", "xcrn srn vbc 0 vdda outp outn 0 rivane_cell units=300"))


# EACH CELL'S OWN DRIVER

def gate_pair(t, delay):
    """A driver's two outputs crossing upward (to OUTP) at delay after the CLK fall at 23.5 ns and downward after
    the fall at 33.5 ns, over 20 ps."""
    up = np.clip((t - 23.5e-9 - delay) / 20e-12 + 0.5, 0, 1)
    down = np.clip((t - 33.5e-9 - delay) / 20e-12 + 0.5, 0, 1)
    gp = VDDD * (up - down)
    return gp, VDDD - gp


def offsets_case(order=1, drop=None, extra=None):
    t = np.arange(20e-9, 38e-9, DT)
    clk = np.where(((t - 21e-9) % 5e-9) < 2.5e-9, VDDD, 0.0)
    measured = {w: gate_pair(t, 100e-12) for w in model_char.WEIGHT_TAGS}
    units = [64.0] * 13 + [16.0, 8.0, 8.0, 4.0, 4.0, 4.0, 2.0, 2.0, 2.0, 2.0, 1.0, 1.0, 1.0, 1.0, 0.5, 0.5, 0.5]
    # the unary drivers 1 to 13 ps late, the rest 0.5 ps early
    delays = [100e-12 + (k + 1) * 1e-12 if u == 64 else 99.5e-12 for k, u in enumerate(units)]
    others = [(u, *gate_pair(t, d)) for u, d in zip(units, delays)]
    unary = others[:13][::order]
    others = unary + others[13:]
    if drop is not None:
        del others[drop]
    if extra is not None:
        others.append((extra, *gate_pair(t, 100e-12)))
    return model_char.driver_offsets(t, clk, measured, others, VDDD)


@pytest.mark.parametrize("order", [1, -1])
def test_each_cell_takes_its_own_drivers_delay_in_the_benchs_order(order):
    got = offsets_case(order)
    assert len(got) == 39 and got["u1"] == 0.0 and got["b5"] == 0.0 and got["anc"] == 0.0
    # u2..u14 take the unary drivers in the bench's order
    late = [got[f"u{j}"] * 1e12 for j in range(2, 15)]
    assert late == pytest.approx(list(range(1, 14))[::order], abs=0.05)
    # the first cell of each other weight has the measured driver; the rest are 0.5 ps early
    assert got["b4"] == 0.0 and got["v5_3"] * 1e12 == pytest.approx(-0.5, abs=0.05)
    assert got["b0"] == 0.0 and got["v1_3"] * 1e12 == pytest.approx(-0.5, abs=0.05)
    assert got["v0_3"] == 0.0 and got["v3_0"] * 1e12 == pytest.approx(-0.5, abs=0.05)


def test_a_missing_or_spare_driver_and_a_driver_that_never_switches_fail():
    with pytest.raises(ValueError, match="no driver of its own for cell v5_1 of 4 LSB"):
        offsets_case(drop=16)
    with pytest.raises(ValueError, match="left over"):
        offsets_case(extra=4.0)
    t = np.arange(20e-9, 38e-9, DT)
    clk = np.where(((t - 21e-9) % 5e-9) < 2.5e-9, VDDD, 0.0)
    with pytest.raises(ValueError, match="crossing"):
        model_char.gate_crossing(t, clk, np.full_like(t, VDDD), np.zeros_like(t), 23e-9, VDDD, True)
