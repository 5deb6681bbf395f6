"""Figures of the gate-high rail's benches (gate_rail, gate_rail_ac), checked from the deck's own log.

The deck echoes each figure once as 'name = number'. Every name that the deck as run (run.sp) echoes must be in
run.log exactly once with a finite number: an echo of a vector that a failed measure left undefined prints
'name = ' with nothing after it, and that fails the run rather than pass or read as 0. A measure that ngspice
reports as failed fails it too, as does a deck that echoes none of the bench's key figures. The figures are
printed again as 'name = number', in the deck's order.
"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

# The figures that each bench must echo; a deck that lost one of them is no bench of the rail.
KEY_FIGURES = {
    "gate_rail": ("vgh_v", "vdda_less_vgh_mv", "static_ua", "array_min_sw_mv", "array_min_cas_mv",
                  "vgh_drop_0_to_300ua_mv", "ipd_ua", "t_wake_5mv_us", "droop_output_stages_mv"),
    "gate_rail_ac": ("loop_peak_gain_0ua_db", "loop_peak_gain_300ua_db"),
}
# Where the loop gain never reaches 0 dB (the pass fully on at slow corners) the loop does not regulate and the AC
# deck prints no crossing; where it does, the crossing and phase margin must be there.
CROSSING = re.compile(r"loop_peak_gain_(\w+)_db")

ECHO = re.compile(r'^\s*echo\s+"([A-Za-z_]\w*)\s*=\s*\$&')
LINE = re.compile(r"^([A-Za-z_]\w*) = (.*)$")
FAILED = re.compile(r"^\s*(?:error: measure\s+\S+|\.?meas(?:ure)?\s+\w+\s+\S+.*failed!)", re.I)


def echoed_names(deck):
    """The names that the deck echoes as figures, in its order, each once."""
    names = []
    for line in deck.splitlines():
        match = ECHO.match(line)
        if match and match[1] not in names:
            names.append(match[1])
    return names


def read_figures(log, names):
    """{name: value} for every name, refusing anything missing, repeated, empty or not a finite number."""
    found = {}
    for line in log.splitlines():
        match = LINE.match(line.strip())
        if not match or match[1] not in names:
            continue
        name, text = match[1], match[2].strip()
        if name in found:
            raise ValueError(f"{name} printed twice")
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"{name} = {text!r} is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{name} = {text} is not a finite number")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"{len(missing)} figures missing from the log, first {missing[0]}")
    failed = [line.strip() for line in log.splitlines() if FAILED.match(line)]
    if failed:
        raise ValueError(f"a measure failed: {failed[0]!r}")
    return found


def figures(log, deck, bench):
    """The checked figures of one run, in the deck's order."""
    if not log.strip():
        raise ValueError("the log is empty")
    names = echoed_names(deck)
    absent = [name for name in KEY_FIGURES[bench] if name not in names]
    if absent:
        raise ValueError(f"the deck echoes no {absent[0]}")
    printed = {match[1] for match in map(LINE.match, log.splitlines()) if match}
    found = read_figures(log, [name for name in names if name in printed or not optional(name, names)])
    for name, value in list(found.items()):
        load = CROSSING.fullmatch(name)
        if load and value > 0:
            for figure in (f"crossing_{load[1]}_mhz", f"phase_margin_{load[1]}_deg"):
                if figure not in found:
                    raise ValueError(f"the loop gain reaches {value:g} dB at {load[1]}, but {figure} is missing")
    return {name: found[name] for name in names if name in found}


def optional(name, names):
    """The crossing and phase margin of a load that has a peak-gain figure: needed only where that gain is over 0 dB."""
    load = re.fullmatch(r"(?:crossing_(\w+)_mhz|phase_margin_(\w+)_deg)", name)
    return bool(load) and f"loop_peak_gain_{load[1] or load[2]}_db" in names


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", nargs="?", default="gate_rail", choices=sorted(KEY_FIGURES))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    try:
        found = figures((folder / "run.log").read_text(errors="replace"),
                        (folder / "run.sp").read_text(errors="replace"), args.bench)
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    print(f"# {args.bench}: {len(found)} figures, each a finite number")
    return 0


if __name__ == "__main__":
    sys.exit(main())
