"""Known answers for the headroom bench's margin reader."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import headroom_post  # noqa: E402


def full_file(change=None):
    """Every margin at 100 mV, with some entries changed: {(code, part, cell): text}."""
    change = change or {}
    lines = ["headroom margins in mV: code part cell margin"]
    for code in headroom_post.CODES:
        for part in headroom_post.PARTS:
            for cell in headroom_post.CELLS:
                lines.append(f"{code} {part} {cell} {change.get((code, part, cell), '100.0')}")
    return "\n".join(lines) + "\n"


def run(tmp_path, capsys, text):
    (tmp_path / "margins.txt").write_text(text)
    code = headroom_post.main(["--folder", str(tmp_path)])
    return code, capsys.readouterr()


def figure(out):
    return float(out.split("min_sat_margin_mv = ")[1].split()[0])


@pytest.mark.parametrize("first,second", [(("peak", "cas", "v0_3"), ("zero", "sw", "b0")),
                                          (("zero", "sw", "b0"), ("peak", "cas", "v0_3"))])
def test_the_least_margin_wins_in_either_order(tmp_path, capsys, first, second):
    code, out = run(tmp_path, capsys, full_file({first: "-12.5", second: "40.0"}))
    assert code == 0
    assert figure(out.out) == -12.5
    assert "worst: " + " ".join(first) in out.out


def test_a_negative_margin_is_not_taken_for_its_size(tmp_path, capsys):
    code, out = run(tmp_path, capsys, full_file({("peak", "src", "u7"): "-60", ("peak", "src", "u8"): "30"}))
    assert code == 0 and figure(out.out) == -60.0


def test_each_part_reports_its_own_least(tmp_path, capsys):
    code, out = run(tmp_path, capsys, full_file({("zero", "src", "anc"): "70", ("peak", "cas", "u1"): "55"}))
    assert "src: least 70.0 mV at anc, zero code" in out.out
    assert "cas: least 55.0 mV at u1, peak code" in out.out
    assert figure(out.out) == 55.0


def test_an_empty_margin_fails(tmp_path, capsys):
    # ngspice echoes an empty value where the expression could not be evaluated
    text = full_file().replace("peak cas u3 100.0", "peak cas u3 ")
    code, out = run(tmp_path, capsys, text)
    assert code == 1 and "expected" in out.err


def test_a_missing_cell_fails(tmp_path, capsys):
    text = "".join(line + "\n" for line in full_file().splitlines() if line != "zero sw v5_3 100.0")
    code, out = run(tmp_path, capsys, text)
    assert code == 1 and "missing" in out.err


def test_a_repeated_or_unknown_entry_fails(tmp_path, capsys):
    assert run(tmp_path, capsys, full_file() + "peak src u1 100.0\n")[0] == 1
    assert run(tmp_path, capsys, full_file() + "peak src u15 100.0\n")[0] == 1


def test_a_garbled_number_fails(tmp_path, capsys):
    assert run(tmp_path, capsys, full_file({("peak", "sw", "u2"): "nan"}))[0] == 1
    assert run(tmp_path, capsys, full_file({("peak", "sw", "u2"): "1.2.3"}))[0] == 1


def test_no_file_or_no_header_fails(tmp_path, capsys):
    assert headroom_post.main(["--folder", str(tmp_path)]) == 1
    assert run(tmp_path, capsys, full_file().split("\n", 1)[1])[0] == 1
