"""Known answers for the gate-high rail's figure checker, on the bench's own deck."""

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))
import gate_rail_post  # noqa: E402


def run(tmp_path, capsys, log, deck="benches/gate_rail.sp", bench="gate_rail"):
    shutil.copy(ROOT / deck, tmp_path / "run.sp")
    (tmp_path / "run.log").write_text(log)
    code = gate_rail_post.main([bench, "--folder", str(tmp_path)])
    return code, capsys.readouterr()


def good_log():
    return (CASES / "gate_rail_good.log").read_text()


def printed(out):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines() if " = " in line}


def test_a_good_log_gives_every_figure(tmp_path, capsys):
    code, out = run(tmp_path, capsys, good_log())
    assert code == 0, out.err
    found = printed(out.out)
    assert set(found) == set(gate_rail_post.echoed_names((ROOT / "benches/gate_rail.sp").read_text()))
    assert found["t_wake_5mv_us"] == pytest.approx(0.997624)
    assert found["array_min_sw_mv"] == pytest.approx(195.832)
    assert found["ipd_ua"] == pytest.approx(0.00412819)


def test_the_meas_lines_are_not_taken_for_figures(tmp_path, capsys):
    code, out = run(tmp_path, capsys, good_log())
    assert code == 0 and "tlast" not in printed(out.out)


@pytest.mark.parametrize("name", ["t_wake_5mv_us", "array_min_cas_mv", "droop_output_stages_mv"])
def test_a_missing_figure_fails(tmp_path, capsys, name):
    log = "\n".join(line for line in good_log().splitlines() if not line.startswith(f"{name} = "))
    code, out = run(tmp_path, capsys, log)
    assert code == 1 and name in out.err


def test_an_undefined_value_fails(tmp_path, capsys):
    # the echo of a vector that a failed measure left undefined
    code, out = run(tmp_path, capsys, (CASES / "gate_rail_undefined.log").read_text())
    assert code == 1 and "t_wake_5mv_us" in out.err


@pytest.mark.parametrize("text", ["1.2.3", "nan", "inf", "0.41u", "-"])
def test_a_garbled_value_fails(tmp_path, capsys, text):
    log = good_log().replace("t_wake_5mv_us = 0.997624", f"t_wake_5mv_us = {text}")
    code, out = run(tmp_path, capsys, log)
    assert code == 1 and "t_wake_5mv_us" in out.err


def test_a_figure_printed_twice_fails(tmp_path, capsys):
    code, out = run(tmp_path, capsys, good_log() + "static_ua = 60\n")
    assert code == 1 and "twice" in out.err


def test_a_failed_measure_fails_even_with_every_figure_there(tmp_path, capsys):
    code, out = run(tmp_path, capsys, good_log() + " meas tran trec when err2=1m cross=last from=3.2u to=4.19u failed!\n")
    assert code == 1 and "failed" in out.err


@pytest.mark.parametrize("log", ["", "\n\n"])
def test_an_empty_log_fails(tmp_path, capsys, log):
    code, out = run(tmp_path, capsys, log)
    assert code == 1 and "empty" in out.err


def test_a_deck_without_the_wake_figure_fails(tmp_path, capsys):
    (tmp_path / "run.log").write_text(good_log())
    deck = (ROOT / "benches/gate_rail.sp").read_text().replace('echo "t_wake_5mv_us = $&a"', "")
    (tmp_path / "run.sp").write_text(deck)
    assert gate_rail_post.main(["gate_rail", "--folder", str(tmp_path)]) == 1
    assert "t_wake_5mv_us" in capsys.readouterr().err


def test_the_loop_gain_needs_its_crossing_where_it_regulates(tmp_path, capsys):
    log = (CASES / "gate_rail_ac_good.log").read_text()
    code, out = run(tmp_path, capsys, log, "benches/gate_rail_ac.sp", "gate_rail_ac")
    assert code == 0, out.err
    assert printed(out.out)["phase_margin_300ua_deg"] == pytest.approx(51.0337)
    cut = "\n".join(line for line in log.splitlines() if not line.startswith("phase_margin_300ua_deg"))
    code, out = run(tmp_path, capsys, cut, "benches/gate_rail_ac.sp", "gate_rail_ac")
    assert code == 1 and "phase_margin_300ua_deg" in out.err


def test_a_loop_that_does_not_regulate_has_no_crossing(tmp_path, capsys):
    # slow corners: the pass fully on, the loop gain under 0 dB at every frequency
    code, out = run(tmp_path, capsys, (CASES / "gate_rail_ac_open.log").read_text(), "benches/gate_rail_ac.sp",
                    "gate_rail_ac")
    assert code == 0, out.err
    assert "crossing_0ua_mhz" not in printed(out.out)
