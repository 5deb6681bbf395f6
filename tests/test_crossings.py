"""The crossing record: what signoff sim prints, read back with known answers; anything garbled or missing fails."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import crossings  # noqa: E402

ROWS = crossings.bench_rows()

HEADROOM_SS = """\
headroom ss_cold temp=85.0 vdd=1.08: vbc_margin_mv=161.01, vernier_ratio=0.99834, half_lsb_ratio=1.001, \
full_scale_ma=1.9803, load_ohm=108.45, rsh_rppd_ohm_sq=286, ivdda_bias_ua=471.16, lsb_ua=1.939, dc_vpp_v=0.42951, \
min_sat_margin_mv=53.113
headroom ss_cold rsh_rppd=286 temp=85.0 vdd=1.08: vbc_margin_mv=161.01, vernier_ratio=0.99834, \
half_lsb_ratio=1.001, full_scale_ma=1.9803, load_ohm=108.45, rsh_rppd_ohm_sq=286, ivdda_bias_ua=471.16, \
lsb_ua=1.939, dc_vpp_v=0.42951, min_sat_margin_mv=53.113
headroom ss_cold rsh_rppd=234 temp=85.0 vdd=1.08: vbc_margin_mv=161.01, vernier_ratio=0.99834, \
half_lsb_ratio=1.0009, full_scale_ma=1.9804, load_ohm=91.735, rsh_rppd_ohm_sq=234, ivdda_bias_ua=471.16, \
lsb_ua=1.939, dc_vpp_v=0.36333, min_sat_margin_mv=55.745
row headroom_margin, met on the schematic: 53.113 mV (at least 50) at ss_cold temp=85.0 vdd=1.08
row vbc_margin, met on the schematic: 161.014 mV (at least 0) at ss_cold temp=85.0 vdd=1.08
row vernier_ratio, met on the schematic: 0.998338 ratio (at least 0.99, at most 1.01) at ss_cold temp=85.0 vdd=1.08
row full_scale_hold, met on the schematic: 1.98029 mA (at least 1.94, at most 2.06) at ss_cold temp=85.0 vdd=1.08
row half_lsb_ratio, met on the schematic: 1.00095 ratio (at least 0.98, at most 1.02) at ss_cold temp=85.0 vdd=1.08
row rppd_wcs_headroom, met on the schematic: 53.113 mV (at least 50) at ss_cold rsh_rppd=286 temp=85.0 vdd=1.08
row rppd_wcs_swing, met on the schematic: 0.429512 V (at least 0.34, at most 0.46) at ss_cold rsh_rppd=286 \
temp=85.0 vdd=1.08
row rppd_bcs_swing, met on the schematic: 0.363334 V (at least 0.34, at most 0.46) at ss_cold rsh_rppd=234 \
temp=85.0 vdd=1.08
row rppd_bcs_headroom, met on the schematic: 55.745 mV (at least 50) at ss_cold rsh_rppd=234 temp=85.0 vdd=1.08
row rppd_hot_headroom_ff, met on the schematic: 53.113 mV (at least 50) at ss_cold temp=85.0 vdd=1.08
row rppd_hot_headroom_tt, met on the schematic: 53.113 mV (at least 50) at ss_cold temp=85.0 vdd=1.08
row headroom_mismatch, met on the schematic: 50.412 mV (at least 50) at ss_cold temp=85.0 vdd=1.08 sample 19; \
20 values from 50.412 to 58.871
row bias_current, met on the schematic: 471.157 uA (at most 550) at ss_cold temp=85.0 vdd=1.08
Not a sign-off. Schematic of rivane_bias, rivane_unit_array, rivane_cell, rivane_load; runs in build/x/spec
"""

ARRIVAL_FF = """\
driver_arrival ff_hot temp=85.0 vdd=1.32 vddd=1.08: tref=2.3572e-08..3.3572e-08, tx=2.4282e-08..3.4282e-08, \
arrival_shift_ps=0.16
row arrival_shift, met on the schematic: 0.16 ps (at most 2) at ff_hot temp=85.0 vdd=1.32 vddd=1.08
Not a sign-off. Schematic of sg13g2_buf_1, rivane_clkbuf; runs in build/x/spec
"""


def judge(bench, crossing, text, log="", code=0):
    return crossings.judge(bench, crossing, text, log, code, ROWS[bench])


def test_rows_of_each_block_bench_come_from_the_configuration():
    assert dict(ROWS["driver_arrival"]) == {"arrival_shift": "arrival_shift_ps"}
    assert dict(ROWS["driver_pd"]) == {"driver_pd_current": "ipd_driver_na"}
    assert len(ROWS["headroom"]) == 13
    assert ("rppd_bcs_swing", "dc_vpp_v") in ROWS["headroom"]


def test_a_clean_run_passes_with_every_row_judged():
    runs, verdicts, failures = judge("headroom", "ss_85c", HEADROOM_SS)
    assert failures == []
    assert len(runs) == 3 and len(verdicts) == 13
    assert runs[0]["figures"]["min_sat_margin_mv"] == "53.113"
    wcs = [v for v in verdicts if v["row"] == "rppd_wcs_swing"][0]
    assert wcs == {"row": "rppd_wcs_swing", "status": "met", "netlist": "schematic", "value": "0.429512 V",
                   "limit": "at least 0.34, at most 0.46", "where": "ss_cold rsh_rppd=286 temp=85.0 vdd=1.08"}


def test_a_figure_range_is_a_figure():
    runs, _, failures = judge("driver_arrival", "ff_vdda_high", ARRIVAL_FF)
    assert failures == [] and runs[0]["figures"]["tx"] == "2.4282e-08..3.4282e-08"


def test_a_missed_row_fails_and_names_the_row():
    text = HEADROOM_SS.replace("row headroom_margin, met on the schematic: 53.113",
                               "row headroom_margin, missed on the schematic: 43.113")
    _, _, failures = judge("headroom", "ss_85c", text, code=1)
    assert failures == ["headroom_margin missed: 43.113 mV (at least 50) at ss_cold temp=85.0 vdd=1.08"]


MISMATCH_RUN = """\
headroom ss_cold temp=85.0 vdd=1.08 mismatch: vbc_margin_mv=156.48..169.4(sigma 3.64), \
vernier_ratio=0.98732..1.0121(sigma 0.00598), half_lsb_ratio=0.98193..1.0131(sigma 0.00794), \
full_scale_ma=1.9575..1.9991(sigma 0.0102), ivdda_bias_ua=467.14..475.77(sigma 2.27), \
dc_vpp_v=0.42349..0.43709(sigma 0.00366), min_sat_margin_mv=20.578..49.885(sigma 7.74)
"""


def test_a_mismatch_run_and_a_sample_verdict_are_read():
    text = HEADROOM_SS.replace(
        "row headroom_mismatch, met on the schematic: 50.412 mV (at least 50) at ss_cold temp=85.0 vdd=1.08 sample 19; "
        "20 values from 50.412 to 58.871",
        "row headroom_mismatch, missed on the schematic: 20.578 mV (at least 50) at ss_cold temp=85.0 vdd=1.08 "
        "sample 19; 20 values from 20.578 to 49.885, 20 outside") + MISMATCH_RUN
    runs, verdicts, failures = judge("headroom", "ss_85c", text, code=1)
    assert runs[-1]["figures"]["min_sat_margin_mv"] == "20.578..49.885" and runs[-1]["garbled"] == []
    assert failures == ["headroom_mismatch missed: 20.578 mV (at least 50) at ss_cold temp=85.0 vdd=1.08 sample=19"]
    mismatch = [v for v in verdicts if v["row"] == "headroom_mismatch"][0]
    assert crossings.extra(mismatch["where"], "ss_85c") == "sample=19"


def test_a_garbled_mismatch_range_fails():
    text = HEADROOM_SS + MISMATCH_RUN.replace("20.578..49.885(sigma 7.74)", "20.578..49.885(sigma 7.7x)")
    _, _, failures = judge("headroom", "ss_85c", text)
    assert any("not a figure: min_sat_margin_mv=20.578..49.885(sigma 7.7x)" in f for f in failures)


def test_a_missing_output_fails():
    _, _, failures = judge("driver_pd", "ss_85c", "", "", 1)
    assert failures and failures[0] == "no run printed"


def test_a_missing_output_gives_the_logs_error():
    log = "Error: unknown subckt: xd64e date cke ckbe pdin gp64e gn64e vd64e vddde 0 rivane_driverx\n"
    _, _, failures = judge("driver_pd", "ss_85c", "Not a sign-off.\n", log, 1)
    assert failures[0].startswith("no run printed: Error: unknown subckt")


def test_a_garbled_run_line_fails():
    text = ARRIVAL_FF.replace("arrival_shift_ps=0.16", "arrival_shift_ps=0.1#6")
    _, _, failures = judge("driver_arrival", "ff_vdda_high", text)
    assert any("not a figure: arrival_shift_ps=0.1#6" in f for f in failures)
    assert any("no figure arrival_shift_ps" in f for f in failures)


def test_a_truncated_output_fails():
    text = ARRIVAL_FF.splitlines()[0][:60] + "\n"
    _, _, failures = judge("driver_arrival", "ff_vdda_high", text)
    assert any("no figure arrival_shift_ps" in f for f in failures)
    assert "arrival_shift: no verdict" in failures


def test_a_missing_figure_fails_even_with_its_verdict():
    text = ARRIVAL_FF.replace(", arrival_shift_ps=0.16", "")
    _, _, failures = judge("driver_arrival", "ff_vdda_high", text)
    assert failures == ["ff_hot temp=85.0 vdd=1.32 vddd=1.08: no figure arrival_shift_ps"]


def test_a_figure_that_is_not_a_number_fails():
    text = ARRIVAL_FF.replace("arrival_shift_ps=0.16", "arrival_shift_ps=nan")
    _, _, failures = judge("driver_arrival", "ff_vdda_high", text)
    assert any("not a figure: arrival_shift_ps=nan" in f for f in failures)


def test_a_stopped_transient_fails_with_its_time():
    text = ("driver_pd ss_cold temp=85.0 vdd=1.08: ngspice: doAnalyses: TRAN:  Timestep too small; "
            "time = 1.26061e-07, timestep = 1.25e-22: cause unrecorded., tran simulation(s) aborted\n")
    _, _, failures = judge("driver_pd", "ss_85c", text, code=1)
    assert failures[0] == "timestep too small at 126.06 ns"
    assert "signoff sim exited 1" in failures


def test_a_non_zero_exit_with_every_row_met_fails():
    _, _, failures = judge("driver_arrival", "ff_vdda_high", ARRIVAL_FF, code=2)
    assert failures == ["signoff sim exited 2"]


def test_a_run_away_from_the_crossing_fails():
    text = ARRIVAL_FF.replace("vddd=1.08", "vddd=1.32")
    _, _, failures = judge("driver_arrival", "ff_vdda_high", text)
    assert failures == ["no run at the crossing's settings"]


def test_a_status_other_than_met_fails():
    text = ARRIVAL_FF.replace("met on the schematic", "unjudged on the schematic")
    _, _, failures = judge("driver_arrival", "ff_vdda_high", text)
    assert failures == ["arrival_shift unjudged: 0.16 ps (at most 2) at ff_hot temp=85.0 vdd=1.32 vddd=1.08"]


def test_settings_of_a_crossing_and_of_a_where():
    assert crossings.crossing_settings(crossings.CROSSINGS["rppd_wcs_ff"][0]) == \
        {"corner": "ff_hot", "rsh_rppd": 286.0, "temp": 85.0, "vdd": 1.32}
    assert crossings.settings("ff_hot rsh_rppd=286.0 temp=85.0 vdd=1.32") == \
        {"corner": "ff_hot", "rsh_rppd": 286.0, "temp": 85.0, "vdd": 1.32}
    assert crossings.extra("ss_cold rsh_rppd=234 temp=85.0 vdd=1.08", "ss_85c") == "rsh_rppd=234"


def test_a_deck_without_vddd_runs_a_split_crossing_at_its_vdda_side_alone():
    assert crossings.arguments("headroom", "ff_vdda_high") == \
        (["--corner", "ff_hot", "--at", "temp=85", "--at", "vdd=1.32"], "the deck has no VDDD: VDDA side alone")
    assert crossings.arguments("driver_pd", "ff_vdda_high") == (crossings.CROSSINGS["ff_vdda_high"][0], "")
    assert crossings.arguments("headroom", "rppd_wcs_ff") == (crossings.CROSSINGS["rppd_wcs_ff"][0], "")
    assert crossings.arguments("headroom", "ss_85c") == (crossings.CROSSINGS["ss_85c"][0], "")


def test_an_rppd_crossing_does_not_apply_to_a_deck_without_the_load_parameter():
    assert crossings.arguments("driver_pd", "rppd_wcs_ff") == (None, "the deck has no rppd load")
    assert crossings.arguments("bias_wake", "rppd_bcs_ss") == (None, "the deck has no rppd load")
    result = crossings.case("driver_pd", "rppd_wcs_ff", Path("runs"), "", "", 2, 0.0, [("driver_pd_current", "x")])
    assert result["command"] is None and result["failures"] == []
    text = crossings.record([result], "today", 2, set())
    assert "| driver_pd | - | - | - | - | - | n/a | - |" in text
    assert "driver_pd at rppd_wcs_ff" not in text


def test_netlists_from_the_run_folder(tmp_path):
    assert crossings.netlists(tmp_path) == "unknown"
    (tmp_path / "netlists").mkdir()
    (tmp_path / "netlists" / "rivane_cell.schematic.spice").write_text("")
    assert crossings.netlists(tmp_path) == "schematic"
    (tmp_path / "netlists" / "rivane_unit_array.spice").write_text("")
    assert crossings.netlists(tmp_path) == "schematic, rivane_unit_array extracted"


def test_record_says_it_is_generated_and_lists_a_failure():
    runs = Path("build/x")
    good = crossings.case("headroom", "ss_85c", runs, HEADROOM_SS, "", 0, 5.0, ROWS["headroom"])
    bad = crossings.case("driver_pd", "ss_85c", runs, "", "", 1, 3.0, ROWS["driver_pd"])
    text = crossings.record([good, bad], "2026-12-23 00:00 UTC", 2, {"rppd_wcs_headroom"})
    lines = text.splitlines()
    assert "Generated by `tools/crossings.py`" in lines[2] and lines[3].startswith("Netlists as the run folders")
    assert "| headroom | pass |" in text and "| driver_pd | **fail** |" in text
    assert "| headroom | ss_85c | rsh_rppd=286 | rppd_wcs_headroom (pending) | 53.113 mV | at least 50 | pass |" in text
    assert "- driver_pd at ss_85c: no run printed" in text
    assert "tone at ss, 85 C, 1.08 V is a row of its own" in text


def test_render_reads_the_runs_folder_and_fails_what_is_missing(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pending").write_text("rivane:spec:tail_charge   4.77 fC\n")
    runs = tmp_path / "w"
    (runs / "driver_arrival_ff_vdda_high").mkdir(parents=True)
    (runs / "driver_arrival_ff_vdda_high.out").write_text(ARRIVAL_FF + "\nexit 0\n")
    (runs / "driver_pd_ff_vdda_high").mkdir()
    monkeypatch.setattr(crossings, "bench_rows", lambda: ROWS)
    monkeypatch.setattr(crossings, "bench_decks", lambda root=None: {})
    code = crossings.main(["--bench", "driver_arrival", "driver_pd", "headroom", "--crossing", "ff_vdda_high",
                           "--work", "w", "--out", "c.md", "--render"])
    assert code == 1
    text = (tmp_path / "c.md").read_text()
    assert "| driver_arrival | ff_vdda_high | - | arrival_shift | 0.16 ps | at most 2 | pass |" in text
    assert "- driver_pd at ff_vdda_high: not finished when the record was written" in text
    assert "- headroom at ff_vdda_high: not run" in text


def test_render_without_an_exit_status_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pending").write_text("")
    (tmp_path / "w" / "driver_arrival_ff_vdda_high").mkdir(parents=True)
    (tmp_path / "w" / "driver_arrival_ff_vdda_high.out").write_text(ARRIVAL_FF)
    monkeypatch.setattr(crossings, "bench_rows", lambda: ROWS)
    monkeypatch.setattr(crossings, "bench_decks", lambda root=None: {})
    assert crossings.main(["--bench", "driver_arrival", "--crossing", "ff_vdda_high", "--work", "w",
                           "--out", "c.md", "--render"]) == 1
    assert "no exit status recorded" in (tmp_path / "c.md").read_text()


def test_render_without_runs_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    monkeypatch.setattr(crossings, "bench_rows", lambda: ROWS)
    monkeypatch.setattr(crossings, "bench_decks", lambda root=None: {})
    assert crossings.main(["--work", "w", "--out", "c.md", "--render"]) == 1
    assert not (tmp_path / "c.md").exists()
