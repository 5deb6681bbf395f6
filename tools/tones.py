"""The whole-macro tone at further phase increments and supplies, recorded in doc/tones.md (make tones).

Each increment gets its stimulus, a copy of benches/tone.sp that reads it, and a [[bench]] in a scratch
configuration under build/, so no row of the sign-off sees it. The runs go through signoff sim, a few at a
time with one thread each; a run that stops ('timestep too small') or prints no figure is recorded as such.
"""

import argparse
import datetime
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import stimulus  # noqa: E402
from crossings import netlists  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DECK = "benches/tone.sp"
CONFIG = "signoff/rivane.toml"
FIGURES = ("sfdr_dbc", "vpp_diff", "sample_error_lsb")
FTWS = (24, 56, 88, 136, 200)  # 3 to 25 periods in 128 samples: 4.7 to 39.1 MHz
COLD_FTWS = (56, 200)  # a run at ss_cold takes about 25 minutes
SPLIT_FTWS = (56,)  # ss_cold with VDDD 1.32 V over VDDA 1.08 V (review R9)
# name, signoff sim arguments, words for the record
CONDITIONS = {
    "tt": (["--corner", "tt"], "tt, VDDA 1.2 V, VDDD 1.2 V, 27 C"),
    "tt_vdda132": (["--corner", "tt", "--at", "vdd=1.32"], "tt, VDDA 1.32 V, VDDD 1.2 V, 27 C"),
    "ss_cold": (["--corner", "ss_cold"], "ss_cold, VDDA 1.08 V, VDDD 1.08 V, -20 C"),
    "ss_cold_vddd132": (["--corner", "ss_cold", "--at", "vddd=1.32"], "ss_cold, VDDA 1.08 V, VDDD 1.32 V, -20 C"),
}
STOP = re.compile(r"timestep too small[^\n]*?time\s*=\s*([0-9.eE+-]+)", re.IGNORECASE)
# signoff sim prints each run as "BENCH CORNER: name=value, name=value, ..."
FIGURE = re.compile(r"\b(sfdr_dbc|vpp_diff|sample_error_lsb)\s*=\s*([-+]?(?:[0-9.]+(?:[eE][-+]?[0-9]+)?|inf))")


def frequency_mhz(ftw):
    return ftw / 1024 / stimulus.PERIOD / 1e6


def tone_deck(text, ftw, stim, deck_dir):
    """benches/tone.sp turned into the tone at ftw: its title, its stimulus file and includes seen from deck_dir."""
    stimulus.tone_cycles(ftw)
    lines = text.splitlines()
    if not lines or "FTW" not in lines[0]:
        raise ValueError(f"{DECK}: the title line names no FTW")
    lines[0] = re.sub(r"FTW \d+", f"FTW {ftw}", lines[0])
    found = 0
    for i, line in enumerate(lines):
        if line.startswith(".model stimulus d_source"):
            lines[i] = re.sub(r'input_file="[^"]*"', f'input_file="$ROOT/{stim}"', line)
            found += 1
        elif line.lower().startswith(".include ") and not line.split()[1].startswith(("/", "$")):
            target = os.path.normpath(os.path.join("benches", line.split()[1]))
            lines[i] = ".include " + os.path.relpath(target, deck_dir)
    if found != 1:
        raise ValueError(f"{DECK}: expected one d_source stimulus line, found {found}")
    return "\n".join(lines) + "\n"


def bench_entry(ftw, deck):
    return (f'\n[[bench]]\nname = "tone_ftw{ftw}"\nminutes = 90\ndeck = "{deck}"\n'
            f'post = "python3 tools/bench_post.py tone --ftw {ftw}"\n')


def parse_run(output, log):
    """Figures of one run from signoff's output, or the reason there are none (from the ngspice log)."""
    figures = {name: float(value) for name, value in FIGURE.findall(output)}
    stop = STOP.search(log) or STOP.search(output)
    if stop:
        return {}, f"timestep too small at {float(stop.group(1)) * 1e9:.2f} ns"
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        lines = [line.strip() for line in (output + "\n" + log).splitlines() if "error" in line.lower()]
        return {}, "no figure (" + ", ".join(missing) + ")" + (f": {lines[0][:80]}" if lines else "")
    return figures, ""


def run_one(config, ftw, condition, runs):
    name = f"ftw{ftw}_{condition}"
    out = runs / name
    (ROOT / runs).mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", config, f"tone_ftw{ftw}", *CONDITIONS[condition][0], "-j", "1", "--out", str(out)]
    start = time.monotonic()
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    wall = time.monotonic() - start
    logs = sorted((ROOT / out).glob("spec/*/*/run.log"))
    log = logs[0].read_text(errors="replace") if logs else ""
    figures, failure = parse_run(done.stdout + done.stderr, log)
    if not failure and done.returncode:
        failure = f"signoff sim exited {done.returncode}"
    (ROOT / runs / f"{name}.out").write_text(done.stdout + done.stderr)
    return {"ftw": ftw, "condition": condition, "figures": figures, "failure": failure, "wall": wall,
            "command": " ".join(command), "netlists": netlists(ROOT / out)}


def stored_run(config, ftw, condition, runs):
    """One run's result from what it left in the runs folder, for a record written after the runs."""
    name = f"ftw{ftw}_{condition}"
    out = ROOT / runs / name
    command = " ".join(["signoff", "sim", config, f"tone_ftw{ftw}", *CONDITIONS[condition][0], "-j", "1",
                        "--out", (runs / name).as_posix()])
    result = {"ftw": ftw, "condition": condition, "figures": {}, "wall": 0.0, "command": command,
              "netlists": netlists(out)}
    printed = ROOT / runs / f"{name}.out"
    if not (out / ".signoff").exists():
        return {**result, "failure": "not run"}
    if not printed.exists():
        return {**result, "failure": "not finished when the record was written"}
    logs = sorted(out.glob("spec/*/*/run.log"))
    log = logs[0].read_text(errors="replace") if logs else ""
    figures, failure = parse_run(printed.read_text(), log)
    wall = printed.stat().st_mtime - (out / ".signoff").stat().st_mtime
    return {**result, "figures": figures, "failure": failure, "wall": wall}


def record(results, date, jobs):
    rows = sorted(results, key=lambda r: (list(CONDITIONS).index(r["condition"]), r["ftw"]))
    out = ["# Tones at further phase increments",
           "",
           "Generated by `tools/tones.py` (`make tones`); do not edit. Run of " + date + "; netlists: "
           + "; ".join(sorted({r.get("netlists", "unknown") for r in rows})) + ";",
           f"decode in the loop (d_cosim), the deck of `{DECK}` with each increment's stimulus, 128 samples at",
           f"200 MS/s, {jobs} runs at a time with one thread each. SFDR over DC to 100 MHz, DC excluded.",
           "",
           "| FTW | MHz | condition | SFDR dBc | Vpp diff V | sample error LSB | wall s | result |",
           "|---|---|---|---|---|---|---|---|"]
    for r in rows:
        f = r["figures"]
        cells = [f"{f[k]:.{d}f}" if k in f else "-" for k, d in zip(FIGURES, (1, 3, 4))]
        out.append(f"| {r['ftw']} | {frequency_mhz(r['ftw']):.2f} | {CONDITIONS[r['condition']][1]} | "
                   + " | ".join(cells) + f" | {r['wall']:.0f} | {(r['failure'] or 'ran through').replace('|', '/')} |")
    out += ["", "Commands (from the project's root):", ""]
    out += [f"    {r['command']}" for r in rows]
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ftw", type=int, nargs="+", default=list(FTWS), help="increments at tt, both VDDA")
    parser.add_argument("--cold-ftw", type=int, nargs="*", default=list(COLD_FTWS), help="increments at ss_cold")
    parser.add_argument("--split-ftw", type=int, nargs="*", default=list(SPLIT_FTWS),
                        help="increments at ss_cold with VDDD 1.32 V")
    parser.add_argument("--jobs", type=int, default=3, help="runs at a time (one ngspice thread each)")
    parser.add_argument("--work", default="build/tones", help="folder for stimuli, decks, configuration, runs")
    parser.add_argument("--out", default="doc/tones.md")
    parser.add_argument("--dry-run", action="store_true", help="write stimuli, decks and configuration, print the runs")
    parser.add_argument("--render", action="store_true",
                        help="write the record from the runs folder alone (wall times from its file times)")
    args = parser.parse_args(argv)
    try:
        for ftw in args.ftw + args.cold_ftw + args.split_ftw:
            stimulus.tone_cycles(ftw)
    except ValueError as error:
        parser.error(str(error))
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    work = Path(args.work)
    config = work / "tones.toml"
    runs = ([(f, "ss_cold") for f in args.cold_ftw] + [(f, "ss_cold_vddd132") for f in args.split_ftw]
            + [(f, c) for c in ("tt_vdda132", "tt") for f in args.ftw])
    if args.render:
        results = [stored_run(config.as_posix(), f, c, work / "runs") for f, c in runs]
        starts = [(ROOT / work / "runs" / f"ftw{f}_{c}" / ".signoff") for f, c in runs]
        first = min((m.stat().st_mtime for m in starts if m.exists()), default=None)
        if first is None:
            print("tones: no run in the runs folder", file=sys.stderr)
            return 1
        date = datetime.datetime.fromtimestamp(first, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
        (ROOT / args.out).write_text(record(results, date, args.jobs))
        return 1 if any(r["failure"] for r in results) else 0
    (ROOT / work / "stim").mkdir(parents=True, exist_ok=True)
    config_text = (ROOT / CONFIG).read_text()
    text = (ROOT / DECK).read_text()
    for ftw in sorted(set(args.ftw + args.cold_ftw + args.split_ftw)):
        stim = work / "stim" / f"tone_ftw{ftw}.txt"
        stimulus.write("tone", ROOT / stim, ftw=ftw)
        deck = work / f"tone_ftw{ftw}.sp"
        (ROOT / deck).write_text(tone_deck(text, ftw, stim.as_posix(), work.as_posix()))
        config_text += bench_entry(ftw, deck.as_posix())
    (ROOT / config).write_text(config_text)
    if args.dry_run:
        for ftw, condition in runs:
            print(" ".join(["signoff", "sim", config.as_posix(), f"tone_ftw{ftw}", *CONDITIONS[condition][0]]))
        return 0
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda run: run_one(config.as_posix(), run[0], run[1], work / "runs"), runs))
    (ROOT / args.out).write_text(record(results, date, args.jobs))
    failed = [r for r in results if r["failure"]]
    for r in failed:
        print(f"tones: FTW {r['ftw']} at {r['condition']}: {r['failure']}", file=sys.stderr)
    print(f"tones: {len(results) - len(failed)} of {len(results)} runs gave figures; record in {args.out}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
