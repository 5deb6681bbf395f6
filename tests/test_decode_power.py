"""Checks that the decode's OpenSTA power follows its activity: held phase, doubled clock, output loads by hand."""

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
POWER = ROOT / "build" / "power"
BENCH = POWER / "power_tb.vvp"
SCRIPT = ROOT / "tools" / "decode_power.tcl"
SCOPE = ("rivane_decode_power_tb", "gates")
VDD = 1.2
OUTPUT_LOAD = 17e-15  # 2 fF driver input + 15 fF wire per control


def figures(text):
    found = dict(re.findall(r"^(\w+) = ([-+0-9.eE]+)$", text, re.M))
    return {name: float(value) for name, value in found.items()}


def simulate(vcd, *plusargs):
    result = subprocess.run(["vvp", "-n", str(BENCH), f"+vcd={vcd}", *plusargs],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures(result.stdout)["failures"] == 0


def sta(vcd, period_ns=5.0, script=SCRIPT):
    env = dict(os.environ, DECODE_VCD=str(vcd), DECODE_PERIOD_NS=str(period_ns))
    return subprocess.run(["sta", "-no_splash", "-exit", str(script)],
                          cwd=ROOT, env=env, capture_output=True, text=True)


def power(vcd, period_ns=5.0):
    result = sta(vcd, period_ns)
    assert result.returncode == 0, result.stdout + result.stderr
    return figures(result.stdout)


def control_toggles(vcd):
    """Value changes of the 39 control ports over the dump, and the dump's length in seconds."""
    ids, scope, times, toggles, last = set(), [], [], 0, {}
    with open(vcd) as dump:
        for line in dump:
            words = line.split()
            if not words:
                continue
            if words[0] == "$timescale":
                unit = next(dump).strip()
                scale = {"1ps": 1e-12, "1fs": 1e-15, "1ns": 1e-9}[unit]
            elif words[0] == "$scope":
                scope.append(words[2])
            elif words[0] == "$upscope":
                scope.pop()
            elif words[0] == "$var" and tuple(scope) == SCOPE and words[4].startswith("\\controls["):
                ids.add(words[3])
            elif line[0] == "#":
                times.append(int(line[1:]))
            elif line[0] in "01xz" and line[1:].strip() in ids:
                name, value = line[1:].strip(), line[0]
                if name in last and last[name] != value:
                    toggles += 1
                last[name] = value
    assert len(ids) == 39
    return toggles, (times[-1] - times[0]) * scale


@pytest.fixture(scope="module")
def tone():
    result = subprocess.run(["make", "-s", "decode-power"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    found = figures(result.stdout)
    assert found["failures"] == 0 and found["unknown_outputs"] == 0
    return found


def test_split_adds_up(tone):
    split = tone["decode_internal_mw"] + tone["decode_switching_mw"] + tone["decode_leakage_uw"] * 1e-3
    assert tone["decode_power_mw"] > 0
    assert split == pytest.approx(tone["decode_power_mw"], abs=2e-4)


@pytest.mark.parametrize("word", [0, 255])
def test_held_phase_leaves_only_the_clock(tone, tmp_path, word):
    # The 42 flops' clock pins keep most of the internal power: the held figure is lower, not near zero.
    vcd = tmp_path / "held.vcd"
    simulate(vcd, f"+hold_phase={word}")
    held = power(vcd)
    assert held["decode_switching_mw"] == 0
    assert held["decode_power_mw"] < 0.8 * tone["decode_power_mw"]
    assert held["decode_internal_mw"] < tone["decode_internal_mw"]


def test_double_clock_doubles_power(tone, tmp_path):
    vcd = tmp_path / "fast.vcd"
    simulate(vcd, "+period_ps=2500")
    fast = power(vcd, 2.5)
    assert fast["decode_power_mw"] / tone["decode_power_mw"] == pytest.approx(2.0, rel=0.01)
    assert fast["decode_switching_mw"] / tone["decode_switching_mw"] == pytest.approx(2.0, rel=0.01)


def test_output_loads_by_hand(tone, tmp_path):
    # The same script with its set_load made a no-op: the difference is the 39 output loads alone.
    vcd = POWER / "tone.vcd"
    script = tmp_path / "unloaded.tcl"
    script.write_text(f"proc set_load {{args}} {{}}\nsource {SCRIPT}\n")
    result = sta(vcd, script=script)
    assert result.returncode == 0, result.stdout + result.stderr
    load_w = (tone["decode_switching_mw"] - figures(result.stdout)["decode_switching_mw"]) * 1e-3
    toggles, window = control_toggles(vcd)
    assert window == pytest.approx(256 * 5e-9)
    assert load_w == pytest.approx(0.5 * OUTPUT_LOAD * VDD**2 * toggles / window, rel=0.01)


def test_dump_of_another_scope_is_refused(tone, tmp_path):
    vcd = tmp_path / "renamed.vcd"
    vcd.write_text((POWER / "tone.vcd").read_text().replace("$scope module gates $end", "$scope module dut $end"))
    result = sta(vcd)
    assert result.returncode != 0
    assert "decode_power_mw" not in result.stdout
