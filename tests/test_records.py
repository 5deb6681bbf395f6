"""Known answers for the random-delay tone deck and the record of the recorded runs."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import records as tone_delays  # noqa: E402

VIEW = """.subckt rivane_decode_view clk a a1 vddd vss
adecode [dclk] [q_a q_a1] rivane_decode_rtl
abridge_out [q_a q_a1] [o_a o_a1] decode_out
.ends rivane_decode_view
"""


def test_draws_fixed_seed_and_range():
    first = tone_delays.draws(39)
    assert first == tone_delays.draws(39)
    assert len(first) == 39
    assert all(0.0 <= d <= 300.0 for d in first)
    assert first[:3] == [40.3, 254.2, 229.1]  # seed 1
    assert tone_delays.draws(39, seed=2) != first


def test_uniform_mean_over_many_draws():
    many = tone_delays.draws(20000)
    assert abs(sum(many) / len(many) - 150.0) < 3.0


def test_floor_of_d_buffer():
    assert tone_delays.element_delay(0.6) == 1.0
    assert tone_delays.element_delay(40.3) == 40.3


def test_each_output_gets_its_own_delay_before_the_bridge():
    text = tone_delays.delayed_view(VIEW, [12.5, 0.2])
    assert "adly_a q_a r_a dly_a" in text
    assert "adly_a1 q_a1 r_a1 dly_a1" in text
    assert ".model dly_a d_buffer(rise_delay=12.5p fall_delay=12.5p)" in text
    assert ".model dly_a1 d_buffer(rise_delay=1.0p fall_delay=1.0p)" in text
    assert "abridge_out [r_a r_a1] [o_a o_a1] decode_out" in text
    assert text.index("adly_a1") < text.index("abridge_out")


def test_delay_count_must_match_outputs():
    with pytest.raises(ValueError):
        tone_delays.delayed_view(VIEW, [1.0])


def test_tone_deck_replaces_the_view_include_once():
    tone = "title\n.include macro_bench.spice\n.include ../spice/rivane_decode_rtl.spice\n.end\n"
    deck = tone_delays.tone_deck(tone, VIEW, [5.0, 6.0])
    assert "rivane_decode_rtl.spice" not in deck.split("\n", 2)[2]
    assert deck.count(".subckt rivane_decode_view") == 1
    with pytest.raises(ValueError):
        tone_delays.tone_deck("title\n.end\n", VIEW, [5.0, 6.0])


def test_committed_deck_is_the_generated_one(tmp_path):
    tone_delays.write_deck(tmp_path / "tone_delays.sp")
    assert (tmp_path / "tone_delays.sp").read_text() == (ROOT / "benches/tone_delays.sp").read_text()


def test_committed_deck_keeps_the_tone_tolerance():
    deck = (ROOT / "benches/tone_delays.sp").read_text()
    option = next(l for l in (ROOT / "benches/tone.sp").read_text().splitlines() if l.startswith(".option method="))
    assert "reltol=" in option and option in deck.splitlines()
    assert "set num_threads=1" in deck
    assert deck.count("d_buffer(") == 39


LOG = """tone_delays tt: ivdda_avg=-0.0028, ivdda_ma=2.8004, sfdr_dbc=68.2, vpp_diff=0.41291, sample_error_lsb=0.0363
Not a sign-off.
signoff exit status 0
"""


def test_figures_from_the_sim_line():
    f = tone_delays.figures(LOG, "tone_delays")
    assert f["corner"] == "tt"
    assert f["sfdr_dbc"] == 68.2
    assert f["sample_error_lsb"] == 0.0363
    assert f["status"] == 0
    assert tone_delays.figures("nothing\n", "tone_delays")["status"] is None
    # a run with settings after its corner
    f = tone_delays.figures("pd ff_hot vddd=1.32: ivdda_ua=2.274, unresolved_nodes=0\nsignoff exit status 0\n", "pd")
    assert f["corner"] == "ff_hot" and f["ivdda_ua"] == 2.274 and f["unresolved_nodes"] == 0


def test_tone_verdict_against_half_a_db():
    assert tone_delays.tone_verdict(68.1, 68.6)[1] == "pass"
    assert tone_delays.tone_verdict(68.0, 68.6)[1] == "miss"
    assert tone_delays.tone_verdict(69.2, 68.6)[1] == "miss"
    assert tone_delays.tone_verdict(68.2, 68.6)[0] == pytest.approx(-0.4)


def test_pd_verdict():
    assert tone_delays.pd_verdict(0, 2.13, 2.13).startswith("miss")
    assert tone_delays.pd_verdict(3, 2.13, 2.13) == "guard trips"
    assert tone_delays.pd_verdict(0, 50.0, 2.13) == "guard trips"
    assert tone_delays.pd_verdict(0, 0.5, 2.13) == "guard trips"
    # the reference is the sequenced run's, not a fixed figure
    assert tone_delays.pd_verdict(0, 50.0, 40.0).startswith("miss")


def test_sections_are_replaced_in_place():
    doc = tone_delays.replace_section(tone_delays.HEADER, "pd_bare_op", "first body\n")
    doc = tone_delays.replace_section(doc, "tone_delays", "second body\n")
    doc = tone_delays.replace_section(doc, "pd_bare_op", "third body\n")
    assert "first body" not in doc
    assert doc.index("third body") < doc.index("second body")
    assert doc.count("<!-- record: pd_bare_op -->") == 1


PLAIN = """tone tt: sfdr_dbc=68.6, vpp_diff=0.41, sample_error_lsb=0.05
signoff exit status 0
"""
SEQUENCED = """pd ff_hot: ivdda_ua=2.13, ivddd_ua=1.79, unresolved_nodes=0
signoff exit status 0
"""


def test_a_failed_run_is_recorded_and_fails(tmp_path):
    body, ok = tone_delays.section("tone_delays", "signoff exit status 1\n", "2026-12-22", tmp_path, PLAIN)
    assert not ok
    assert "Run failed" in body
    body, ok = tone_delays.section("tone_delays", LOG, "2026-12-22", tmp_path, PLAIN)
    assert ok
    assert "pass" in body and "-0.40 dB" in body
    # a plain tone that failed or printed nothing fails the record
    body, ok = tone_delays.section("tone_delays", LOG, "2026-12-22", tmp_path, "signoff exit status 1\n")
    assert not ok and "plain tone's sfdr_dbc" in body


OP_LOG = """Note: Source stepping completed

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vddd_low                                  1.32
xdut_low.xdecode.x1.net1                  0.66
xdut_low.xdecode.x1.net2                  0.21
xdut_low.xdecode.x2.net1                  1.30
vddd_low#branch                     -1.5e-06

 Reference value :  0.00000e+00
"""


def test_operating_point_and_balanced_nodes():
    nodes = tone_delays.operating_point(OP_LOG)
    assert nodes == {"vddd_low": 1.32, "xdut_low.xdecode.x1.net1": 0.66,
                     "xdut_low.xdecode.x1.net2": 0.21, "xdut_low.xdecode.x2.net1": 1.30}
    assert tone_delays.balanced_at_op(nodes, 1.32) == ["xdut_low.xdecode.x1.net1"]
    assert tone_delays.operating_point("no table\n") == {}


def test_pd_section_reads_the_run_log(tmp_path):
    run = tmp_path / "spec" / "pd_bare_op" / "ff_hot"
    run.mkdir(parents=True)
    (run / "run.log").write_text(OP_LOG + "unresolved latch node xdut_low.d_u3\n")
    log = ("pd_bare_op ff_hot: ivdda_ua=40.0, ivddd_ua=1.5, ivdda_low_ua=40.0, ivdda_high_ua=2.2, "
           "unresolved_nodes=1\nsignoff exit status 0\n")
    body, ok = tone_delays.section("pd_bare_op", log, "2026-12-22", tmp_path, SEQUENCED)
    assert ok
    assert "guard trips" in body and "xdut_low.d_u3" in body
    assert "1 of 4 node voltages" in body and "source stepping" in body
    (run / "run.log").write_text("no table\n")
    body, ok = tone_delays.section("pd_bare_op", log, "2026-12-22", tmp_path, SEQUENCED)
    assert not ok and "Run failed" in body


FULL = """offset_inl_full tt: inl_lsb=0.1210, inl_code=512
signoff exit status 0
"""
STATES = """offset_inl tt: inl_lsb=0.1100, inl_code=520
signoff exit status 0
"""


def test_full_verdict_within_two_hundredths_in_both_orders():
    assert tone_delays.full_verdict(0.121, 0.110) == (pytest.approx(0.011), "agrees")
    assert tone_delays.full_verdict(0.110, 0.121) == (pytest.approx(-0.011), "agrees")
    assert tone_delays.full_verdict(0.150, 0.110)[1] == "miss"
    assert tone_delays.full_verdict(0.110, 0.150)[1] == "miss"


def test_full_section_against_the_states_run(tmp_path):
    body, ok = tone_delays.section("offset_inl_full", FULL, "2026-12-23", tmp_path, STATES)
    assert ok
    assert "| inl_lsb | 0.1210 | 0.1100 |" in body and "+0.0110 LSB: agrees" in body
    # a full sweep twice the states' INL is a miss, and still a record
    body, ok = tone_delays.section("offset_inl_full", FULL.replace("0.1210", "0.2200"), "2026-12-23", tmp_path, STATES)
    assert ok and "miss" in body
    # no states run, or a garbled one, fails the record
    body, ok = tone_delays.section("offset_inl_full", FULL, "2026-12-23", tmp_path, "offset_inl tt: inl_lsb=x\n")
    assert not ok and "offset_inl's inl_lsb" in body


def test_yield_counts_each_sample_against_the_limit():
    body, ok = tone_delays.yield_section({1: 0.2, 2: 0.55, 3: 0.1, 4: 0.3}, 4, "2026-12-23")
    assert ok
    assert "| samples at or under 0.5 LSB | 3 of 4 (75.0 %) |" in body
    assert "| worst INL | 0.5500 LSB (sample 2) |" in body and "| worst margin | -0.0500 LSB |" in body
    assert "| mean and sigma | 0.2875 and 0.1931 LSB |" in body
    # the worst is found wherever it stands
    body, _ = tone_delays.yield_section({1: 0.55, 2: 0.2, 3: 0.1, 4: 0.3}, 4, "2026-12-23")
    assert "(sample 1)" in body
    body, _ = tone_delays.yield_section({1: 0.2, 2: 0.1, 3: 0.3, 4: 0.45}, 4, "2026-12-23")
    assert "4 of 4 (100.0 %)" in body and "(sample 4)" in body and "+0.0500 LSB" in body


def test_yield_fails_a_missing_or_garbled_sample(tmp_path):
    body, ok = tone_delays.yield_section({1: 0.2, 2: 0.3, 4: 0.1}, 4, "2026-12-23")
    assert not ok and "1 of 4 samples missing" in body
    body, ok = tone_delays.yield_section({}, 4, "2026-12-23")
    assert not ok
    body, ok = tone_delays.yield_section({1: 0.2, 2: 0.3, 3: 0.1}, 2, "2026-12-23")
    assert not ok
    # each sample's log: one figure, a number; a log without it or with two leaves the sample out
    run = tmp_path / "run"
    logs = {1: "# seed 1\ninl_lsb = 0.2\ninl_code = 40\n", 2: "inl_lsb = 0.3\ninl_lsb = 0.3\n", 3: "error: x\n"}
    for n, text in logs.items():
        folder = run / "spec" / "offset_yield" / f"tt_sample_{n}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(text)
    assert tone_delays.sample_figures(run, 4) == {1: 0.2}
    body, ok = tone_delays.yield_section(tone_delays.sample_figures(run, 4), 4, "2026-12-23")
    assert not ok and "3 of 4 samples missing" in body
    (run / "spec" / "offset_yield" / "tt_sample_3" / "command.log").write_text("inl_lsb = 0.1x\n")
    with pytest.raises(ValueError):
        tone_delays.sample_figures(run, 4)
