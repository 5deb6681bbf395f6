"""Digital stimulus of the macro's benches, as ngspice d_source vector files."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rivane_table  # noqa: E402

PERIOD = 5e-9
FTW = 56
RESET_CYCLES = 2
FIRST_PHASE_CYCLE = 3  # the phase word steps from this clock's rising edge on
SETTLE_CYCLES = 8  # clocks between the first stepped phase and the first judged sample
TONE_SAMPLES = 128
SWEEP_CODES = 512
PEAK_PHASE = 255  # top of the sine: every cell on OUTP
WAKE_PD_CYCLES = 6  # clocks in power-down before release
WAKE_RUN_US = 1.0
PD_RUN_CYCLES = 10
PD_RESET_CYCLES = 8  # reset held while the pd bench's supplies ramp up
OFFSET_LEAD_CYCLES = 6
OFFSET_SKEW = 0.5e-9  # control words change this long after the rising edge, like the decode's flops

# columns of every file: clk rst_n pd phase9..phase0
COLUMNS = ["clk", "rst_n", "pd"] + [f"phase{b}" for b in range(9, -1, -1)]


def tone_cycles(ftw):
    """Sine periods in the TONE_SAMPLES judged samples of the tone with this phase increment.

    The tone is coherent only for a whole number of periods, and it visits TONE_SAMPLES different phases
    only if that number is odd; above half the periods the tone folds past half the clock rate.
    """
    if int(ftw) != ftw or not 0 < ftw < 512:
        raise ValueError(f"phase increment must be an integer from 1 to 511, got {ftw}")
    cycles, rest = divmod(int(ftw) * TONE_SAMPLES, 1024)
    if rest or cycles % 2 == 0:
        raise ValueError(f"phase increment {ftw} is not an odd number of periods in {TONE_SAMPLES} samples")
    return cycles


def phase_at(cycle, mode, first=0, ftw=FTW):
    """Phase word sampled at the rising edge of this clock; a sweep may start at its first-th word."""
    step = cycle - FIRST_PHASE_CYCLE
    if step < 0:
        return 0
    if mode == "tone":
        return (ftw * step) % 1024
    if mode == "sweep":
        # first and third quadrants, from phase 0 at the first judged clock: every control word the decode sets, once
        index = (step - SETTLE_CYCLES + first) % 512
        return index if index < 256 else index + 256
    return PEAK_PHASE


def output_time(cycle):
    """End of the period in which the output holds the phase sampled at this clock.

    The decode registers the phase and its controls on two rising edges, and the drivers
    retime on the falling edge after the second, so the level holds from cycle + 1.5 to cycle + 2.5.
    """
    return (cycle + 2.5) * PERIOD


def judged_cycles(mode, count=None):
    first = FIRST_PHASE_CYCLE + SETTLE_CYCLES
    if count is None:
        count = TONE_SAMPLES if mode == "tone" else SWEEP_CODES
    return list(range(first, first + count))


def rows(mode, clock_stop=None, first=0, count=None, ftw=FTW):
    """(time, clk, rst_n, pd, phase) at every half period."""
    if mode in ("tone", "sweep"):
        cycles = judged_cycles(mode, count)[-1] + 3
    elif mode == "wake":
        cycles = WAKE_PD_CYCLES + int(WAKE_RUN_US * 1e-6 / PERIOD)
    elif mode == "pd":
        cycles = PD_RESET_CYCLES + PD_RUN_CYCLES + 4
    else:
        raise ValueError(f"unknown stimulus {mode}")
    out = []
    for cycle in range(cycles):
        reset = 0 if cycle < reset_cycles(mode) else 1
        phase = phase_at(cycle, mode, first, ftw) if mode != "pd" else phase_at(cycle, "tone")
        if mode == "wake":
            pd = 1 if cycle < WAKE_PD_CYCLES else 0
        elif mode == "pd":
            pd = 1 if cycle >= PD_RESET_CYCLES + PD_RUN_CYCLES else 0
        else:
            pd = 0
        stopped = mode == "pd" and cycle >= PD_RESET_CYCLES + PD_RUN_CYCLES + 2
        high = 1 if not stopped else int(clock_stop == "high")
        low = 0 if not stopped else int(clock_stop == "high")
        # inputs change half a period ahead of the rising edge that samples them
        out.append((cycle * PERIOD, high, reset, pd, phase))
        out.append((cycle * PERIOD + PERIOD / 2, low, reset_after(cycle, mode), pd_after(cycle, mode),
                    next_phase(cycle, mode, first, ftw)))
    return out


def reset_cycles(mode):
    return PD_RESET_CYCLES if mode == "pd" else RESET_CYCLES


def reset_after(cycle, mode):
    return 0 if cycle + 1 < reset_cycles(mode) else 1


def pd_after(cycle, mode):
    if mode == "wake":
        return 1 if cycle + 1 < WAKE_PD_CYCLES else 0
    if mode == "pd":
        return 1 if cycle + 1 >= PD_RESET_CYCLES + PD_RUN_CYCLES else 0
    return 0


def next_phase(cycle, mode, first=0, ftw=FTW):
    return phase_at(cycle + 1, "tone" if mode == "pd" else mode, first, ftw if mode == "tone" else FTW)


def write(mode, path, clock_stop=None, first=0, count=None, ftw=FTW):
    lines = [f"* {' '.join(COLUMNS)}"]
    previous = None
    for time, clk, reset, pd, phase in rows(mode, clock_stop, first, count, ftw):
        bits = [clk, reset, pd] + [(phase >> b) & 1 for b in range(9, -1, -1)]
        state = " ".join(f"{bit}s" for bit in bits)
        if state != previous:
            lines.append(f"{time:.6e} {state}")
            previous = state
    Path(path).write_text("\n".join(lines) + "\n")


def offset_states(full=False):
    """Offset-DAC codes to step through: the decode's 16 offsets and their complements, or every code."""
    table = rivane_table.build_table()
    if full:
        return list(range(rivane_table.OFFSET_MAX + 1))
    codes = sorted({offset for offset, _ in table} | {rivane_table.OFFSET_MAX - offset for offset, _ in table})
    return codes


def offset_word(code):
    """The offset DAC's 20 controls for this code: thermometer u1..u14, then b5..b0."""
    unary = code >> 6
    bits = [int(unary >= j) for j in range(1, rivane_table.UNARY + 1)]
    return bits + [(code >> j) & 1 for j in range(rivane_table.BINARY - 1, -1, -1)]


def offset_output_time(index):
    """End of the period that holds the index-th offset state: words change just after a rising edge
    and the drivers take them on that clock's falling edge."""
    return (OFFSET_LEAD_CYCLES + index + 1.5) * PERIOD


def write_offset(path, controls_path, full=False):
    codes = offset_states(full)
    cycles = OFFSET_LEAD_CYCLES + len(codes) + 2
    lines = [f"* {' '.join(COLUMNS)}"]
    for cycle in range(cycles):
        reset = 0 if cycle < RESET_CYCLES else 1
        lines.append(f"{cycle * PERIOD:.6e} 1s {reset}s 0s " + " ".join(["0s"] * 10))
        lines.append(f"{cycle * PERIOD + PERIOD / 2:.6e} 0s {reset_after(cycle, 'offset')}s 0s " + " ".join(["0s"] * 10))
    Path(path).write_text("\n".join(lines) + "\n")
    words = [f"* {' '.join(rivane_table.CONTROL_NAMES[:rivane_table.UNARY + rivane_table.BINARY])}"]
    for cycle in range(cycles):
        index = min(max(cycle - OFFSET_LEAD_CYCLES, 0), len(codes) - 1)
        bits = offset_word(codes[index])
        time = cycle * PERIOD + OFFSET_SKEW if cycle else 0.0
        words.append(f"{time:.6e} " + " ".join(f"{b}s" for b in bits))
    Path(controls_path).write_text("\n".join(words) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder")
    parser.add_argument("--ftw", type=int, nargs="+",
                        help="write only the tone at these phase increments, as tone_ftwN.txt")
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    if args.ftw:
        try:
            for ftw in args.ftw:
                tone_cycles(ftw)
        except ValueError as error:
            parser.error(str(error))
        folder.mkdir(parents=True, exist_ok=True)
        for ftw in args.ftw:
            write("tone", folder / f"tone_ftw{ftw}.txt", ftw=ftw)
        return 0
    folder.mkdir(parents=True, exist_ok=True)
    for mode in ("tone", "sweep", "wake"):
        write(mode, folder / f"{mode}.txt")
    write("pd", folder / "pd_low.txt", clock_stop="low")
    write("pd", folder / "pd_high.txt", clock_stop="high")
    write_offset(folder / "offset.txt", folder / "offset_controls.txt")
    write_offset(folder / "offset_full.txt", folder / "offset_full_controls.txt", full=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
