"""The datasheet's table and curves from a small sign-off run written in tests/cases/datasheet_*."""

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))
import datasheet  # noqa: E402

CONFIG = CASES / "datasheet_config.toml"
CORNERS = ["tt", "ss_cold", "ff_hot"]
RUN_NAME = "test run of 2026-01-02"


def make_run(tmp_path, extracted=True, model=True):
    """A run folder and a datasheet from the case files; returns (run, out)."""
    run, out = tmp_path / "run", tmp_path / "doc"
    (run / "spec").mkdir(parents=True)
    (run / "netlists").mkdir()
    (run / "netlists" / "rivane_cell.schematic.spice").write_text("")
    if extracted:
        (run / "netlists" / "rivane_unit_array.spice").write_text("")
    shutil.copy(CASES / "datasheet_values.csv", run / "spec" / "values.csv")
    shutil.copy(CASES / "datasheet_table.md", run / "spec" / "table.md")
    shutil.copy(CASES / "datasheet_report.json", run / "report.json")
    if model:
        for name in ("tt", "tt_sample_1", "tt_sample_2"):
            (run / "spec" / "model" / name / "model").mkdir(parents=True)
            shutil.copy(CASES / "datasheet_sfdr.txt", run / "spec" / "model" / name / "model" / "sfdr.txt")
    out.mkdir()
    shutil.copy(CASES / "datasheet_doc.md", out / "datasheet.md")
    return run, out


def generate(run, out, **options):
    return datasheet.generate(run, RUN_NAME, out, config=CONFIG, tones=CASES / "datasheet_tones.md", **options)


def table_line(text, name):
    lines = [line for line in text.splitlines() if f"| `{name}` |" in line]
    assert len(lines) == 1, name
    return [cell.strip() for cell in lines[0].strip()[1:-1].split("|")]


# LEAST, TYPICAL, GREATEST
@pytest.mark.parametrize("order", [1, -1])
def test_summary_picks_least_typical_and_greatest_in_either_order(order):
    values = [("ss_cold", "0.8904", 0.8904), ("tt", "0.887", 0.887), ("ff_hot", "0.8001", 0.8001)][::order]
    assert datasheet.summary(values) == (("0.8001", "ff_hot"), "0.887", ("0.8904", "ss_cold"))


def test_summary_has_no_typical_without_a_plain_tt_run():
    values = [("tt sample 1", "0.2", 0.2), ("tt temp=85", "0.1", 0.1)]
    assert datasheet.summary(values) == (("0.1", "tt temp=85"), None, ("0.2", "tt sample 1"))
    assert datasheet.summary([]) == (None, None, None)


def test_table_lines_hold_the_run_values(tmp_path):
    run, out = make_run(tmp_path)
    generate(run, out)
    text = (out / "datasheet.md").read_text()
    # values.csv lists sfdr_10m94 greatest first and deviation least last
    assert table_line(text, "sfdr_10m94")[2:] == [">= 50", "64.324 (ss_cold)", "66.757", "67.512 (ff_hot)", "dBc",
                                                  "extracted array", "met"]
    assert table_line(text, "deviation")[3:6] == ["0.8001 (ff_hot)", "0.887", "0.8904 (ss_cold)"]
    assert table_line(text, "offset_inl")[3:6] == ["0.111 (tt sample 3)", "", "0.2883 (tt sample 2)"]
    assert table_line(text, "rppd_swing")[2:6] == ["0.34 to 0.46", "0.36339 (ss_cold rsh_rppd=234)", "",
                                                   "0.44134 (ff_hot rsh_rppd=286)"]
    assert table_line(text, "tail_dip")[7:] == ["schematic", "not met"]
    assert table_line(text, "model_sfdr_40m")[3:] == ["", "", "", "dBc", "model",
                                                      "not measured in this run: there is no [[bench]] named model yet"]
    assert table_line(text, "pd_logic_leakage")[2] == "reported"
    assert table_line(text, "pd_logic_leakage")[8] == "not measured in this run; stretch row, gates nothing"
    assert table_line(text, "model_sfdr_nominal")[8] == "not measured in this run (the run has no such row)"
    assert RUN_NAME in text


# WHAT WAS SIMULATED
@pytest.mark.parametrize("bench, label", [
    ("model", "model"), ("agree", "model"),
    ("tone", "extracted array"), ("dcsweep", "extracted array"), ("offset_inl", "extracted array"),
    ("wakeup", "extracted array"), ("pd", "extracted array"), ("power", "extracted array"),
    ("headroom", "extracted array"), ("bias_wake", "extracted array"),
    ("driver_cell", "schematic"), ("driver_arrival", "schematic"), ("driver_pd", "schematic")])
def test_netlist_label_of_each_bench(bench, label):
    assert datasheet.netlist_of(bench) == label


def test_a_run_without_the_drawn_array_says_schematic(tmp_path):
    assert datasheet.netlist_of("tone", array_extracted=False) == "schematic"
    assert datasheet.netlist_of("model", array_extracted=False) == "model"
    run, out = make_run(tmp_path, extracted=False)
    generate(run, out)
    assert table_line((out / "datasheet.md").read_text(), "deviation")[7] == "schematic"


def test_an_unknown_bench_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.netlist_of("finger_match")


# THE DATASHEET AROUND THE TABLE
def outside(text):
    """The text with every generated block emptied."""
    for start, end in (datasheet.TABLE_MARKERS, datasheet.CURVE_MARKERS):
        head, rest = text.split(start)
        text = head + start + end + rest.split(end)[1]
    return text


def test_table_goes_between_the_markers_and_the_rest_is_kept(tmp_path):
    run, out = make_run(tmp_path)
    before = (out / "datasheet.md").read_text()
    generate(run, out)
    after = (out / "datasheet.md").read_text()
    assert outside(after) == outside(before)
    assert "an old table line" not in after and "an old curve line" not in after
    table = after.split(datasheet.TABLE_MARKERS[0])[1].split(datasheet.TABLE_MARKERS[1])[0]
    assert table.count("| `") == 8 and "| parameter | row | limit | min | typ | max |" in table
    curves = after.split(datasheet.CURVE_MARKERS[0])[1].split(datasheet.CURVE_MARKERS[1])[0]
    assert "![SFDR against output frequency](datasheet_sfdr_vs_frequency.png)" in curves
    generate(run, out)
    assert (out / "datasheet.md").read_text() == after


@pytest.mark.parametrize("marker", datasheet.TABLE_MARKERS + datasheet.CURVE_MARKERS)
def test_a_missing_marker_fails_and_writes_nothing(tmp_path, marker):
    run, out = make_run(tmp_path)
    text = (out / "datasheet.md").read_text().replace(marker, "")
    (out / "datasheet.md").write_text(text)
    with pytest.raises(datasheet.DatasheetError):
        generate(run, out)
    assert (out / "datasheet.md").read_text() == text
    assert not list(out.glob("*.png"))


# CURVES
def test_model_curve_takes_the_run_without_mismatch(tmp_path):
    run, _ = make_run(tmp_path)
    (run / "spec" / "model" / "tt_sample_1" / "model" / "sfdr.txt").write_text("7 50.0 0.2\n56 50.0 0.2\n200 50 0.2\n")
    series = datasheet.model_series(run, CORNERS)
    assert [(s["where"], s["kind"], s["increments"], s["sfdr"]) for s in series] == \
        [("tt", "no mismatch", [7, 56, 200], [66.1, 64.0, 58.5])]


@pytest.mark.parametrize("first, second", [("66.1 61.0", "62.0 63.0"), ("62.0 63.0", "66.1 61.0")])
def test_model_curve_without_a_plain_run_is_the_samples_worst(tmp_path, first, second):
    for name, pair in (("ss_cold_sample_1", first), ("ss_cold_sample_2", second)):
        a, b = pair.split()
        (tmp_path / "spec" / "model" / name / "model").mkdir(parents=True)
        (tmp_path / "spec" / "model" / name / "model" / "sfdr.txt").write_text(f"# head\n7 {a} 0.2\n56 {b} 0.2\n")
    (tmp_path / "spec" / "model" / "ss_cold_sample_3" / "model").mkdir(parents=True)
    [series] = datasheet.model_series(tmp_path, CORNERS)
    assert series["kind"] == "worst of 2 samples"
    assert series["sfdr"] == [62.0, 61.0]
    assert series["missing"] == ["ss_cold_sample_3"]


def test_no_model_folder_is_written_as_not_in_this_run(tmp_path):
    run, out = make_run(tmp_path, model=False)
    assert datasheet.model_series(run, CORNERS) is None
    generate(run, out)
    text = (out / "datasheet.md").read_text()
    assert "Model: not in this run" in text
    assert (out / datasheet.PLOTS["sfdr"]).stat().st_size > 1000


def test_the_plots_are_drawn_and_name_the_run(tmp_path):
    run, out = make_run(tmp_path)
    wake = run / "spec" / "wakeup"
    (wake / "tt").mkdir(parents=True)
    t = np.linspace(0, 1.03e-6, 400)
    v = -0.2 * (1 - np.exp(-np.maximum(t - 30e-9, 0) / 0.1e-6))
    np.savetxt(wake / "tt" / "wake.dat", np.column_stack((t, v)))
    (wake / "tt" / "post.log").write_text("wake_swing_v = -0.2\nt_wake_us = 0.6\n")
    (wake / "ss_cold").mkdir()
    (wake / "ss_cold" / "post.log").write_text("error: the operating point failed\n")
    generate(run, out)
    text = (out / "datasheet.md").read_text()
    for plot in datasheet.PLOTS.values():
        assert (out / plot).stat().st_size > 1000
        assert f"]({plot})" in text
    curves = text.split(datasheet.CURVE_MARKERS[0])[1]
    captions = [p for p in curves.split(datasheet.CURVE_MARKERS[1])[0].split("\n\n") if p.strip()[:1] not in "!"]
    assert len(captions) == 3 and all(RUN_NAME in p for p in captions)
    assert "tt 0.6 us; ss_cold no value (the operating point failed)" in curves
    assert "0.111 LSB (tt sample 3) to 0.2883 LSB (tt sample 2), against 0.5 LSB" in curves
    assert "2 of 3 runs gave a figure, 60.6 to 71.0 dBc" in curves
    assert "tt, no mismatch: least 58.5 dBc at 39.06 MHz (increment 200)" in curves


def test_a_run_without_wakeup_or_inl_says_so_and_drops_old_plots(tmp_path):
    run, out = make_run(tmp_path)
    text = (run / "spec" / "values.csv").read_text()
    (run / "spec" / "values.csv").write_text("".join(line + "\n" for line in text.splitlines()
                                                       if not line.startswith("offset_inl")))
    table = (run / "spec" / "table.md").read_text().replace(
        "| 0.2883 | LSB | tt sample 2 | 0.111 | 0.2883 | met on the schematic |", "|  | LSB |  |  |  | not measured |")
    (run / "spec" / "table.md").write_text(table)
    for plot in ("inl", "wakeup"):
        (out / datasheet.PLOTS[plot]).write_bytes(b"old")
    generate(run, out)
    curves = (out / "datasheet.md").read_text().split(datasheet.CURVE_MARKERS[0])[1]
    assert "Offset-DAC INL of each seed: not in this run" in curves
    assert "Wake-up waveform: not in this run (the run holds no wakeup bench)" in curves
    assert not (out / datasheet.PLOTS["inl"]).exists() and not (out / datasheet.PLOTS["wakeup"]).exists()


@pytest.mark.parametrize("name, where", [("tt", "tt"), ("tt_sample_12", "tt sample 12"),
                                         ("ff_hot_rsh_rppd_286", "ff_hot rsh_rppd=286"),
                                         ("ss_cold_temp_-20_vdd_1.08", "ss_cold temp=-20 vdd=1.08")])
def test_run_folder_names(name, where):
    assert datasheet.folder_where(name, CORNERS) == where


@pytest.mark.parametrize("name", ["slow", "tt_vdd", "tt_1.2"])
def test_a_garbled_run_folder_name_fails(name):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.folder_where(name, CORNERS)


def test_tones_record_is_read():
    run, netlists, points = datasheet.read_tones(CASES / "datasheet_tones.md")
    assert run == "2026-01-02 03:04 UTC" and "rivane_unit_array extracted" in netlists
    assert [(p[0], p[1], p[3]) for p in points] == [(24, 4.69, 71.0), (200, 39.06, 60.6), (200, 39.06, None)]


# MISSING AND GARBLED INPUTS
def test_sfdr_file_is_read_and_a_garbled_one_fails():
    assert datasheet.read_sfdr(CASES / "datasheet_sfdr.txt") == {7: 66.1, 56: 64.0, 200: 58.5}
    with pytest.raises(datasheet.DatasheetError, match=":3:"):
        datasheet.read_sfdr(CASES / "datasheet_sfdr_garbled.txt")


def test_a_missing_run_folder_fails(tmp_path):
    _, out = make_run(tmp_path)
    with pytest.raises(datasheet.DatasheetError, match="no such run folder"):
        generate(tmp_path / "nowhere", out)
    assert datasheet.main([str(tmp_path / "nowhere"), "--run", RUN_NAME, "--out", str(out),
                           "--config", str(CONFIG)]) == 1


@pytest.mark.parametrize("name", ["values.csv", "table.md"])
def test_a_missing_table_fails(tmp_path, name):
    run, out = make_run(tmp_path)
    (run / "spec" / name).unlink()
    with pytest.raises(datasheet.DatasheetError):
        generate(run, out)


def test_a_run_without_netlists_fails(tmp_path):
    run, out = make_run(tmp_path)
    shutil.rmtree(run / "netlists")
    with pytest.raises(datasheet.DatasheetError, match="netlists"):
        generate(run, out)


@pytest.mark.parametrize("old, new", [
    ("deviation,tt,0.887,", "deviation,tt,0.8.87,"),
    ("deviation,tt,0.887,LSB,schematic", "deviation,tt,0.887,LSB"),
    ("deviation,tt,", "deviation,typical,"),
    ("deviation,tt,0.887,LSB", "deviation,tt,0.887,mV"),
    ("deviation,tt,", "devation,tt,"),
    ("tail_dip,tt,17.9562", "tail_dip,ss_cold,17.9562"),
    ("row,where,value,unit,netlist", "row,where,value,unit"),
])
def test_a_garbled_values_line_fails(tmp_path, old, new):
    run, out = make_run(tmp_path)
    path = run / "spec" / "values.csv"
    assert old in path.read_text()
    path.write_text(path.read_text().replace(old, new, 1))
    with pytest.raises(datasheet.DatasheetError):
        generate(run, out)


@pytest.mark.parametrize("old, new", [
    ("met on the schematic |\n| SFDR", "passed |\n| SFDR"),
    ("| 64.324 | dBc | ss_cold", "| 64.324 | dBc ss_cold"),
    ("| 64.324 | dBc | ss_cold", "| 46.324 | dBc | ss_cold"),
    ("| Offset-DAC INL |", "| Offset DAC INL |"),
    ("| Model SFDR to 40 MHz | at least 55 |  |", "| Model SFDR to 40 MHz | at least 55 | 56 |"),
    ("|---|---|", "|-x-|---|"),
])
def test_a_garbled_or_disagreeing_table_line_fails(tmp_path, old, new):
    run, out = make_run(tmp_path)
    path = run / "spec" / "table.md"
    assert old in path.read_text()
    path.write_text(path.read_text().replace(old, new, 1))
    with pytest.raises(datasheet.DatasheetError):
        generate(run, out)


def test_a_measured_row_missing_from_values_fails(tmp_path):
    run, out = make_run(tmp_path)
    path = run / "spec" / "values.csv"
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines() if not line.startswith("tail_dip")))
    with pytest.raises(datasheet.DatasheetError, match="tail_dip"):
        generate(run, out)


def test_a_garbled_model_file_in_the_run_fails(tmp_path):
    run, out = make_run(tmp_path)
    shutil.copy(CASES / "datasheet_sfdr_garbled.txt", run / "spec" / "model" / "tt_sample_2" / "model" / "sfdr.txt")
    with pytest.raises(datasheet.DatasheetError):
        generate(run, out)


def test_a_garbled_wake_waveform_fails(tmp_path):
    run, out = make_run(tmp_path)
    (run / "spec" / "wakeup" / "tt").mkdir(parents=True)
    (run / "spec" / "wakeup" / "tt" / "post.log").write_text("t_wake_us = 0.8\n")
    (run / "spec" / "wakeup" / "tt" / "wake.dat").write_text("0 0\n1e-9 zero\n")
    with pytest.raises(datasheet.DatasheetError, match="wake.dat:2"):
        generate(run, out)


def test_a_reported_row_with_a_value_is_written_as_reported(tmp_path):
    # a row with no limit that has a value: the sign-off calls it "measured"
    run, out = make_run(tmp_path)
    table = run / "spec" / "table.md"
    table.write_text(table.read_text().replace(
        "| Decode leakage in power-down | no limit |  | uA |  |  |  | not measured (stretch) |",
        "| Decode leakage in power-down | no limit | 1.7938 | uA | ff_hot | 1.4691 | 1.7938 | measured on the schematic (stretch) |"))
    values = run / "spec" / "values.csv"
    values.write_text(values.read_text() + "pd_logic_leakage,ff_hot vddd=1.08,1.4691,uA,schematic\n"
                      "pd_logic_leakage,ff_hot,1.7938,uA,schematic\n")
    generate(run, out)
    line = table_line((out / "datasheet.md").read_text(), "pd_logic_leakage")
    assert line[3] == "1.4691 (ff_hot vddd=1.08)" and line[5] == "1.7938 (ff_hot)"
    assert line[8] == "reported; stretch row, gates nothing"
