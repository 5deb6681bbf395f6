"""The tone at other phase increments: stimulus, figures and the record, on inputs with known answers."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import bench_post  # noqa: E402
import rivane_table  # noqa: E402
import stimulus  # noqa: E402
import tones  # noqa: E402

TABLE = rivane_table.build_table()


@pytest.mark.parametrize("ftw, cycles", [(8, 1), (24, 3), (56, 7), (136, 17), (200, 25), (504, 63)])
def test_tone_cycles_of_coherent_increments(ftw, cycles):
    assert stimulus.tone_cycles(ftw) == cycles


@pytest.mark.parametrize("ftw", [0, 16, 48, 20, 57, 512, 520, 24.5])
def test_tone_cycles_refuses_an_incoherent_increment(ftw):
    with pytest.raises(ValueError):
        stimulus.tone_cycles(ftw)


def test_default_tone_file_is_the_ftw_56_file(tmp_path):
    stimulus.write("tone", tmp_path / "a.txt")
    stimulus.write("tone", tmp_path / "b.txt", ftw=56)
    assert (tmp_path / "a.txt").read_bytes() == (tmp_path / "b.txt").read_bytes()


def test_tone_at_200_steps_its_phase_by_200():
    first = stimulus.FIRST_PHASE_CYCLE
    phases = [stimulus.phase_at(first + k, "tone", ftw=200) for k in range(7)]
    assert phases == [0, 200, 400, 600, 800, 1000, 176]
    assert stimulus.phase_at(first + 5, "sweep", ftw=200) == stimulus.phase_at(first + 5, "sweep")


def tone_record(ftw, gain=0.391e-3, glitch=None):
    """Held table levels of the tone at ftw on the bench's timing, as the deck writes them."""
    points_t, points_v = [], []
    for cycle in range(stimulus.judged_cycles("tone")[-1] + 3):
        level = rivane_table.outp_level(stimulus.phase_at(cycle, "tone", ftw=ftw), TABLE) - 511.5
        if cycle == glitch:
            level += 5
        start = (cycle + 1.5) * stimulus.PERIOD + 0.3e-9
        points_t += [start, start + 0.1e-9]
        points_v += [points_v[-1] if points_v else 0.0, gain * level]
    return np.column_stack((points_t, points_v))


def figures(capsys):
    out = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines()}


@pytest.mark.parametrize("ftw", [24, 136, 200])
def test_tone_post_finds_the_fundamental_at_another_increment(tmp_path, capsys, ftw):
    np.savetxt(tmp_path / "tone.dat", tone_record(ftw), fmt="%.12e")
    bench_post.tone(tmp_path, ftw)
    values = figures(capsys)
    # held samples: the fundamental is the 0.4 V sine times sinc(pi f / fs)
    x = np.pi * stimulus.tone_cycles(ftw) / stimulus.TONE_SAMPLES
    assert values["vpp_diff"] == pytest.approx(0.4 * np.sin(x) / x, rel=0.01)
    assert values["sample_error_lsb"] < 1e-6
    assert values["sfdr_dbc"] > 60


def test_tone_post_at_the_wrong_increment_fails_its_figures(tmp_path, capsys):
    np.savetxt(tmp_path / "tone.dat", tone_record(136), fmt="%.12e")
    bench_post.tone(tmp_path, 56)
    values = figures(capsys)
    assert values["sfdr_dbc"] < 0
    assert values["sample_error_lsb"] > 100


def test_tone_post_finds_one_wrong_sample_at_another_increment(tmp_path, capsys):
    np.savetxt(tmp_path / "tone.dat", tone_record(200, glitch=stimulus.judged_cycles("tone")[30]), fmt="%.12e")
    bench_post.tone(tmp_path, 200)
    assert figures(capsys)["sample_error_lsb"] == pytest.approx(5, rel=0.05)


def test_tone_command_line_fails_without_a_record_or_with_a_bad_increment(tmp_path, capsys):
    (tmp_path / "run.log").write_text("Note: Dynamic gmin stepping completed\n")
    assert bench_post.main(["tone", "--ftw", "136", "--folder", str(tmp_path)]) == 1
    np.savetxt(tmp_path / "tone.dat", tone_record(136), fmt="%.12e")
    assert bench_post.main(["tone", "--ftw", "48", "--folder", str(tmp_path)]) == 1
    assert bench_post.main(["tone", "--ftw", "136", "--folder", str(tmp_path)]) == 0
    assert figures(capsys)["sfdr_dbc"] > 60
    with pytest.raises(SystemExit):
        bench_post.main(["wakeup", "--ftw", "136", "--folder", str(tmp_path)])


def test_tone_deck_reads_its_stimulus_and_includes_from_build():
    text = (ROOT / tones.DECK).read_text()
    deck = tones.tone_deck(text, 200, "build/tones/stim/tone_ftw200.txt", "build/tones")
    assert deck.splitlines()[0].startswith("rivane tone bench: FTW 200,")
    assert 'input_file="$ROOT/build/tones/stim/tone_ftw200.txt"' in deck
    assert ".include ../../benches/macro_bench.spice" in deck
    assert ".include ../../spice/rivane_decode_rtl.spice" in deck
    assert [l for l in deck.splitlines() if l.startswith(".option")] == \
        [l for l in text.splitlines() if l.startswith(".option")]
    with pytest.raises(ValueError):
        tones.tone_deck(text.replace(".model stimulus", "* no stimulus"), 200, "s.txt", "build/tones")
    with pytest.raises(ValueError):
        tones.tone_deck(text, 48, "s.txt", "build/tones")


def test_parse_run_takes_the_figures():
    output = ("tone_ftw136 tt: ivdda_avg=-0.0028, ivddd_avg=-3.9e-05, ivdda_ma=2.8, sfdr_dbc=64.25, vpp_diff=0.41, "
              "sample_error_lsb=0.0312\nNot a sign-off.\n")
    figures, failure = tones.parse_run(output, "Note: Dynamic gmin stepping completed\n")
    assert failure == ""
    assert figures == {"sfdr_dbc": 64.25, "vpp_diff": 0.41, "sample_error_lsb": 0.0312}


def test_parse_run_records_a_stop_with_its_time():
    log = "doAnalyses: TRAN:  Timestep too small; time = 7.61234e-08, timestep = 1.25e-22: trouble with node \"x\"\n"
    figures, failure = tones.parse_run("sfdr_dbc = 60\n", log)
    assert figures == {}
    assert failure == "timestep too small at 76.12 ns"


def test_parse_run_records_a_missing_figure():
    figures, failure = tones.parse_run("sfdr_dbc = 60\nvpp_diff = 0.4\nerror: tone.dat: no data\n", "")
    assert figures == {}
    assert failure.startswith("no figure (sample_error_lsb)")


def test_record_lists_failures_and_says_it_is_generated():
    results = [{"ftw": 200, "condition": "ss_cold", "figures": {}, "failure": "timestep too small at 511.00 ns",
                "wall": 300.0, "command": "signoff sim c tone_ftw200 --corner ss_cold",
                "netlists": "schematic, rivane_unit_array extracted"},
               {"ftw": 24, "condition": "tt", "figures": {"sfdr_dbc": 70.0, "vpp_diff": 0.4, "sample_error_lsb": 0.02},
                "failure": "", "wall": 600.0, "command": "signoff sim c tone_ftw24 --corner tt",
                "netlists": "schematic, rivane_unit_array extracted"}]
    text = tones.record(results, "2026-12-22 18:00 UTC", 3)
    assert "Generated by `tools/tones.py`" in text.splitlines()[2]
    assert "netlists: schematic, rivane_unit_array extracted;" in text
    assert "| 200 | 39.06 | ss_cold" in text and "timestep too small at 511.00 ns" in text
    assert "| 24 | 4.69 | tt, VDDA 1.2 V" in text and "| 70.0 | 0.400 | 0.0200 | - | - | 600 | ran through |" in text


def test_parse_run_finds_a_stop_in_signoffs_output_alone():
    output = ("tone_ftw88 tt vdd=1.32: ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.26061e-07, "
              "timestep = 1.25e-22: cause unrecorded., tran simulation(s) aborted\n")
    assert tones.parse_run(output, "") == ({}, "timestep too small at 126.06 ns")


def test_render_reads_the_runs_folder(tmp_path, monkeypatch):
    monkeypatch.setattr(tones, "ROOT", tmp_path)
    runs = tmp_path / "w" / "runs"
    done = runs / "ftw200_ss_cold"
    (done / "spec" / "tone_ftw200" / "ss_cold").mkdir(parents=True)
    (done / ".signoff").write_text("")
    (done / "spec" / "tone_ftw200" / "ss_cold" / "run.log").write_text("")
    (runs / "ftw200_ss_cold.out").write_text("tone_ftw200 ss_cold: sfdr_dbc=59.0, vpp_diff=0.287, "
                                             "sample_error_lsb=0.0791\n")
    (runs / "ftw24_tt").mkdir()
    (runs / "ftw24_tt" / ".signoff").write_text("")
    assert tones.main(["--ftw", "24", "56", "--cold-ftw", "200", "--work", "w", "--out", "t.md", "--render"]) == 1
    text = (tmp_path / "t.md").read_text()
    assert "| 200 | 39.06 | ss_cold, VDDA 1.08 V, VDDD 1.08 V, -20 C | 59.0 | 0.287 | 0.0791 |" in text
    assert "ran through" in text
    assert "| 24 | 4.69 | tt, VDDA 1.2 V, VDDD 1.2 V, 27 C | - | - | - | - | - | 0 | not finished" in text
    assert "| 56 | 10.94 | tt, VDDA 1.2 V, VDDD 1.2 V, 27 C | - | - | - | - | - | 0 | not run |" in text
    assert not (tmp_path / "w" / "tones.toml").exists()


def test_render_without_runs_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(tones, "ROOT", tmp_path)
    assert tones.main(["--work", "w", "--out", "t.md", "--render"]) == 1
    assert not (tmp_path / "t.md").exists()


def model_run_folder(runs, condition, corner, text):
    folder = runs / f"model_{condition}" / "spec" / "model" / corner / "model"
    folder.mkdir(parents=True)
    (runs / f"model_{condition}" / ".signoff").write_text("")
    (folder / "sfdr.txt").write_text(text)
    (runs / f"model_{condition}.out").write_text("model: sfdr_min_dbc=60\n")


def test_record_puts_the_model_beside_the_transistors_with_the_signed_difference():
    results = [{"ftw": 200, "condition": "tt", "figures": {"sfdr_dbc": 60.6, "vpp_diff": 0.377, "sample_error_lsb": 0.095},
                "failure": "", "wall": 1500.0, "command": "signoff sim c tone_ftw200 --corner tt", "netlists": "schematic"},
               {"ftw": 88, "condition": "tt", "figures": {"sfdr_dbc": 63.9, "vpp_diff": 0.397, "sample_error_lsb": 0.081},
                "failure": "", "wall": 1500.0, "command": "signoff sim c tone_ftw88 --corner tt", "netlists": "schematic"}]
    # unequal differences of both signs, in both orders
    rows = tones.with_model(results, {"tt": ({200: 66.1, 88: 62.4}, "")})
    text = tones.record(rows, "2026-12-23 16:00 UTC", 3)
    assert "| 200 | 39.06 | tt, VDDA 1.2 V, VDDD 1.2 V, 27 C | 60.6 | 0.377 | 0.0950 | 66.1 | +5.5 |" in text
    assert "| 88 | 17.19 | tt, VDDA 1.2 V, VDDD 1.2 V, 27 C | 63.9 | 0.397 | 0.0810 | 62.4 | -1.5 |" in text
    assert "signoff sim signoff/rivane.toml model --corner tt --samples 0 -j 1 --out build/tones/runs/model_tt" in text


def test_a_model_without_the_increment_is_a_failure_not_a_blank():
    results = [{"ftw": 200, "condition": "tt", "figures": {"sfdr_dbc": 60.6}, "failure": "", "wall": 1.0,
                "command": "c", "netlists": "schematic"}]
    rows = tones.with_model(results, {"tt": ({88: 62.4}, "")})
    assert rows[0]["model"] is None and rows[0]["model_failure"] == "model: no increment 200"
    rows = tones.with_model(results, {})
    assert rows[0]["model_failure"] == "model not run"


def test_read_model_sfdr_takes_the_benchs_file_and_refuses_a_garbled_one(tmp_path):
    path = tmp_path / "sfdr.txt"
    path.write_text("# increment sfdr_dbc amplitude_v\n1 70.1 0.2\n200 66.1368 0.188434\n")
    assert tones.read_model_sfdr(path) == {1: 70.1, 200: 66.1368}
    for bad in ("200 66.1\n", "200 sixty 0.18\n", "200 66.1 0.18\n200 66.2 0.18\n", "# only a comment\n"):
        path.write_text(bad)
        with pytest.raises(ValueError):
            tones.read_model_sfdr(path)
    with pytest.raises(OSError):
        tones.read_model_sfdr(tmp_path / "missing.txt")


def test_render_keeps_the_previous_figures_of_runs_not_rerun_and_reads_the_model(tmp_path, monkeypatch):
    monkeypatch.setattr(tones, "ROOT", tmp_path)
    runs = tmp_path / "w" / "runs"
    done = runs / "ftw200_tt"
    (done / "spec" / "tone_ftw200" / "tt").mkdir(parents=True)
    (done / ".signoff").write_text("")
    (done / "spec" / "tone_ftw200" / "tt" / "run.log").write_text("")
    (runs / "ftw200_tt.out").write_text("tone_ftw200 tt: sfdr_dbc=60.5, vpp_diff=0.377, sample_error_lsb=0.0950\n")
    model_run_folder(runs, "tt", "tt", "200 64.0 0.19\n24 69.0 0.2\n")
    (tmp_path / "t.md").write_text(
        "Generated by `tools/tones.py` (`make tones`); do not edit. Run of 2026-12-23 00:21 UTC; netlists: x;\n"
        "| 24 | 4.69 | tt, VDDA 1.2 V, VDDD 1.2 V, 27 C | 71.0 | 0.401 | 0.1050 | 1356 | ran through |\n"
        "| 200 | 39.06 | tt, VDDA 1.2 V, VDDD 1.2 V, 27 C | 60.6 | 0.377 | 0.0950 | 1571 | ran through |\n")
    assert tones.main(["--ftw", "24", "200", "--cold-ftw", "--split-ftw", "--work", "w", "--out", "t.md",
                       "--render"]) == 1  # the tt_vdda132 runs and their model are missing
    text = (tmp_path / "t.md").read_text()
    assert ("| 24 | 4.69 | tt, VDDA 1.2 V, VDDD 1.2 V, 27 C | 71.0 | 0.401 | 0.1050 | 69.0 | -2.0 | 1356 | "
            "not rerun: the run of 2026-12-23 00:21 UTC |") in text
    # the kept rows bring the previous record's netlists; this run's folder holds none
    assert "netlists: unknown; x;" in text
    assert "| 200 | 39.06 | tt, VDDA 1.2 V, VDDD 1.2 V, 27 C | 60.5 | 0.377 | 0.0950 | 64.0 | +3.5 |" in text
    assert "| 24 | 4.69 | tt, VDDA 1.32 V, VDDD 1.2 V, 27 C | - | - | - | - | - | 0 | not run |" in text
    assert "tone_ftw24 --corner tt -j 1" not in text
