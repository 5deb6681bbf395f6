"""The plots say what they simulated, from the run folder's netlists."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import plots  # noqa: E402


def test_label_from_the_netlists(tmp_path):
    (tmp_path / "netlists").mkdir()
    (tmp_path / "netlists" / "rivane_cell.schematic.spice").write_text("")
    assert plots.netlist_label(tmp_path) == "schematic"
    (tmp_path / "netlists" / "rivane_unit_array.spice").write_text("")
    assert plots.netlist_label(tmp_path) == "extracted array"


def test_a_run_folder_without_netlists_fails(tmp_path):
    with pytest.raises(ValueError):
        plots.netlist_label(tmp_path)
