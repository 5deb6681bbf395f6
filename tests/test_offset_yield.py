"""Known answers for the offset DAC's INL from each cell's DC current (tools/offset_yield.py)."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import model_char  # noqa: E402
import offset_yield  # noqa: E402
import rivane_table  # noqa: E402
import stimulus  # noqa: E402

UNIT = 1.955e-6
VDD, VREF = 1.2, 1.09
CODES = stimulus.offset_states()
NAMES = rivane_table.CONTROL_NAMES


def ideal():
    return np.array(rivane_table.WEIGHTS) * UNIT, np.zeros(len(NAMES))


def inl(currents, conductances=None, loads=(100.0, 100.0), codes=CODES):
    g = np.zeros(len(NAMES)) if conductances is None else conductances
    return offset_yield.offset_inl(codes, currents, g, loads, VDD, VREF)


def test_the_decodes_states_run_from_zero_to_full_scale():
    assert CODES[0] == 0 and CODES[-1] == rivane_table.OFFSET_MAX and len(CODES) == 32


def test_ideal_cells_have_no_inl():
    i, _ = ideal()
    worst, _ = inl(i)
    assert worst == pytest.approx(0, abs=1e-9)


def test_gain_offset_and_unequal_loads_fall_out_of_the_endpoint_fit():
    i, _ = ideal()
    scaled = i * 1.013
    scaled[rivane_table.UNARY + rivane_table.BINARY:] *= 1.7  # the held vernier: a constant on OUTN
    worst, _ = inl(scaled, loads=(98.0, 103.0))
    assert worst == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("error", [0.3, -0.3])
def test_one_binary_cell_off_by_a_known_amount(error):
    i, _ = ideal()
    i[NAMES.index("b5")] += error * UNIT
    worst, _ = inl(i)
    # codes 40 and 919 (bit 5 set at 40, clear at 919) sit 40 codes from their ends: 0.3 (1 - 40/959) LSB of the
    # fitted step (1 + 0.3/959 LSB)
    expected = abs(error) * (1 - 40 / 959) / (1 + error / 959)
    assert worst == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("early, late, code, expected", [(0.4, 0.1, 229, 0.2806), (0.1, 0.4, 687, 0.2582)])
def test_the_worst_code_is_found_in_either_order(early, late, code, expected):
    i, _ = ideal()
    i[NAMES.index("u3")] += early * UNIT  # on from code 192
    i[NAMES.index("u11")] += late * UNIT  # on from code 704
    worst, where = inl(i)
    assert where == code
    assert worst == pytest.approx(expected, abs=2e-4)


def test_output_conductance_bows_the_levels_as_its_closed_form():
    i, _ = ideal()
    alpha = 2.0  # S/A: each cell's conductance in proportion to its current (the cells' own: 6e-4)
    g = alpha * i
    r, d = 100.0, VDD - VREF
    codes = np.array(CODES)
    total = i[:rivane_table.UNARY + rivane_table.BINARY].sum() + i[rivane_table.UNARY + rivane_table.BINARY:].sum()
    s = codes * UNIT
    i_p = s * (1 + alpha * d) / (1 + alpha * s * r)
    i_n = (total - s) * (1 + alpha * d) / (1 + alpha * (total - s) * r)
    levels = r * i_n - r * i_p
    step = (levels[-1] - levels[0]) / (codes[-1] - codes[0])
    expected = np.max(np.abs(levels - levels[0] - step * codes)) / abs(step)
    worst, _ = inl(i, g)
    assert expected > 0.05
    assert worst == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("change", ["short", "nan", "zero", "negative_load", "code"])
def test_bad_input_fails(change):
    i, g = ideal()
    loads, codes = (100.0, 100.0), CODES
    if change == "short":
        i = i[:-1]
    elif change == "nan":
        g[3] = np.nan
    elif change == "zero":
        i[NAMES.index("b0")] = 0.0
    elif change == "negative_load":
        loads = (100.0, -1.0)
    else:
        codes = CODES + [960]
    with pytest.raises(ValueError):
        offset_yield.offset_inl(codes, i, g, loads, VDD, VREF)


def test_the_model_decks_dc_is_read_as_the_tool_reads_it(tmp_path):
    deck = model_char.cells_deck("header.spice", "cells.spice", VDD, VREF)
    assert "wrdata cells_dc.dat" in deck and all(f"vop_{n} " in deck for n in NAMES)
    (tmp_path / "cells_dc.dat").write_text((ROOT / "tests/cases/offset_yield_cells_garbled.dat").read_text())
    with pytest.raises(ValueError):
        model_char.read_cells_dc(tmp_path / "cells_dc.dat", NAMES)
    with pytest.raises(ValueError):
        model_char.read_cells_dc(tmp_path / "missing.dat", NAMES)


def test_the_command_fails_without_the_signoff_environment(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert offset_yield.main([]) == 1
    assert "inl_lsb" not in capsys.readouterr().out
