"""The agree bench: a tone (10.94 MHz unless --ftw says) on transistors and on the real-number model at the same
stimulus, both from scratch at the run's corner, and the difference of their SFDR.

Side by side, one thread each: the whole macro in ngspice with the tone deck of benches/tone.sp (the decode in
Icarus through d_cosim, the extracted array where the sign-off has one), and the model's characterisation
(tools/model_char.py) followed by the model at the same phase increment over the tone's 128 samples. The tone
is periodic in 128 samples, so both windows hold the same cycles (7 at increment 56, 25 at 200). The stimulus of
an increment other than 56 is build/stim/tone_ftwN.txt (make all). Prints transistor_sfdr_dbc, model_sfdr_dbc
and sfdr_delta_db (the absolute difference).
"""

import argparse
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bench_post  # noqa: E402
import dcsweep  # noqa: E402
import model_char  # noqa: E402
import model_run  # noqa: E402
import stimulus  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TONE_BENCH = ROOT / "benches" / "tone.sp"


def stimulus_file(ftw):
    """The tone's stimulus as make all writes it."""
    stimulus.tone_cycles(ftw)
    name = "tone.txt" if ftw == stimulus.FTW else f"tone_ftw{ftw}.txt"
    return ROOT / "build" / "stim" / name


def tone_deck(folder, header, netlist, stdcells, bench_text, ftw=stimulus.FTW):
    """The tone deck with the sign-off's header and cells in place of the deck bench's own includes."""
    lines = bench_text.splitlines()
    start = next((k for k, line in enumerate(lines) if line.startswith(".option")), None)
    if start is None:
        raise ValueError(f"{TONE_BENCH.name} has no .option line")
    # the comment block above .option stays with it
    while start > 0 and lines[start - 1].startswith("*"):
        start -= 1
    return "\n".join([
        f"rivane agree bench: the tone on transistors, FTW {ftw}, 128 samples at 200 MS/s",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{stdcells}"',
        f'.model stimulus d_source(input_file="{stimulus_file(ftw)}")',
        f'.include "{ROOT}/benches/macro_bench.spice"',
        f'.include "{folder}/rivane_decode_rtl.spice"',
        "",
        *lines[start:],
    ]) + "\n"


def decode_loaded(log):
    """A decode that Icarus could not load leaves the drivers' inputs still and the tone a flat line, which would
    read as a figure: the run fails instead."""
    text = Path(log).read_text(errors="replace")
    for sign in ("Unable to open input file", "mismatched XSPICE/co-simulator"):
        if sign in text:
            raise ValueError(f"the decode did not run in the transistor tone: '{sign}' in {Path(log).name}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--ftw", type=int, default=stimulus.FTW, help=f"phase increment (default {stimulus.FTW})")
    args = parser.parse_args(argv)
    try:
        stim = stimulus_file(args.ftw)
    except ValueError as error:
        parser.error(str(error))
    if not stim.is_file():
        print(f"error: no stimulus {stim} (make all writes it)", file=sys.stderr)
        return 1
    try:
        run = model_char.signoff_run()
        stdcells = f"{os.environ['PDK_ROOT']}/{model_char.STDCELLS}"
    except (KeyError, ValueError) as error:
        print(f"error: the sign-off's environment is incomplete: {error}", file=sys.stderr)
        return 1
    folder, header, netlist, vdd = run["folder"], run["header"], run["netlist"], run["vdd"]
    try:
        # the decode's view names its Icarus build relative to the run folder, so the tone runs there
        dcsweep.view(folder)
        (folder / "tone.sp").write_text(tone_deck(folder, header, netlist, stdcells, TONE_BENCH.read_text(),
                                                  args.ftw))
        log = open(folder / "run.log", "w")
        transistors = subprocess.Popen(["ngspice", "-b", "tone.sp"], cwd=folder, stdout=log, stderr=log)
        text, _, _ = model_char.characterise(**run)
        (folder / "model.params").write_text(text)
        model = model_run.sfdr_of(folder / "model.params", [args.ftw], folder / "model",
                                  samples=stimulus.TONE_SAMPLES, vdda=vdd)[args.ftw]
        if transistors.wait():
            raise ValueError("the transistor tone's ngspice run failed; see run.log")
        log.close()
        decode_loaded(folder / "run.log")
        bench_post.operating_point_converged(folder)
        bench_post.transient_ran_through(folder)
        sfdr, _, _ = bench_post.tone_figures(folder, args.ftw)
    except (OSError, ValueError, RuntimeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"transistor_sfdr_dbc = {sfdr:.3f}")
    print(f"model_sfdr_dbc = {model:.3f}")
    print(f"sfdr_delta_db = {abs(model - sfdr):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
