"""Known answers of the segment table, the decode model and the bench stimulus."""

import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import gates_spice  # noqa: E402
import rivane_table as table_model  # noqa: E402
import stimulus  # noqa: E402

TABLE = table_model.build_table()


def test_table_matches_the_plan_arithmetic():
    offsets = [offset for offset, _ in TABLE]
    gains = [gain for _, gain in TABLE]
    assert (min(offsets), max(offsets)) == (496, 959)
    assert (min(gains), max(gains)) == (2, 50)
    levels = table_model.differential_levels(TABLE)
    assert table_model.deviation(levels) == pytest.approx(0.857, abs=0.001)
    assert table_model.sampled_sfdr(levels, 56) == pytest.approx(65.73, abs=0.01)


def test_cell_weights_add_up_to_full_scale():
    assert len(table_model.CONTROL_NAMES) == 39
    assert sum(table_model.WEIGHTS) == 1023
    assert sum(table_model.WEIGHTS[20:38]) == 58


def test_segment_end_and_start_levels():
    for s, (offset, gain) in enumerate(TABLE):
        levels = table_model.segment_levels(offset, gain)
        assert levels[15] == offset + 64
        # all 24 products would give G * 15/16; the six left out are each under 0.5 LSB
        assert offset + 64 - 15 * gain / 16 - levels[0] == pytest.approx(0, abs=1.07)


def test_negative_half_is_the_exact_complement():
    for n in (0, 37, 255, 300, 511):
        positive = table_model.controls(n, TABLE)
        negative = table_model.controls(n + 512, TABLE)
        assert [1 - b for b in positive] == negative
        assert table_model.outp_level(n, TABLE) + table_model.outp_level(n + 512, TABLE) == 1023


def test_levels_follow_the_sine_within_one_lsb():
    levels = table_model.differential_levels(TABLE)
    ideal = 511.5 * np.sin(2 * np.pi * (np.arange(1024) + 0.5) / 1024)
    assert np.max(np.abs(levels - ideal)) < 1.0
    assert levels[255] > levels[0] > 0 > levels[767]


def test_an_error_in_one_cell_weight_moves_the_deviation():
    weights = list(table_model.WEIGHTS)
    weights[0] *= 1.02
    assert table_model.deviation(table_model.differential_levels(TABLE, weights)) > 1.0


def test_sweep_sets_every_control_word_and_mirrors_the_rest():
    phases = [stimulus.phase_at(c, "sweep") for c in stimulus.judged_cycles("sweep")]
    words = [table_model.control_word(p, TABLE) for p in phases]
    assert phases[0] == 0 and phases[255] == 255 and phases[256] == 512 and phases[-1] == 767
    assert len(set(phases)) == 512
    assert set(words) == {table_model.control_word(n, TABLE) for n in range(1024)}
    mirrors = [511 - p if p < 256 else 1535 - p for p in phases]
    assert sorted(phases + mirrors) == list(range(1024))
    assert all(table_model.control_word(m, TABLE) == w for m, w in zip(mirrors, words))


def test_tone_stimulus_is_seven_cycles_in_128_samples():
    phases = [stimulus.phase_at(c, "tone") for c in stimulus.judged_cycles("tone")]
    assert len(phases) == 128
    assert (phases[1] - phases[0]) % 1024 == 56
    assert 56 * 128 == 7 * 1024


def test_offset_states_cover_both_ends():
    codes = stimulus.offset_states()
    assert codes[0] == 0 and codes[-1] == 959 and len(codes) == 32
    assert stimulus.offset_word(959) == [1] * 14 + [1] * 6
    assert stimulus.offset_word(65) == [1] + [0] * 13 + [0] * 5 + [1]
    assert stimulus.offset_word(32) == [0] * 14 + [1] + [0] * 5


def test_stimulus_file_rows_are_ordered_and_complete(tmp_path):
    stimulus.write("tone", tmp_path / "tone.txt")
    rows = [line.split() for line in (tmp_path / "tone.txt").read_text().splitlines()[1:]]
    times = [float(row[0]) for row in rows]
    assert times == sorted(times) and len(set(times)) == len(times)
    assert all(len(row) == 14 for row in rows)


def gate_netlist(extra_cell=None, split=False):
    bits = {"clk": [2], "rst_n": [3], "phase": list(range(4, 14)), "controls": list(range(20, 59))}
    if split:
        bits = {"clk": [2], "rst_n": [3]} | {f"phase[{i}]": [4 + i] for i in range(10)} | {
            f"controls[{i}]": [20 + i] for i in range(39)}
    ports = {name: {"direction": "output" if name.startswith("controls") else "input", "bits": b}
             for name, b in bits.items()}
    cells = {"u1": {"type": "sg13g2_inv_1", "connections": {"A": [4], "Y": [20]}}}
    if extra_cell:
        cells["u2"] = extra_cell
    return {"modules": {"rivane_decode": {"ports": ports, "cells": cells}}}


@pytest.mark.parametrize("split", [False, True])
def test_gate_netlist_pins_follow_the_spice_order(tmp_path, split):
    path = tmp_path / "netlist.json"
    path.write_text(json.dumps(gate_netlist(split=split)))
    spice = tmp_path / "cells.spice"
    spice.write_text(".subckt sg13g2_inv_1 Y A VDD VSS\n.ends\n")
    text = gates_spice.convert(path, spice)
    assert "x0 d_anc phase0 vddd vss sg13g2_inv_1" in text
    assert text.splitlines()[0].startswith(".subckt rivane_decode_view clk rst_n phase9")


def test_gate_netlist_refuses_a_missing_port(tmp_path):
    design = gate_netlist(split=True)
    del design["modules"]["rivane_decode"]["ports"]["phase[3]"]
    path = tmp_path / "netlist.json"
    path.write_text(json.dumps(design))
    spice = tmp_path / "cells.spice"
    spice.write_text(".subckt sg13g2_inv_1 Y A VDD VSS\n.ends\n")
    with pytest.raises(ValueError):
        gates_spice.convert(path, spice)


def test_gate_netlist_takes_a_cell_driven_by_another(tmp_path):
    path = tmp_path / "netlist.json"
    path.write_text(json.dumps(gate_netlist({"type": "sg13g2_inv_1", "connections": {"A": [20], "Y": [21]}})))
    spice = tmp_path / "cells.spice"
    spice.write_text(".subckt sg13g2_inv_1 Y A VDD VSS\n.ends\n")
    assert "x1 d_v5_3 d_anc vddd vss sg13g2_inv_1" in gates_spice.convert(path, spice)


@pytest.mark.parametrize("cell", [
    {"type": "sg13g2_nand2_1", "connections": {"A": [4], "Y": [21]}},
    {"type": "sg13g2_inv_1", "connections": {"A": [181], "Y": [21]}},
    {"type": "sg13g2_inv_1", "connections": {"A": ["1"], "Y": [21]}},
    {"type": "sg13g2_inv_1", "connections": {"Y": [21]}},
])
def test_gate_netlist_refuses_unknown_cells_constants_and_open_pins(tmp_path, cell):
    path = tmp_path / "netlist.json"
    path.write_text(json.dumps(gate_netlist(cell)))
    spice = tmp_path / "cells.spice"
    spice.write_text(".subckt sg13g2_inv_1 Y A VDD VSS\n.ends\n")
    with pytest.raises(ValueError):
        gates_spice.convert(path, spice)
