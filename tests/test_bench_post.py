"""The bench figures computed from synthetic run folders with known answers."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import bench_post  # noqa: E402
import rivane_table  # noqa: E402
import stimulus  # noqa: E402

TABLE = rivane_table.build_table()


def write(folder, name, t, v):
    np.savetxt(folder / name, np.column_stack((t, v)), fmt="%.12e")


def figures(capsys):
    out = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines()}


def test_wakeup_times_an_exponential_to_one_lsb(tmp_path, capsys):
    release = stimulus.WAKE_PD_CYCLES * stimulus.PERIOD
    t = np.linspace(0, release + 1.5e-6, 20001)
    tau = 50e-9
    v = np.where(t < release, 0.0, -0.2 * (1 - np.exp(-(t - release) / tau)))
    write(tmp_path, "wake.dat", t, v)
    bench_post.wakeup(tmp_path)
    expected = tau * np.log(0.2 / bench_post.LSB_VOLTS)
    assert figures(capsys)["t_wake_us"] == pytest.approx(expected * 1e6, rel=0.01)


@pytest.mark.parametrize("start, end", [(0.185, 0.185), (0.0, 0.0), (0.2, -0.2)])
def test_wakeup_refuses_a_record_without_a_wake_up(tmp_path, start, end):
    t = np.linspace(0, 1.5e-6, 1001)
    write(tmp_path, "wake.dat", t, np.linspace(start, end, t.size))
    with pytest.raises(ValueError):
        bench_post.wakeup(tmp_path)


def tone_record(gain, offset, glitch_cycle=None):
    """Held levels of the table for the tone, on the bench's timing, as the deck would write them."""
    cycles = list(range(stimulus.judged_cycles("tone")[-1] + 3))
    points_t, points_v = [], []
    for cycle in cycles:
        level = rivane_table.outp_level(stimulus.phase_at(cycle, "tone"), TABLE) - 511.5
        if cycle == glitch_cycle:
            level += 5
        start = (cycle + 1.5) * stimulus.PERIOD + 0.3e-9
        points_t += [start, start + 0.1e-9]
        points_v += [points_v[-1] if points_v else 0.0, gain * level + offset]
    return np.array(points_t), np.array(points_v)


def test_tone_of_the_table_levels_has_no_sample_error(tmp_path, capsys):
    t, v = tone_record(-0.391e-3, 1e-3)
    write(tmp_path, "tone.dat", t, v)
    bench_post.tone(tmp_path)
    values = figures(capsys)
    assert values["sample_error_lsb"] < 1e-6
    assert values["vpp_diff"] == pytest.approx(0.4, rel=0.03)
    assert values["sfdr_dbc"] > 60


def test_tone_finds_one_wrong_sample(tmp_path, capsys):
    judged = stimulus.judged_cycles("tone")
    t, v = tone_record(0.391e-3, 0.0, glitch_cycle=judged[40])
    write(tmp_path, "tone.dat", t, v)
    bench_post.tone(tmp_path)
    assert figures(capsys)["sample_error_lsb"] == pytest.approx(5, rel=0.05)


def test_power_figure_needs_its_supply_file(tmp_path):
    with pytest.raises(OSError):
        bench_post.power(tmp_path)


def test_a_fallback_operating_point_fails_the_run(tmp_path):
    (tmp_path / "run.log").write_text("Note: Starting source stepping\nNote: Transient op started\n")
    with pytest.raises(ValueError):
        bench_post.operating_point_converged(tmp_path)
    (tmp_path / "run.log").write_text("Note: Dynamic gmin stepping completed\n")
    bench_post.operating_point_converged(tmp_path)


def test_an_aborted_transient_fails_the_run(tmp_path, capsys):
    # ngspice leaves its measures at zero after an abort, as the pd bench met at VDDD 1.08 V
    (tmp_path / "run.log").write_text(
        'doAnalyses: TRAN:  Timestep too small; time = 1.075e-07, timestep = 6.25e-21: trouble with node "iref_low"\n'
        "tran simulation(s) aborted\nivdda_ua = -0\n")
    with pytest.raises(ValueError):
        bench_post.transient_ran_through(tmp_path)
    assert bench_post.main(["pd", "--folder", str(tmp_path)]) == 1
    assert "did not run through" in capsys.readouterr().err
    (tmp_path / "run.log").write_text("No. of Data Rows : 12003\nivdda_ua = 2.1\n")
    bench_post.transient_ran_through(tmp_path)
    assert bench_post.main(["pd", "--folder", str(tmp_path)]) == 0


def test_the_command_line_fails_without_a_log(tmp_path, capsys):
    assert bench_post.main(["pd", "--folder", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""
