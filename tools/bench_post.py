"""Figures of the macro's benches from the waveforms their decks write in the run folder."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import rivane_table  # noqa: E402
import stimulus  # noqa: E402

LSB_VOLTS = 2e-3 / 1023 * 100 * 2  # one code step of the differential output on 100 ohm loads
WAKE_OFF_VOLTS = 0.02  # differential output in power-down, both sides near VDDA
WAKE_PEAK_VOLTS = 0.15  # the peak code is about 0.2 V differential
TAIL_WEIGHTS = ("0.5", "1", "2", "4", "6", "8", "16", "32", "64")  # the cells of driver_cell.sp, in tail.dat's order
TAIL_VECTORS = 6  # a weight's vectors in tail.dat: ids, c_tail, c_gate, c_source, v_tail, v_source
TAIL_EDGES = (23e-9, 33e-9)  # CLK falls after these times with the data at 1, then at 0
TAIL_BEFORE = 1e-9  # s before CLK falls: the steady current's window
TAIL_AFTER = 3e-9  # s after CLK falls: the transition's window


def operating_point_converged(folder):
    """A failed operating point falls back to a transient one, which leaves the XSPICE stimulus dead."""
    log = (folder / "run.log").read_text(errors="replace")
    if "Transient op started" in log:
        raise ValueError("the operating point failed and ngspice fell back to a transient one: "
                         "the digital stimulus did not run")


def transient_ran_through(folder):
    """A transient that ngspice aborted leaves every measure at zero, which would read as a pass."""
    log = (folder / "run.log").read_text(errors="replace")
    for sign in ("Timestep too small", "simulation(s) aborted"):
        if sign in log:
            raise ValueError(f"the transient did not run through: '{sign}' in run.log")


def levels_at(t, v, times):
    """The waveform at each sampling instant, by linear interpolation between time points."""
    if times[0] < t[0] or times[-1] > t[-1]:
        raise ValueError("sampling instants fall outside the record")
    return np.interp(times, t, v)


def expected_levels(mode, ftw=stimulus.FTW):
    """OUTP current in LSB that the decode's table sets for each judged clock."""
    table = rivane_table.build_table()
    return np.array([rivane_table.outp_level(stimulus.phase_at(c, mode, ftw=ftw), table)
                     for c in stimulus.judged_cycles(mode)])


def tone_figures(folder, ftw=stimulus.FTW):
    """SFDR (dBc), amplitude (V) and sample error (LSB) of the tone whose phase steps by ftw each clock."""
    periods = stimulus.tone_cycles(ftw)
    t, v = measure.read_wrdata(folder / "tone.dat")[0]
    cycles = stimulus.judged_cycles("tone")
    start = stimulus.output_time(cycles[0]) - stimulus.PERIOD
    sfdr, amplitude = measure.sfdr(t, v, start, stimulus.PERIOD, stimulus.TONE_SAMPLES, periods)
    samples = levels_at(t, v, np.array([stimulus.output_time(c) for c in cycles]))
    error, _ = measure.sample_error(samples, expected_levels("tone", ftw))
    return sfdr, amplitude, error


def tone(folder, ftw=stimulus.FTW):
    """Prints the tone's figures."""
    sfdr, amplitude, error = tone_figures(folder, ftw)
    print(f"sfdr_dbc = {sfdr:.3f}")
    print(f"vpp_diff = {2 * amplitude:.5f}")
    print(f"sample_error_lsb = {error:.4f}")


def offset_inl(folder, full=False):
    t, v = measure.read_wrdata(folder / ("offset_full.dat" if full else "offset.dat"))[0]
    codes = stimulus.offset_states(full)
    samples = levels_at(t, v, np.array([stimulus.offset_output_time(i) for i in range(len(codes))]))
    worst, code = measure.inl_endpoint(np.array(codes), samples)
    print(f"inl_lsb = {worst:.4f}")
    print(f"inl_code = {code}")


def wakeup(folder):
    t, v = measure.read_wrdata(folder / "wake.dat")[0]
    release = stimulus.WAKE_PD_CYCLES * stimulus.PERIOD
    # the record must start powered down and end at the peak code, or there was no wake-up to time
    before = float(np.interp(release, t, v))
    after = float(v[-1])
    if abs(before) > WAKE_OFF_VOLTS or abs(after) < WAKE_PEAK_VOLTS:
        raise ValueError(f"no wake-up seen: {before:.4f} V at release, {after:.4f} V at the end")
    settle = measure.settling_time(t, v, release, LSB_VOLTS)
    print(f"wake_swing_v = {after - before:.4f}")
    print(f"t_wake_us = {settle * 1e6:.4f}")


def tail_current(t, ids, c_tail, c_gate, c_source, v_tail, v_gate, v_source):
    """Current from the switch sources into the tail: the cascode's channel current plus the charge of its drain and
    the tail wire (c_tail on the tail, c_gate on VBC, c_source on the cascode's source node)."""
    def slope(v):
        return np.gradient(v, t)
    return ids + c_tail * slope(v_tail) - c_gate * slope(v_gate) - c_source * slope(v_source)


def driver_cell(folder):
    """The worst charge through a cell's tail at a transition: the current from the switch sources into the tail
    above or below its value before CLK falls, after each of the two falls that switch the cells, over every
    weight. The switches' gate-to-bulk charge leaves through the bulk and never passes the tail."""
    pairs = measure.read_wrdata(folder / "tail.dat")
    if len(pairs) != 2 + TAIL_VECTORS * len(TAIL_WEIGHTS):
        raise ValueError(f"tail.dat: {len(pairs)} vectors, expected {2 + TAIL_VECTORS * len(TAIL_WEIGHTS)}")
    t, clk = pairs[0]
    v_gate = pairs[1][1]
    for k, (scale, values) in enumerate(pairs):
        if scale.size != t.size or np.any(scale != t) or not np.all(np.isfinite(values)):
            raise ValueError(f"tail.dat: vector {k + 1} is not a number on the record's time points")
    level = (np.max(clk) + np.min(clk)) / 2
    worst, where = -1.0, None
    for start in TAIL_EDGES:
        fall = measure.falling_crossing(t, clk, level, start)
        for n, weight in enumerate(TAIL_WEIGHTS):
            ids, c_tail, c_gate, c_source, v_tail, v_source = (pairs[2 + TAIL_VECTORS * n + k][1]
                                                               for k in range(TAIL_VECTORS))
            if not np.all(c_tail > 0):
                raise ValueError(f"tail.dat: the {weight}-LSB tail shows no capacitance")
            i = tail_current(t, ids, c_tail, c_gate, c_source, v_tail, v_gate, v_source)
            above, below = measure.excess_charge(t, i, fall, TAIL_BEFORE, TAIL_AFTER)
            channel = max(measure.excess_charge(t, ids, fall, TAIL_BEFORE, TAIL_AFTER))
            print(f"# cell {weight} LSB, CLK falling at {fall * 1e9:.3f} ns: {above * 1e15:.3f} fC above, "
                  f"{below * 1e15:.3f} fC below; the cascode's channel alone {channel * 1e15:.3f} fC")
            if max(above, below) > worst:
                worst, where = max(above, below), (weight, fall)
    print(f"# worst: {where[0]} LSB at {where[1] * 1e9:.3f} ns")
    print(f"extra_charge_fc = {worst * 1e15:.4f}")


def figure(text, name, source):
    """The one value printed as 'name = number' in text."""
    values = [line.split("=", 1)[1].strip() for line in text.splitlines() if line.startswith(f"{name} = ")]
    if len(values) != 1:
        raise ValueError(f"{source}: expected one {name}, found {len(values)}")
    return float(values[0])


def power(folder):
    """VDDA power of the tone from the transistors plus the decode's power from OpenSTA with the tone's activity."""
    ivdda_ma = figure((folder / "supply.txt").read_text(), "ivdda_ma", "supply.txt")
    vdd = float(os.environ["SIGNOFF_VDD"])
    run = subprocess.run(["make", "-s", "decode-power"], capture_output=True, text=True)
    if run.returncode:
        raise ValueError(f"make decode-power failed: {run.stdout[-400:]}{run.stderr[-400:]}")
    decode_mw = figure(run.stdout, "decode_power_mw", "make decode-power")
    if ivdda_ma <= 0 or decode_mw <= 0:
        raise ValueError(f"implausible supply figures: {ivdda_ma} mA, {decode_mw} mW")
    print(f"p_vdda_mw = {ivdda_ma * vdd:.4f}")
    print(f"p_decode_mw = {decode_mw:.4f}")
    print(f"p_total_mw = {ivdda_ma * vdd + decode_mw:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["tone", "offset_inl", "offset_inl_full", "wakeup", "power", "pd",
                                          "driver_cell"])
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--ftw", type=int, default=stimulus.FTW, help="the tone's phase increment (tone only)")
    args = parser.parse_args(argv)
    if args.ftw != stimulus.FTW and args.bench != "tone":
        parser.error("--ftw is for the tone bench only")
    try:
        operating_point_converged(Path(args.folder))
        transient_ran_through(Path(args.folder))
        {"tone": lambda folder: tone(folder, args.ftw), "offset_inl": offset_inl,
         "offset_inl_full": lambda folder: offset_inl(folder, full=True), "wakeup": wakeup, "power": power,
         "pd": lambda folder: None, "driver_cell": driver_cell}[args.bench](Path(args.folder))
    except (OSError, ValueError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
