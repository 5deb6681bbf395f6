"""Least saturation margin of the headroom bench, from the margins its deck writes for every cell.

The deck writes one line per code, part and cell: 'peak src u1 123.4' (mV). Every one of the
2 codes x 3 parts x 39 cells must be there, once, with a number; otherwise the run fails.
"""

import argparse
import math
import os
import sys
from pathlib import Path

CODES = ("peak", "zero")
PARTS = ("src", "cas", "sw")
CELLS = tuple("u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 b5 b4 b3 b2 b1 b0 "
              "v0_3 v1_2 v1_3 v2_1 v2_2 v2_3 v3_0 v3_1 v3_2 v3_3 v4_0 v4_1 v4_2 v4_3 "
              "v5_0 v5_1 v5_2 v5_3 anc".split())


def read_margins(text):
    """{(code, part, cell): margin in mV} from the deck's file, refusing anything missing, repeated or garbled."""
    margins = {}
    lines = text.splitlines()
    if not lines or not lines[0].startswith("headroom margins"):
        raise ValueError("margins file has no header line")
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != 4:
            raise ValueError(f"line {number}: expected 'code part cell mV', got {line!r}")
        code, part, cell, value = words
        key = (code, part, cell)
        if code not in CODES or part not in PARTS or cell not in CELLS:
            raise ValueError(f"line {number}: unknown entry {line!r}")
        if key in margins:
            raise ValueError(f"line {number}: {code} {part} {cell} given twice")
        margin = float(value)
        if not math.isfinite(margin):
            raise ValueError(f"line {number}: {value} is not a number")
        margins[key] = margin
    missing = [" ".join(key) for key in ((c, p, x) for c in CODES for p in PARTS for x in CELLS)
               if key not in margins]
    if missing:
        raise ValueError(f"{len(missing)} margins missing, first {missing[0]}")
    return margins


def least(margins, part=None):
    """The least margin and where it is, over one part or all of them."""
    key = min((k for k in margins if part in (None, k[1])), key=lambda k: margins[k])
    return margins[key], key


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    try:
        margins = read_margins((Path(args.folder) / "margins.txt").read_text())
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for part in PARTS:
        value, (code, _, cell) = least(margins, part)
        print(f"{part}: least {value:.1f} mV at {cell}, {code} code")
    value, where = least(margins)
    print(f"worst: {' '.join(where)}")
    print(f"min_sat_margin_mv = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
