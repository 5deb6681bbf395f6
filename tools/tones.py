"""The whole-macro tone at further phase increments and supplies, recorded in doc/tones.md (make tones).

Each increment gets its stimulus, a copy of benches/tone.sp that reads it, and a [[bench]] in a scratch
configuration under build/, so no row of the sign-off sees it. The runs go through signoff sim, a few at a
time with one thread each; a run that stops ('timestep too small') or prints no figure is recorded as such.
Beside each condition the model bench runs once at the same corner and supplies without mismatch, and the record
gives the model's SFDR at each increment and its difference from the transistors'. A record written from the
runs folder alone (--render) keeps the figures of the previous record for the runs that are not in the folder,
marked as not rerun.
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
MODEL_CONFIG = "signoff/rivane.toml"
# a row of the record: FTW, MHz, condition, the three figures, then the model's columns when it has them
ROW = re.compile(r"^\| (\d+) \| [0-9.]+ \| ([^|]+?) \| ([^|]*) \| ([^|]*) \| ([^|]*) \|")
RUN_DATE = re.compile(r"Run of (\d{4}-\d\d-\d\d \d\d:\d\d UTC)")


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
    # each output on its own, beside the model's (tools/model_run.py --waveform)
    writes = [i for i, line in enumerate(lines) if line.startswith("wrdata tone.dat ")]
    if len(writes) != 1:
        raise ValueError(f"{DECK}: expected one 'wrdata tone.dat' line, found {len(writes)}")
    lines.insert(writes[0] + 1, "wrdata tone_se.dat v(outp) v(outn)")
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


def read_model_sfdr(path):
    """{increment: SFDR dBc} from the model bench's sfdr.txt ('increment sfdr_dbc amplitude_v' lines)."""
    out = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        try:
            if len(fields) != 3:
                raise ValueError
            increment, dbc = int(fields[0]), float(fields[1])
            float(fields[2])
        except ValueError:
            raise ValueError(f"{path}:{number}: not 'increment sfdr_dbc amplitude_v': {line[:60]!r}") from None
        if increment in out:
            raise ValueError(f"{path}:{number}: increment {increment} twice")
        out[increment] = dbc
    if not out:
        raise ValueError(f"{path}: no increment")
    return out


def model_command(condition, runs):
    return ["signoff", "sim", MODEL_CONFIG, "model", *CONDITIONS[condition][0], "--samples", "0", "-j", "1",
            "--out", (runs / f"model_{condition}").as_posix()]


def stored_model(condition, runs):
    """The model's SFDR by increment at one condition from its run in the runs folder, or the reason there is none."""
    out = ROOT / runs / f"model_{condition}"
    printed = ROOT / runs / f"model_{condition}.out"
    if not (out / ".signoff").exists():
        return {}, "model not run"
    if not printed.exists():
        return {}, "model not finished"
    found = sorted(out.glob("spec/model/*/model/sfdr.txt"))
    if len(found) != 1:
        return {}, f"model: {len(found)} sfdr.txt in {out.as_posix()}"
    try:
        return read_model_sfdr(found[0]), ""
    except (OSError, ValueError) as error:
        return {}, f"model: {error}"


def run_model(condition, runs):
    (ROOT / runs).mkdir(parents=True, exist_ok=True)
    done = subprocess.run(model_command(condition, runs), cwd=ROOT, capture_output=True, text=True)
    (ROOT / runs / f"model_{condition}.out").write_text(done.stdout + done.stderr)
    return stored_model(condition, runs)


def with_model(results, models):
    """Each run's result with the model's SFDR at its increment and condition, or why there is none."""
    out = []
    for r in results:
        values, failure = models.get(r["condition"], ({}, "model not run"))
        if not failure and r["ftw"] not in values:
            failure = f"model: no increment {r['ftw']}"
        out.append({**r, "model": None if failure else values[r["ftw"]], "model_failure": failure})
    return out


def previous_rows(text):
    """{(ftw, condition words): (sfdr, vpp, sample error, wall s, date, netlists)} of a record's rows that ran
    through or were kept from an earlier run."""
    date = RUN_DATE.search(text)
    nets = re.search(r"; netlists: ([^;]+);", text)
    rows = {}
    for line in text.splitlines():
        m = ROW.match(line)
        if m and "ran through" in line or m and "not rerun" in line:
            ftw, words, *cells = m.groups()
            rerun = re.search(r"not rerun: the run of ([^|;)]+)", line)
            when = rerun.group(1).strip() if rerun else (date.group(1) if date else "an earlier run")
            wall = line.rstrip(" |").split("|")[-2].strip()
            rows[(int(ftw), words.strip())] = (*[c.strip() for c in cells], wall, when,
                                               nets.group(1).strip() if nets else "unknown")
    return rows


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


def record(results, date, jobs, runs=Path("build/tones/runs")):
    rows = sorted(results, key=lambda r: (list(CONDITIONS).index(r["condition"]), r["ftw"]))
    conditions = [c for c in CONDITIONS if any(r["condition"] == c for r in rows)]
    out = ["# Tones at further phase increments",
           "",
           "Generated by `tools/tones.py` (`make tones`); do not edit. Run of " + date + "; netlists: "
           + "; ".join(sorted({r.get("netlists", "unknown") for r in rows})) + ";",
           f"decode in the loop (d_cosim), the deck of `{DECK}` with each increment's stimulus, 128 samples at",
           f"200 MS/s, {jobs} runs at a time with one thread each. SFDR over DC to 100 MHz, DC excluded.",
           "The model (`model/rivane_dac.sv`) on the model bench's parameters at the same corner and supplies,",
           "without mismatch (`signoff sim signoff/rivane.toml model ... --samples 0`), at the same increment and",
           "over the same 128 samples; 'model - tr.' is its SFDR less the transistors'.",
           "",
           "| FTW | MHz | condition | SFDR dBc | Vpp diff V | sample error LSB | model dBc | model - tr. dB | wall s "
           "| result |",
           "|---|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        f = r["figures"]
        cells = [f"{f[k]:.{d}f}" if k in f else "-" for k, d in zip(FIGURES, (1, 3, 4))]
        model = r.get("model")
        cells.append(f"{model:.1f}" if model is not None else "-")
        cells.append(f"{model - f['sfdr_dbc']:+.1f}" if model is not None and "sfdr_dbc" in f else "-")
        result = r["failure"] or "ran through"
        if r.get("model_failure") and r.get("model_failure") != "model not run":
            result += "; " + r["model_failure"]
        out.append(f"| {r['ftw']} | {frequency_mhz(r['ftw']):.2f} | {CONDITIONS[r['condition']][1]} | "
                   + " | ".join(cells) + f" | {r['wall']:.0f} | {result.replace('|', '/')} |")
    out += ["", "Commands (from the project's root):", ""]
    out += [f"    {r['command']}" for r in rows if not r["failure"].startswith("not rerun")]
    out += [f"    {' '.join(model_command(c, Path(runs)))}" for c in conditions
            if any(r["condition"] == c and r.get("model") is not None for r in rows)]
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
    conditions = sorted({c for _, c in runs}, key=list(CONDITIONS).index)
    if args.render:
        results = [stored_run(config.as_posix(), f, c, work / "runs") for f, c in runs]
        starts = [(ROOT / work / "runs" / f"ftw{f}_{c}" / ".signoff") for f, c in runs]
        first = min((m.stat().st_mtime for m in starts if m.exists()), default=None)
        if first is None:
            print("tones: no run in the runs folder", file=sys.stderr)
            return 1
        old = previous_rows((ROOT / args.out).read_text()) if (ROOT / args.out).exists() else {}
        for k, r in enumerate(results):
            kept = old.get((r["ftw"], CONDITIONS[r["condition"]][1]))
            if r["failure"] == "not run" and kept:
                figures = {}
                for name, cell in zip(FIGURES, kept[:3]):
                    try:
                        figures[name] = float(cell)
                    except ValueError:
                        pass
                try:
                    wall = float(kept[3])
                except ValueError:
                    wall = 0.0
                results[k] = {**r, "figures": figures, "wall": wall, "netlists": kept[5],
                              "failure": f"not rerun: the run of {kept[4]}"}
        models = {c: stored_model(c, work / "runs") for c in conditions}
        results = with_model(results, models)
        date = datetime.datetime.fromtimestamp(first, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
        (ROOT / args.out).write_text(record(results, date, args.jobs, work / "runs"))
        missed = [r for r in results if (r["failure"] and not r["failure"].startswith("not rerun"))
                  or r["model_failure"]]
        return 1 if missed else 0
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
        modelled = pool.map(lambda c: (c, run_model(c, work / "runs")), conditions)
        results = list(pool.map(lambda run: run_one(config.as_posix(), run[0], run[1], work / "runs"), runs))
        models = dict(modelled)
    results = with_model(results, models)
    (ROOT / args.out).write_text(record(results, date, args.jobs, work / "runs"))
    failed = [r for r in results if r["failure"] or r["model_failure"]]
    for r in failed:
        print(f"tones: FTW {r['ftw']} at {r['condition']}: {r['failure'] or r['model_failure']}", file=sys.stderr)
    print(f"tones: {len(results) - len(failed)} of {len(results)} runs gave figures; record in {args.out}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
