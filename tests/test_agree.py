"""The agree bench's transistor deck (tools/agree.py): the tone deck's own tolerance and control, the sign-off's
header and cells in place of the deck bench's includes."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import agree  # noqa: E402


def test_tone_deck_keeps_the_benchs_control_and_takes_the_signoff_includes(tmp_path):
    text = agree.tone_deck(tmp_path, "/h/header.spice", "/h/cells.spice", "/k/std.spice",
                           agree.TONE_BENCH.read_text())
    lines = text.splitlines()
    assert lines[1:4] == ['.include "/h/header.spice"', '.include "/h/cells.spice"', '.include "/k/std.spice"']
    assert f'.include "{tmp_path}/rivane_decode_rtl.spice"' in lines
    # the bench's tolerance comment, option and whole control section come across unchanged
    bench = agree.TONE_BENCH.read_text().splitlines()
    start = bench.index(next(line for line in bench if line.startswith(".option")))
    assert lines[-(len(bench) - start):] == bench[start:]
    assert "* TOLERANCE" in text and "wrdata tone.dat vdiff" in text
    # the deck bench's relative includes are gone
    assert ".include macro_bench.spice" not in text


def test_tone_deck_without_an_option_line_fails(tmp_path):
    with pytest.raises(ValueError, match="no .option"):
        agree.tone_deck(tmp_path, "h", "c", "s", "title\n.include macro_bench.spice\n.control\n.endc\n.end\n")


def test_a_decode_that_did_not_load_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("./decode.vvp: Unable to open input file.\nNote: Simulation executed from .control section\n")
    with pytest.raises(ValueError, match="decode did not run"):
        agree.decode_loaded(log)
    log.write_text("Instance: a.xdut.xdecode.adecode   Message: Warning: mismatched XSPICE/co-simulator input "
                   "counts: 12/0.\n")
    with pytest.raises(ValueError, match="decode did not run"):
        agree.decode_loaded(log)
    log.write_text("Note: Simulation executed from .control section\n")
    agree.decode_loaded(log)
