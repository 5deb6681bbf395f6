"""The dcsweep bench as four ngspice runs side by side, each stepping a quarter of the decode's control words."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import rivane_table  # noqa: E402
import stimulus  # noqa: E402

PARTS = 4
CODES = stimulus.SWEEP_CODES // PARTS
ROOT = Path(__file__).resolve().parents[1]
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def view(folder):
    """The decode's view for the run folder, shared by the four parts."""
    # ngspice lowers the case of a path in sim_args, so the decode is linked into the run folder
    link = folder / "decode.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(ROOT / "build" / "rtl" / "rivane_decode.vvp")
    text = (ROOT / "spice" / "rivane_decode_rtl.spice").read_text().replace("$ROOT/build/rtl/rivane_decode.vvp", "./decode.vvp")
    if "./decode.vvp" not in text:
        raise ValueError("the decode view names no rivane_decode.vvp")
    (folder / "rivane_decode_rtl.spice").write_text(text)


def deck(folder, part):
    """One quarter's deck: the sign-off's header and cells, the shared bench body, the decode in Icarus."""
    end = stimulus.output_time(stimulus.judged_cycles("sweep", CODES)[-1]) + 0.5e-9
    return f"""rivane dcsweep bench, part {part + 1} of {PARTS}
.include "{os.environ['SIGNOFF_HEADER']}"
.include "{os.environ['SIGNOFF_NETLIST']}"
.include "{os.environ['PDK_ROOT']}/{STDCELLS}"
.model stimulus d_source(input_file="{folder}/sweep{part}.txt")
.include "{ROOT}/benches/macro_bench.spice"
.include "{folder}/rivane_decode_rtl.spice"

.option method=gear
.control
set num_threads=1
set xtrtol=7
set numdgt=12
save outp outn
tran 100p {end * 1e9:.1f}n
let vdiff = v(outp) - v(outn)
wrdata {folder}/sweep{part}.dat vdiff
.endc
.end
"""


def levels(folder, part):
    """Settled levels of one quarter, after checking that its run went through."""
    log = (folder / f"sweep{part}.log").read_text(errors="replace")
    if "Transient op started" in log or "Timestep too small" in log:
        raise ValueError(f"part {part + 1}: ngspice did not run through, see sweep{part}.log")
    t, v = measure.read_wrdata(folder / f"sweep{part}.dat")[0]
    cycles = stimulus.judged_cycles("sweep", CODES)
    times = np.array([stimulus.output_time(c) for c in cycles])
    if times[-1] > t[-1]:
        raise ValueError(f"part {part + 1}: the transient stopped at {t[-1]:.4g} s")
    phases = np.array([stimulus.phase_at(c, "sweep", part * CODES) for c in cycles])
    return phases, np.interp(times, t, v)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        view(folder)
        for part in range(PARTS):
            stimulus.write("sweep", folder / f"sweep{part}.txt", first=part * CODES, count=CODES)
            (folder / f"sweep{part}.sp").write_text(deck(folder, part))
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    # every part's files are written before the first run starts
    runs = []
    for part in range(PARTS):
        log = open(folder / f"sweep{part}.log", "w")
        runs.append(subprocess.Popen(["ngspice", "-b", f"sweep{part}.sp"], cwd=folder, stdout=log, stderr=log))
    if any(run.wait() for run in runs):
        print("error: an ngspice run failed", file=sys.stderr)
        return 1
    try:
        phases, samples = (np.concatenate(x) for x in zip(*(levels(folder, part) for part in range(PARTS))))
        if len(set(phases)) != stimulus.SWEEP_CODES:
            raise ValueError("the parts do not cover every control word once")
        # the second and fourth quadrants set the same control words as the first and third, mirrored
        every = np.concatenate([phases, np.where(phases < 256, 511 - phases, 1535 - phases)])
        worst, phase = measure.deviation(every, np.concatenate([samples, samples]))
        # each level against the one the decode's table sets, so a dead small cell shows though the sine fits
        table = rivane_table.build_table()
        expected = np.array([rivane_table.outp_level(int(p), table) for p in phases])
        level_error, at = measure.sample_error(samples, expected)
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    np.savetxt(folder / "sweep.dat", np.column_stack((phases, samples)), fmt="%d %.12e")
    print(f"deviation_lsb = {worst:.4f}")
    print(f"deviation_phase = {phase}")
    print(f"level_error_lsb = {level_error:.4f}")
    print(f"level_error_phase = {int(phases[at])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
