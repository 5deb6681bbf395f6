"""The README's plots, drawn from the run folders of a sign-off run."""

import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import stimulus  # noqa: E402
from crossings import netlists  # noqa: E402


def netlist_label(run_folder):
    """'extracted array' or 'schematic' from the netlists a run folder holds; a folder without them fails."""
    words = netlists(run_folder)
    if words == "unknown":
        raise ValueError(f"{run_folder}: no netlists folder, so the plot could not say what it simulated")
    return "extracted array" if "rivane_unit_array extracted" in words else "schematic"


def save(output, title, xlabel, ylabel, draw):
    """One small plot in the documents' style."""
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    draw(axes)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


def tone_spectrum(folder, output, label):
    t, v = measure.read_wrdata(folder / "tone.dat")[0]
    start = stimulus.output_time(stimulus.judged_cycles("tone")[0]) - stimulus.PERIOD
    window = stimulus.TONE_SAMPLES * stimulus.PERIOD
    harmonics = stimulus.TONE_SAMPLES // 2
    coefficients = measure.fourier_pwl(t, v, start, window, np.arange(1, harmonics + 1))
    amplitude = np.abs(coefficients) * 2
    level = 20 * np.log10(amplitude / amplitude.max() + 1e-30)
    frequency = np.arange(1, harmonics + 1) / window / 1e6
    def draw(axes):
        axes.vlines(frequency, -120, level, color="tab:blue", linewidth=1.2)
        axes.set_ylim(-110, 5)
        axes.set_xlim(0, 100)

    save(output, f"Tone at 10.94 MHz, 128 samples at 200 MS/s ({label})", "frequency (MHz)", "level (dBc)", draw)


def deviation_curve(folder, output, label):
    data = np.loadtxt(folder / "sweep.dat")
    phases, samples = data[:, 0].astype(int), data[:, 1]
    every = np.concatenate([phases, np.where(phases < 256, 511 - phases, 1535 - phases)])
    levels = np.concatenate([samples, samples])
    ideal = measure.ideal_sine(every)
    design = np.column_stack((ideal, np.ones_like(ideal)))
    (gain, offset), *_ = np.linalg.lstsq(design, levels, rcond=None)
    error = (levels - gain * ideal - offset) / abs(gain)
    order = np.argsort(every)
    def draw(axes):
        axes.plot(every[order], error[order], linewidth=0.8)
        axes.axhline(1.5, color="tab:red", linewidth=0.8)
        axes.axhline(-1.5, color="tab:red", linewidth=0.8)
        axes.set_xlim(0, 1023)

    save(output, f"Deviation from the ideal sine after gain and offset fit ({label})", "phase word",
         "deviation (LSB)", draw)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="the spec folder of a sign-off run, e.g. build/signoff/rivane/spec")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    runs, out = Path(args.runs), Path(args.out)
    label = f"{netlist_label(runs.parent)}, {args.corner}"
    tone_spectrum(runs / "tone" / args.corner, out / f"tone_spectrum_{args.corner}.png", label)
    deviation_curve(runs / "dcsweep" / args.corner, out / f"deviation_{args.corner}.png", label)
    return 0


if __name__ == "__main__":
    sys.exit(main())
