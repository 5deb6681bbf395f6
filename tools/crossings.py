"""Each block's bench once at each crossing of the supplies, temperature and passives, recorded in doc/crossings.md.

The block benches of signoff/rivane.toml run through signoff sim, one thread each, a few runs at a time. A case is
one bench at one crossing. Every row of signoff/rivane.toml whose figure the bench prints is judged as signoff sim
judges it, at the crossing's settings and at any of the row's own `at` values that come along. A case passes only
if the bench ran through at the crossing, printed every figure of its rows, and met every row. A run that stops,
prints no figure, prints something that is not a figure, or exits non-zero with no missed row is a failure.
"""

import argparse
import datetime
import math
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/rivane.toml"
PENDING = "signoff/pending"
BENCHES = ("headroom", "bias_wake", "driver_cell", "driver_arrival", "driver_pd")
# name: (signoff sim arguments, words for the record). Temperature and supply are given wherever a case sets a
# parameter, so that the rows' own temperature and supply sweeps do not come along; vddd is the corner's unless set.
CROSSINGS = {
    "ss_85c": (["--corner", "ss_cold", "--at", "temp=85", "--at", "vdd=1.08"],
               "ss, 85 C, VDDA 1.08 V, VDDD 1.08 V (corner's)"),
    "tt_85c": (["--corner", "tt", "--at", "temp=85", "--at", "vdd=1.08"],
               "tt, 85 C, VDDA 1.08 V, VDDD 1.2 V (corner's)"),
    "ff_m20c": (["--corner", "ff_hot", "--at", "temp=-20", "--at", "vdd=1.08"],
                "ff, -20 C, VDDA 1.08 V, VDDD 1.32 V (corner's)"),
    "ff_vdda_high": (["--corner", "ff_hot", "--at", "temp=85", "--at", "vdd=1.32", "--at", "vddd=1.08"],
                     "ff, 85 C, VDDA 1.32 V, VDDD 1.08 V"),
    "ss_vddd_high": (["--corner", "ss_cold", "--at", "temp=-20", "--at", "vdd=1.08", "--at", "vddd=1.32"],
                     "ss, -20 C, VDDA 1.08 V, VDDD 1.32 V"),
    "rppd_wcs_ff": (["--corner", "ff_hot", "--at", "rsh_rppd=286", "--at", "temp=85", "--at", "vdd=1.32"],
                    "ff, 85 C, 1.32 V, rppd wcs (rsh_rppd 286 ohm/sq)"),
    "rppd_bcs_ss": (["--corner", "ss_cold", "--at", "rsh_rppd=234", "--at", "temp=-20", "--at", "vdd=1.08"],
                    "ss, -20 C, 1.08 V, rppd bcs (rsh_rppd 234 ohm/sq)"),
}
STOP = re.compile(r"timestep too small[^\n]*?time\s*=\s*([0-9.eE+-]+)", re.IGNORECASE)
# signoff sim prints each run as "BENCH CORNER name=value ...: figure=value, figure=value, ..." and each row it
# judges as "row NAME, met on the schematic: VALUE UNIT (at least A, at most B) at CORNER name=value ...", the
# worst run's where followed by "sample N" for a mismatch sample and "; K values from A to B" for several runs.
# A row with samples adds a run "BENCH CORNER name=value ... mismatch: figure=A..B(sigma S), ...".
ROW = re.compile(r"^row (?P<row>[\w.-]+), (?P<status>\w+)(?P<netlist>[^:]*): (?P<body>.*) at (?P<where>\S[^()]*)$")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^(\w+)=({NUMBER}(?:\.\.{NUMBER})?)(?:\(sigma {NUMBER}\))?$")
SAMPLE = re.compile(r" sample (\d+)$")


def bench_rows(config=CONFIG, root=None):
    """{bench: [(row, figure name)]} for the rows of the configuration and the files it includes."""
    root = root or ROOT
    rows, files = [], [config]
    while files:
        data = tomllib.loads((root / files.pop(0)).read_text())
        rows += data.get("spec", [])
        files += [data["include"]] if "include" in data else []
    found = {}
    for row in rows:
        bench, _, figure = row["figure"].partition(".")
        found.setdefault(bench, []).append((row["name"], figure))
    return found


def bench_decks(config=CONFIG, root=None):
    """{bench: deck path} of the configuration's [[bench]] entries that run a deck."""
    data = tomllib.loads(((root or ROOT) / config).read_text())
    return {b["name"]: b["deck"] for b in data.get("bench", []) if "deck" in b}


def arguments(bench, crossing, decks=None, root=None):
    """(signoff sim arguments, note) of a case. A deck with no {vddd} has no VDDD supply at all: signoff refuses
    the setting there, so such a bench runs at the crossing's VDDA side alone, and the note says so. A deck with
    no {rsh_rppd} holds no rppd load whose sheet resistance the crossing sets: the case does not apply, and the
    arguments are None."""
    args = list(CROSSINGS[crossing][0])
    deck = (decks or bench_decks(root=root)).get(bench)
    text = ((root or ROOT) / deck).read_text() if deck else None

    def sets(name):
        return [j for j in range(len(args) - 1) if args[j] == "--at" and args[j + 1].startswith(name + "=")]

    if text is not None and sets("rsh_rppd") and "{rsh_rppd}" not in text:
        return None, "the deck has no rppd load"
    if text is not None and sets("vddd") and "{vddd}" not in text:
        i = sets("vddd")[0]
        del args[i:i + 2]
        return args, "the deck has no VDDD: VDDA side alone"
    return args, ""


def netlists(out):
    """'schematic', or the cells that ran from their layout, from the netlists a run folder holds."""
    files = sorted(p.name for p in (out / "netlists").glob("*.spice")) if (out / "netlists").is_dir() else []
    if not files:
        return "unknown"
    drawn = [f[:-len(".spice")] for f in files if not f.endswith(".schematic.spice")]
    return "schematic" + (f", {', '.join(drawn)} extracted" if drawn else "")


def pending_rows(root=None):
    """Names of the rows that signoff/pending lists as open (keys rivane:spec:ROW)."""
    names = set()
    for line in ((root or ROOT) / PENDING).read_text().splitlines():
        key = line.split()[0] if line.strip() and not line.startswith("#") else ""
        if key.startswith("rivane:spec:"):
            names.add(key.split(":", 2)[2])
    return names


def settings(where):
    """{name: float} of a where such as 'ff_hot rsh_rppd=286.0 temp=85.0 vdd=1.32' (corner under 'corner')."""
    words = where.split()
    out = {"corner": words[0]} if words else {}
    for word in words[1:]:
        name, _, value = word.partition("=")
        try:
            out[name] = float(value)
        except ValueError:
            out[name] = value
    return out


def crossing_settings(arguments):
    """The corner and the --at values of a case's signoff sim arguments."""
    out = {}
    for flag, value in zip(arguments, arguments[1:]):
        if flag == "--corner":
            out["corner"] = value
        elif flag == "--at":
            name, _, number = value.partition("=")
            out[name] = float(number)
    return out


def parse_output(text, bench):
    """The runs and row verdicts signoff sim printed for a bench.

    runs: [{where, figures {name: text}, garbled [words that are not figures]}]
    verdicts: [{row, status, netlist, value, limit, where}]
    """
    runs, verdicts = [], []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith(bench + " ") and ":" in line:
            where, _, rest = line[len(bench) + 1:].partition(": ")
            figures, garbled = {}, []
            for word in (w.strip() for w in rest.split(", ")):
                match = FIGURE.match(word)
                if match:
                    figures[match.group(1)] = match.group(2)
                elif word:
                    garbled.append(word)
            runs.append({"where": where.strip(), "figures": figures, "garbled": garbled})
            continue
        match = ROW.match(line)
        if match:
            body = match.group("body")
            value, _, limit = body.partition(" (")
            where = SAMPLE.sub(r" sample=\1", match.group("where").partition(";")[0].strip())
            verdicts.append({"row": match.group("row"), "status": match.group("status"),
                             "netlist": match.group("netlist").replace(" on the ", "").strip(),
                             "value": value.strip(), "limit": limit.rstrip(")").strip(), "where": where})
    return runs, verdicts


def finite(text):
    """True if a figure's text (a number or a range a..b) holds only finite numbers."""
    try:
        return all(math.isfinite(float(part)) for part in text.split(".."))
    except ValueError:
        return False


def judge(bench, crossing, output, log, returncode, rows, args=None):
    """(runs, verdicts, failures) of one case; the case passes only with no failure."""
    runs, verdicts = parse_output(output, bench)
    failures = []
    stop = STOP.search(output) or STOP.search(log)
    if stop:
        failures.append(f"timestep too small at {float(stop.group(1)) * 1e9:.2f} ns")
    if not runs:
        errors = [l.strip() for l in (output + "\n" + log).splitlines() if "error" in l.lower()]
        failures.append("no run printed" + (f": {errors[0][:160]}" if errors else ""))
    wanted = crossing_settings(args or CROSSINGS[crossing][0])
    if runs and not any(all(settings(r["where"]).get(k) == v for k, v in wanted.items()) for r in runs):
        failures.append("no run at the crossing's settings")
    for run in runs:
        missing = [f for _, f in rows if f not in run["figures"]]
        if run["garbled"]:
            failures.append(f"{run['where']}: not a figure: {', '.join(run['garbled'])[:100]}")
        if missing:
            failures.append(f"{run['where']}: no figure {', '.join(dict.fromkeys(missing))}")
        bad = [f for _, f in rows if f in run["figures"] and not finite(run["figures"][f])]
        if bad:
            failures.append(f"{run['where']}: not a number: {', '.join(bad)}")
    for verdict in verdicts:
        if verdict["status"] != "met":
            failures.append(f"{verdict['row']} {verdict['status']}: {verdict['value']} ({verdict['limit']}) "
                            f"at {verdict['where']}")
    for row, _ in rows:
        if runs and not any(v["row"] == row for v in verdicts):
            failures.append(f"{row}: no verdict")
    if returncode and not any(v["status"] == "missed" for v in verdicts):
        failures.append(f"signoff sim exited {returncode}")
    return runs, verdicts, list(dict.fromkeys(failures))


def command(bench, crossing, runs, args=None):
    return ["signoff", "sim", CONFIG, bench, *(args or CROSSINGS[crossing][0]), "-j", "1",
            "--out", (runs / f"{bench}_{crossing}").as_posix()]


def read_log(out):
    logs = sorted(out.glob("spec/*/*/run.log"))
    return "\n".join(p.read_text(errors="replace") for p in logs)


def run_one(bench, crossing, runs, rows):
    (ROOT / runs).mkdir(parents=True, exist_ok=True)
    args, note = arguments(bench, crossing)
    if args is None:
        return not_applicable(bench, crossing, note)
    start = time.monotonic()
    done = subprocess.run(command(bench, crossing, runs, args), cwd=ROOT, capture_output=True, text=True)
    wall = time.monotonic() - start
    printed = done.stdout + done.stderr
    (ROOT / runs / f"{bench}_{crossing}.out").write_text(printed + f"\nexit {done.returncode}\n")
    return case(bench, crossing, runs, printed, read_log(ROOT / runs / f"{bench}_{crossing}"), done.returncode,
                wall, rows)


def not_applicable(bench, crossing, note):
    return {"bench": bench, "crossing": crossing, "runs": [], "verdicts": [], "failures": [], "wall": 0.0,
            "command": None, "note": note, "netlists": None}


def case(bench, crossing, runs, printed, log, returncode, wall, rows):
    args, note = arguments(bench, crossing)
    if args is None:
        return not_applicable(bench, crossing, note)
    found, verdicts, failures = judge(bench, crossing, printed, log, returncode, rows, args)
    return {"bench": bench, "crossing": crossing, "runs": found, "verdicts": verdicts, "failures": failures,
            "wall": wall, "command": " ".join(command(bench, crossing, runs, args)), "note": note,
            "netlists": netlists(ROOT / runs / f"{bench}_{crossing}")}


EXIT = re.compile(r"\nexit (-?\d+)\n?$")


def stored_case(bench, crossing, runs, rows):
    """One case from what its run left in the runs folder (the printed output ends with 'exit N')."""
    out = ROOT / runs / f"{bench}_{crossing}"
    printed = ROOT / runs / f"{bench}_{crossing}.out"
    if arguments(bench, crossing)[0] is None:
        return not_applicable(bench, crossing, arguments(bench, crossing)[1])
    if not printed.exists():
        result = case(bench, crossing, runs, "", "", 0, 0.0, rows)
        return {**result, "failures": ["not run" if not out.exists() else "not finished when the record was written"]}
    text = printed.read_text(errors="replace")
    code = EXIT.search(text)
    result = case(bench, crossing, runs, text, read_log(out), int(code.group(1)) if code else 0,
                  printed.stat().st_mtime - out.stat().st_mtime if out.exists() else 0.0, rows)
    if not code:
        result["failures"].append("no exit status recorded")
    return result


def extra(where, crossing):
    """What a run's where sets beyond the crossing's own settings (a row's own `at` that came along)."""
    wanted = crossing_settings(CROSSINGS[crossing][0])
    words = [f"{k}={v:g}" for k, v in settings(where).items() if k != "corner" and k not in wanted]
    return " ".join(words)


def record(results, date, jobs, pending):
    crossings = list(CROSSINGS)
    by_case = {(r["bench"], r["crossing"]): r for r in results}
    kinds = {}
    for r in results:
        if r["command"] is not None:
            kinds.setdefault(r["netlists"], []).append(r["bench"])
    netlist_words = "; ".join(f"{k} ({', '.join(dict.fromkeys(b))})" for k, b in kinds.items())
    out = ["# Crossings",
           "",
           "Generated by `tools/crossings.py` (`make crossings`); do not edit. Run of " + date + ".",
           f"Netlists as the run folders hold them: {netlist_words}.",
           f"Each block bench of `{CONFIG}` runs once at each crossing through `signoff sim`, {jobs} runs at a time with",
           "one thread each. Every row whose figure a bench prints is judged against its own limit at the crossing,",
           "whatever corners the row itself names; a bench that does not run through, or a figure missing, is a",
           "failure. Where a row has its own `at` values (the headroom rows' rsh_rppd), those runs come along and",
           "are judged too. The whole-macro benches (tone, dcsweep, offset_inl, wakeup, pd, power) are not run",
           "here: the tone at ss, 85 C, 1.08 V is a row of its own (sfdr_ss_hot, sample_error_ss_hot), as are",
           "the tone at VDDA 1.32 V over VDDD 1.08 V at ss_cold and pd with VDDD 1.08 V at ff_hot. A bench whose",
           "deck has no VDDD supply runs a split-supply crossing at its VDDA side alone (marked VDDA alone); the rppd",
           "crossings apply only to a deck that holds the rppd load with the kit's sheet resistance as a parameter",
           "(n/a elsewhere).",
           "",
           "## Crossings",
           "",
           "| crossing | conditions | signoff sim arguments |",
           "|---|---|---|"]
    for name in crossings:
        out.append(f"| {name} | {CROSSINGS[name][1]} | `{' '.join(CROSSINGS[name][0])}` |")
    out += ["", "## Cases", "", "| bench | " + " | ".join(crossings) + " |",
            "|---|" + "---|" * len(crossings)]
    for bench in BENCHES:
        cells = []
        for name in crossings:
            r = by_case.get((bench, name))
            if r is not None and r["command"] is None:
                cells.append("n/a")
                continue
            word = "-" if r is None else ("pass" if not r["failures"] else "**fail**")
            cells.append(word + (" (VDDA alone)" if r is not None and r.get("note") else ""))
        out.append(f"| {bench} | " + " | ".join(cells) + " |")
    out += ["", "## Figures against their rows", "",
            "A row marked (pending) is open in `signoff/pending` at its own corners already.", "",
            "| bench | crossing | also set | row | figure | limit | result |",
            "|---|---|---|---|---|---|---|"]
    for r in results:
        for v in r["verdicts"]:
            mark = " (pending)" if v["row"] in pending else ""
            result = "pass" if v["status"] == "met" else f"**{v['status']}**"
            out.append(f"| {r['bench']} | {r['crossing']} | {extra(v['where'], r['crossing']) or '-'} | "
                       f"{v['row']}{mark} | {v['value']} | {v['limit']} | {result} |")
    failing = [r for r in results if r["failures"]]
    out += ["", "## Failing cases", ""]
    if not failing:
        out.append("None.")
    for r in failing:
        out.append(f"- {r['bench']} at {r['crossing']}: " + "; ".join(f.replace("|", "/") for f in r["failures"]))
        for run in r["runs"]:
            shown = ", ".join(f"{k}={v}" for k, v in run["figures"].items())
            out.append(f"  - printed at {run['where']}: {shown}")
    out += ["", "## Commands", "", "From the project's root, with wall time and netlists:", ""]
    out += [f"    {r['command']}    # {r['wall']:.0f} s, {r['netlists']}" for r in results if r["command"]]
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bench", nargs="+", default=list(BENCHES), choices=BENCHES)
    parser.add_argument("--crossing", nargs="+", default=list(CROSSINGS), choices=list(CROSSINGS))
    parser.add_argument("--jobs", type=int, default=2, help="runs at a time (one ngspice thread each)")
    parser.add_argument("--work", default="build/work_crossings/runs", help="folder for the runs")
    parser.add_argument("--out", default="doc/crossings.md")
    parser.add_argument("--dry-run", action="store_true", help="print the runs and stop")
    parser.add_argument("--render", action="store_true", help="write the record from the runs folder alone")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    runs = Path(args.work)
    rows = bench_rows()
    missing = [b for b in args.bench if not rows.get(b)]
    if missing:
        print(f"crossings: no row of {CONFIG} reads {', '.join(missing)}", file=sys.stderr)
        return 1
    cases = [(b, c) for c in args.crossing for b in args.bench]
    if args.dry_run:
        for bench, crossing in cases:
            args, note = arguments(bench, crossing)
            print(" ".join(command(bench, crossing, runs, args)) if args else f"# {bench} at {crossing}: n/a, {note}")
        return 0
    if args.render:
        results = [stored_case(b, c, runs, rows[b]) for b, c in cases]
        marks = [ROOT / runs / f"{b}_{c}" for b, c in cases]
        first = min((m.stat().st_mtime for m in marks if m.exists()), default=None)
        if first is None:
            print("crossings: no run in the runs folder", file=sys.stderr)
            return 1
        date = datetime.datetime.fromtimestamp(first, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    else:
        date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            results = list(pool.map(lambda c: run_one(c[0], c[1], runs, rows[c[0]]), cases))
    (ROOT / args.out).write_text(record(results, date, args.jobs, pending_rows()))
    failed = [r for r in results if r["failures"]]
    results_run = [r for r in results if r["command"]]
    for r in failed:
        print(f"crossings: {r['bench']} at {r['crossing']}: {'; '.join(r['failures'])}", file=sys.stderr)
    print(f"crossings: {len(results_run) - len(failed)} of {len(results_run)} cases passed; record in {args.out}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
