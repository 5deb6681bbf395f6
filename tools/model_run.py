"""Runs of the real-number model: parameter files, the tone bench in Icarus, and the SFDR of every increment.

The model (model/rivane_dac.sv) reads its parameter file itself and stops on any fault in it; this tool writes
and reads the same format for building variants, compiles and runs the bench, and takes the SFDR of each
increment's coherent record with measure.sfdr (DC excluded, up to 100 MHz), summed clock period by clock period.
"""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
import warnings
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import measure  # noqa: E402
import rivane_table  # noqa: E402

SOURCES = [ROOT / "model" / "rivane_dac_tb.sv", ROOT / "model" / "rivane_dac.sv", ROOT / "rtl" / "rivane_decode.sv"]
CLOCK_PERIOD = 5e-9  # s, 200 MS/s, as the bench drives it
FMAX = 100e6  # Hz, top of the spur band
CODES = rivane_table.CODES
FULL_SCALE = 2e-3  # A over all 1023 LSB
IREF = 50e-6  # A
VDDA = 1.2  # V
SETTLE = 8  # clocks from the accumulator's reset to the record
MIN_SETTLE = 5  # two decode registers, the retiming fall, one period for the last transition of the tone before
HEADER = ("vref", "iref", "rload_p", "rload_n", "tau_p", "tau_n", "t_wake", "c_fixed_p", "c_fixed_n")
LABELS = ("corner", "seed", "source")


class ModelError(ValueError):
    """A refused input, a failed tool or run, or a dump that does not hold what was run."""


@dataclass
class Cell:
    name: str
    weight: float  # LSB, negative when the cell's output pair is swapped
    current: float  # A
    conductance: float  # S
    delay: float  # s, CLK falling to the 50 % point of the current
    ramp: float  # s
    q_on: float  # C
    q_off: float  # C
    c_on: float = 0.0  # F at vref, the drain on the output that has the cell's current
    c_off: float = 0.0  # F at vref, the drain on the other output
    cv_on: float = 0.0  # F/V, slope of c_on with the output's voltage
    cv_off: float = 0.0  # F/V
    qv_on: float = 0.0  # C/V, slope of q_on with the taking output's voltage less the losing one's at the fall
    qv_off: float = 0.0  # C/V, of q_off


@dataclass
class Params:
    vref: float
    iref: float
    rload_p: float
    rload_n: float
    tau_p: float
    tau_n: float
    t_wake: float
    c_fixed_p: float
    c_fixed_n: float
    cells: list = field(default_factory=list)
    labels: dict = field(default_factory=dict)

    def cell(self, name):
        for c in self.cells:
            if c.name == name:
                return c
        raise KeyError(name)

    def with_cells(self, change, names):
        """A copy with change(cell) applied to the named cells."""
        names = set(names)
        unknown = names - {c.name for c in self.cells}
        if unknown:
            raise KeyError(sorted(unknown))
        return replace(self, cells=[change(c) if c.name in names else c for c in self.cells], labels=dict(self.labels))


def ideal_params(delay=150e-12, ramp=40e-12, rload=100.0, tau=100e-12):
    """Every cell at weight x 2 mA / 1023 for 50 uA of IREF, no conductance, equal timing, no charge, and all
    the capacitance fixed (tau / rload)."""
    lsb = FULL_SCALE / rivane_table.FULL_SCALE
    cells = [Cell(n, w, w * lsb, 0.0, delay, ramp, 0.0, 0.0)
             for n, w in zip(rivane_table.CONTROL_NAMES, rivane_table.WEIGHTS)]
    return Params(vref=round(VDDA - rload * FULL_SCALE / 2, 9), iref=IREF, rload_p=rload, rload_n=rload, tau_p=tau,
                  tau_n=tau, t_wake=0.0, c_fixed_p=tau / rload, c_fixed_n=tau / rload, cells=cells,
                  labels={"corner": "ideal", "source": "tools/model_run.py --ideal"})


def write_params(params, path):
    """The parameter file, every number written to round-trip exactly."""
    def f(x):
        return repr(float(x))
    lines = [f"{k} {v}" for k, v in params.labels.items()]
    lines += [f"{k} {f(getattr(params, k))}" for k in HEADER]
    lines.append("# cell NAME WEIGHT_LSB CURRENT_A CONDUCTANCE_S DELAY_S RAMP_S Q_ON_C Q_OFF_C C_ON_F C_OFF_F "
                 "CV_ON_F/V CV_OFF_F/V QV_ON_C/V QV_OFF_C/V")
    for c in params.cells:
        lines.append(f"cell {c.name} " + " ".join(f(x) for x in (c.weight, c.current, c.conductance, c.delay, c.ramp,
                                                                 c.q_on, c.q_off, c.c_on, c.c_off, c.cv_on,
                                                                 c.cv_off, c.qv_on, c.qv_off)))
    Path(path).write_text("\n".join(lines) + "\n")


def _number(text, where):
    try:
        x = float(text)
    except ValueError:
        raise ModelError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(x):
        raise ModelError(f"{where}: '{text}' is not finite")
    return x


def read_params(path):
    """The parameter file as the model reads it, with the same refusals."""
    try:
        text = Path(path).read_text()
    except OSError as err:
        raise ModelError(f"cannot read {path}: {err.strerror}") from None
    values, labels, cells = {}, {}, []
    for number, line in enumerate(text.splitlines(), 1):
        where = f"{path}:{number}"
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        key = fields[0]
        if key == "cell":
            if len(fields) != 15:
                raise ModelError(f"{where}: a cell line has NAME and thirteen numbers, got {len(fields) - 1} fields")
            cells.append(Cell(fields[1], *(_number(x, where) for x in fields[2:])))
        elif key in LABELS:
            if len(fields) < 2:
                raise ModelError(f"{where}: {key} without a value")
            if key != "source" and key in labels:
                raise ModelError(f"{where}: {key} given twice")
            if key == "seed" and (len(fields) != 2 or not re.fullmatch(r"[+-]?\d+", fields[1])):
                raise ModelError(f"{where}: seed is not one integer")
            labels[key] = " ".join(fields[1:])
        elif key in HEADER:
            if len(fields) != 2:
                raise ModelError(f"{where}: {key} needs one number")
            if key in values:
                raise ModelError(f"{where}: {key} given twice")
            values[key] = _number(fields[1], where)
        else:
            raise ModelError(f"{where}: unknown key {key}")
    missing = [k for k in HEADER if k not in values]
    if missing:
        raise ModelError(f"{path}: no {', '.join(missing)}")
    names = [c.name for c in cells]
    if names != rivane_table.CONTROL_NAMES:
        raise ModelError(f"{path}: cells {names} are not the control word's {rivane_table.CONTROL_NAMES}")
    for c, w in zip(cells, rivane_table.WEIGHTS):
        if abs(c.weight) != w:
            raise ModelError(f"{path}: cell {c.name} weight {c.weight}, the decode's is {w}")
        if c.current <= 0 or c.ramp < 0 or c.delay < c.ramp / 2 or c.c_on < 0 or c.c_off < 0:
            raise ModelError(f"{path}: cell {c.name} has a non-positive current, a negative ramp or capacitance, "
                             "or a ramp that starts before CLK falls")
    for k in ("iref", "rload_p", "rload_n", "tau_p", "tau_n"):
        if values[k] <= 0:
            raise ModelError(f"{path}: {k} {values[k]} is not positive")
    if values["t_wake"] < 0:
        raise ModelError(f"{path}: t_wake is negative")
    for k in ("c_fixed_p", "c_fixed_n"):
        if values[k] < 0:
            raise ModelError(f"{path}: {k} {values[k]} is negative")
    negative = sum(min(c.conductance, 0.0) for c in cells)
    for k in ("rload_p", "rload_n"):
        if 1 + values[k] * negative <= 0:
            raise ModelError(f"{path}: the negative conductances leave no positive node conductance on {k}")
    return Params(**values, cells=cells, labels=labels)


STATIC = ("current", "conductance", "c_on", "c_off", "cv_on", "cv_off")  # a cell's DC and small-signal part
TIMING = ("delay", "ramp", "q_on", "q_off", "qv_on", "qv_off")  # its switching part


def combine(static, timing):
    """Parameters with each cell's current, conductance and capacitance from `static` and its delay, ramp and
    charges from `timing`; the header (loads, RC, vref) from `static`. Splits a sample's loss into its two parts."""
    names = [c.name for c in static.cells]
    if names != [c.name for c in timing.cells]:
        raise ModelError("the two parameter files do not hold the same cells")
    cells = [replace(s, **{k: getattr(w, k) for k in TIMING}) for s, w in zip(static.cells, timing.cells)]
    labels = dict(static.labels)
    labels["source"] = (f"currents from {static.labels.get('source', '?')}; timing from "
                        f"{timing.labels.get('source', '?')}")
    return replace(static, cells=cells, labels=labels)


def parse_increments(text):
    """'1-204' or '7,56,64' or a mix, in the order given."""
    out = []
    for part in text.split(","):
        m = re.fullmatch(r"\s*(\d+)\s*(?:-\s*(\d+)\s*)?", part)
        if not m:
            raise ModelError(f"increments: '{part}' is not N or N-M")
        lo, hi = int(m.group(1)), int(m.group(2) or m.group(1))
        if lo > hi:
            raise ModelError(f"increments: {part} runs backwards")
        out += range(lo, hi + 1)
    for k in out:
        if not 1 <= k < CODES // 2:
            raise ModelError(f"increments: {k} is outside 1 to {CODES // 2 - 1}")
    return out


def cycles_of(increment, samples):
    """Signal cycles in a record; the record must hold a whole number of them."""
    if (increment * samples) % CODES:
        raise ModelError(f"increment {increment} gives {increment * samples / CODES} cycles in {samples} samples, "
                         "not a whole number")
    return increment * samples // CODES


def _tool(name):
    path = shutil.which(name)
    if path is None:
        raise ModelError(f"{name} is not on the PATH")
    return path


ENGINES = ("verilator", "icarus")
# Verilator's width lints only: the model reads bytes of its 39-bit words through 32-bit indices and loops on
# $fgets's count; every other warning stops the build
VERILATOR_FLAGS = ["--binary", "--timing", "-Wno-WIDTHTRUNC", "-Wno-WIDTHEXPAND", "-j", "1"]


def compile_model(out, engine="icarus"):
    """The bench built in OUT: Icarus's model.vvp, or Verilator's executable (OUT/verilated/Vrivane_dac_tb), which
    runs the same sources about 13 times faster and writes the same dump byte for byte (tests/test_model.py)."""
    if engine not in ENGINES:
        raise ModelError(f"engine {engine!r} is not one of {', '.join(ENGINES)}")
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    sources = [str(s) for s in SOURCES]
    if engine == "icarus":
        built = out / "model.vvp"
        cmd = [_tool("iverilog"), "-g2012", "-I", str(ROOT / "rtl"), "-o", str(built)] + sources
    else:
        folder = out / "verilated"
        shutil.rmtree(folder, ignore_errors=True)
        built = folder / "Vrivane_dac_tb"
        cmd = [_tool("verilator"), *VERILATOR_FLAGS, f"-I{ROOT / 'rtl'}", "--top-module", "rivane_dac_tb",
               "-Mdir", str(folder)] + sources
    env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    result = subprocess.run(cmd, capture_output=True, text=True, env=env)
    (out / "compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not built.is_file():
        raise ModelError(f"{cmd[0]} failed ({result.returncode}):\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return built


def run_model(vvp, params_path, increments, out, samples=CODES, settle=SETTLE, vdda=VDDA, iref=IREF,
              pd_until_ns=None):
    """Runs the bench that compile_model built (a .vvp in Icarus, else Verilator's executable); returns the dump's
    path. A model stop ($fatal) or a failing run raises ModelError."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    if settle < MIN_SETTLE:
        raise ModelError(f"settle {settle} is under {MIN_SETTLE} clocks")
    for k in increments:
        cycles_of(k, samples)
    listing = out / "increments.txt"
    listing.write_text("".join(f"{k}\n" for k in increments))
    dump = out / "dump.txt"
    if dump.exists():
        dump.unlink()
    run = [_tool("vvp"), "-n", str(vvp)] if Path(vvp).suffix == ".vvp" else [str(vvp)]
    cmd = [*run, f"+params={Path(params_path).resolve()}", f"+increments={listing}",
           f"+samples={samples}", f"+settle={settle}", f"+dump={dump}", f"+vdda={vdda!r}", f"+iref={iref!r}"]
    if pd_until_ns is not None:
        cmd.append(f"+pd_until={pd_until_ns!r}")
    result = subprocess.run(cmd, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (out / "run.log").write_text(log)
    # Icarus prints FATAL and ERROR, Verilator %Fatal and %Error
    stop = re.compile(r"FATAL|ERROR|%Fatal|%Error")
    if result.returncode != 0 or stop.search(log):
        message = [line for line in log.splitlines() if "rivane_dac" in line or stop.search(line)]
        raise ModelError(f"the model's run failed ({result.returncode}): " + ("; ".join(message) or log.strip()[-500:]))
    return dump


@dataclass
class Dump:
    period: float  # s
    samples: int
    settle: int
    records: list  # (increment, t0 in s)
    t: np.ndarray  # s
    v: np.ndarray  # V, OUTP - OUTN


MARK = re.compile(r"^[a-z].*\n?", re.M)  # header, record and end lines; point lines start with a number


def read_dump(path):
    """The bench's dump: header, points, record starts and end mark; any gap or garbled line raises."""
    try:
        text = Path(path).read_text()
    except OSError as err:
        raise ModelError(f"cannot read {path}: {err.strerror}") from None
    if not text.strip():
        raise ModelError(f"{path}: empty dump")
    marks = list(MARK.finditer(text))
    head = marks[0].group().split() if marks and marks[0].start() == 0 else []
    try:
        if len(head) != 4 or head[0] != "p":
            raise ValueError
        period, samples, settle = float(head[1]) * 1e-12, int(head[2]), int(head[3])
    except ValueError:
        raise ModelError(f"{path}:1: not a header 'p PERIOD_PS SAMPLES SETTLE': {text[:60]!r}") from None
    records, blocks, end = [], [], None
    for mark, following in zip(marks, marks[1:] + [None]):
        fields = mark.group().split()
        try:
            if mark is marks[0]:
                pass
            elif fields[0] == "r" and len(fields) == 3 and end is None:
                records.append((int(fields[1]), float(fields[2]) * 1e-12))
            elif fields[0] == "e" and len(fields) == 2 and end is None:
                end = float(fields[1]) * 1e-12
            else:
                raise ValueError
        except ValueError:
            raise ModelError(f"{path}: garbled line {mark.group()[:60]!r}") from None
        block = text[mark.end():following.start() if following else len(text)]
        if block and end is not None:
            raise ModelError(f"{path}: text after the end mark")
        if block:
            blocks.append(_points(block, path))
    if end is None:
        raise ModelError(f"{path}: no end mark (the run stopped early)")
    if not blocks:
        raise ModelError(f"{path}: no points")
    data = np.concatenate(blocks)
    t = data[:, 0] * 1e-12
    if np.any(np.diff(t) < 0):
        raise ModelError(f"{path}: time goes backwards")
    return Dump(period, samples, settle, records, t, data[:, 1] * 1e-6)


def _points(block, path):
    """Lines of 'T_PS V_UV' as an (n, 2) array, read in one pass; the first bad line is named."""
    lines = block.count("\n") + (not block.endswith("\n"))
    with warnings.catch_warnings():
        warnings.simplefilter("error")
        try:
            numbers = np.fromstring(block, sep=" ")
        except (ValueError, DeprecationWarning):
            numbers = None
    if numbers is None or numbers.size != 2 * lines or not np.all(np.isfinite(numbers)):
        for line in block.splitlines():
            fields = line.split()
            try:
                if len(fields) != 2 or not all(math.isfinite(float(x)) for x in fields):
                    raise ValueError
            except ValueError:
                raise ModelError(f"{path}: a point line is not 'T_PS V_UV', two finite numbers: {line[:60]!r}") \
                    from None
        raise ModelError(f"{path}: point lines do not hold two numbers each")
    return numbers.reshape(-1, 2)


def record_window(dump, index):
    """Points covering record `index`'s window, from the last point at or before t0 to the first at or past its end."""
    increment, t0 = dump.records[index]
    t1 = t0 + dump.samples * dump.period
    slack = 1e-9 * dump.samples * dump.period
    i0 = int(np.searchsorted(dump.t, t0 + slack, "right")) - 1
    i1 = int(np.searchsorted(dump.t, t1 - slack, "left"))
    if i0 < 0 or i1 >= dump.t.size or dump.t[i0] > t0 + slack or dump.t[i1] < t1 - slack:
        raise ModelError(f"record of increment {increment} at {t0:.6g} s is not covered by the points")
    return dump.t[i0:i1 + 1], dump.v[i0:i1 + 1]


def sfdr_per_increment(dump, increments):
    """{increment: (sfdr_dbc, amplitude_v)} for the records of the given increments, in the order run."""
    got = [k for k, _ in dump.records]
    if got != list(increments):
        missing = [k for k in increments if k not in got]
        raise ModelError(f"records {got[:10]}{'...' if len(got) > 10 else ''} are not the increments run"
                         + (f" (missing {missing[:10]})" if missing else ""))
    if abs(dump.period - CLOCK_PERIOD) > 1e-6 * CLOCK_PERIOD:
        raise ModelError(f"dump period {dump.period} s, expected {CLOCK_PERIOD} s")
    out = {}
    for index, (increment, t0) in enumerate(dump.records):
        t, v = record_window(dump, index)
        try:
            # the model's points keep fixed offsets from the clock: the same series, one FFT an offset
            out[increment] = measure.sfdr(t, v, t0, dump.period, dump.samples, cycles_of(increment, dump.samples),
                                          FMAX, clocked=True)
        except ValueError as err:
            raise ModelError(f"increment {increment}: {err}") from None
    return out


def worst(values):
    """Lowest SFDR over the increments and the increment where it falls; {increment: sfdr_dbc}."""
    if not values:
        raise ModelError("no SFDR values")
    for k, x in values.items():
        if not (isinstance(x, (int, float)) and not math.isnan(x)):
            raise ModelError(f"increment {k}: SFDR {x!r} is not a number")
    increment = min(values, key=lambda k: values[k])
    return values[increment], increment


def sweep(params_path, increments, out, samples=CODES, settle=SETTLE, vdda=VDDA, iref=IREF, keep_dump=True,
          engine="verilator"):
    """Compile, run and measure; returns ({increment: (sfdr_dbc, amplitude_v)}, {stage: seconds}).

    The dump (about 26 bytes a point) is removed after a good measurement unless keep_dump."""
    times = {}
    start = time.perf_counter()
    vvp = compile_model(out, engine)
    times["compile"] = time.perf_counter() - start
    start = time.perf_counter()
    dump_path = run_model(vvp, params_path, increments, out, samples, settle, vdda, iref)
    times["simulate"] = time.perf_counter() - start
    start = time.perf_counter()
    dump = read_dump(dump_path)
    times["read"] = time.perf_counter() - start
    start = time.perf_counter()
    results = sfdr_per_increment(dump, increments)
    times["sfdr"] = time.perf_counter() - start
    times["points"] = dump.t.size
    if not keep_dump:
        dump_path.unlink()
    return results, times


def sfdr_of(params_path, increments, out, samples=CODES, settle=SETTLE, vdda=VDDA, iref=IREF, engine="verilator"):
    """{increment: sfdr_dbc} of one parameter file."""
    results, _ = sweep(params_path, increments, out, samples, settle, vdda, iref, keep_dump=False, engine=engine)
    return {k: dbc for k, (dbc, _) in results.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="model_run.py", description=__doc__)
    parser.add_argument("params", nargs="?", help="parameter file of one corner and mismatch sample")
    parser.add_argument("--increments", default="1-204", help="phase increments, e.g. 1-204 or 7,56 (default 1-204)")
    parser.add_argument("--out", help="directory for the build, the dump and the per-increment values")
    parser.add_argument("--samples", type=int, default=CODES, help=f"clocks a record (default {CODES})")
    parser.add_argument("--settle", type=int, default=SETTLE, help=f"clocks before each record (default {SETTLE})")
    parser.add_argument("--vdda", type=float, default=VDDA, help=f"V (default {VDDA})")
    parser.add_argument("--iref", type=float, default=IREF, help=f"A into IREF (default {IREF})")
    parser.add_argument("--engine", choices=ENGINES, default="verilator",
                        help="simulator of the bench (default verilator; icarus gives the same dump, slower)")
    parser.add_argument("--json", help="write the figures here as well")
    parser.add_argument("--keep-dump", action="store_true", help="keep the bench's dump (DIR/dump.txt)")
    parser.add_argument("--ideal", help="write an ideal parameter file here")
    parser.add_argument("--combine", nargs=3, metavar=("STATIC", "TIMING", "OUT"),
                        help="write OUT with the currents, conductances and capacitances of STATIC and the delays, "
                             "ramps and charges of TIMING")
    args = parser.parse_args(argv)
    try:
        if args.combine:
            write_params(combine(read_params(args.combine[0]), read_params(args.combine[1])), args.combine[2])
            if args.params is None:
                return 0
        if args.ideal:
            write_params(ideal_params(), args.ideal)
            if args.params is None:
                return 0
        if args.params is None or args.out is None:
            parser.error("a parameter file and --out are needed for a run")
        increments = parse_increments(args.increments)
        results, times = sweep(args.params, increments, args.out, args.samples, args.settle, args.vdda, args.iref,
                               args.keep_dump, args.engine)
        lowest, at = worst({k: dbc for k, (dbc, _) in results.items()})
    except ModelError as err:
        print(f"model_run.py: error: {err}", file=sys.stderr)
        return 1
    out = Path(args.out)
    (out / "sfdr.txt").write_text("# increment sfdr_dbc amplitude_v\n" + "".join(
        f"{k} {dbc:.4f} {amp:.6g}\n" for k, (dbc, amp) in results.items()))
    (out / "times.txt").write_text("".join(f"{k} {v:.3f}\n" if isinstance(v, float) else f"{k} {v}\n"
                                           for k, v in times.items()))
    figures = {"sfdr_min_dbc": round(lowest, 4), "sfdr_worst_increment": at}
    if args.json:
        Path(args.json).write_text(json.dumps(dict(figures, sfdr_dbc={str(k): round(dbc, 4) for k, (dbc, _)
                                                                       in results.items()}), indent=1) + "\n")
    print(f"sfdr_min_dbc = {lowest:.4f}")
    print(f"sfdr_worst_increment = {at}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
