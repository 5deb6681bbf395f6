"""The model bench: block simulations at the run's corner and mismatch sample give the real-number model
(model/rivane_dac.sv) its parameters, then the model plays every tone up to 40 MHz.

Two ngspice runs, each through the sign-off's header and cells ($SIGNOFF_HEADER, $SIGNOFF_NETLIST):

- cells.sp, at DC: the bias, the unit array (its extracted netlist where the sign-off has one) and the 39 cells,
  each cell's two drains on their own zero-volt sources, the outputs held at VREF. A DC sweep of the held output
  by +-50 mV gives each cell's current and its output conductance; AC runs at 100 MHz with both outputs held at
  VREF - 50 mV, VREF and VREF + 50 mV give each cell's admittance on the output that has its current (its drain
  and, through the switch, its tail) and on the other (the off switch's drain), and the load's own; the load's
  resistance comes from its own instance held 0.1 V under VDDA. At DC a driver holds its switch gates at VDDA
  (through its pull-up, drawing nothing) and at VSS, so the gates are tied there.
- edges.sp, a transient: the circuit of benches/driver_cell.sp (one driver and cell of every weight, 0.5 to 64
  LSB, on the real load with the rest of the array held at mid-scale), its 39 drivers powered down at the
  operating point and released at 0.3 ns, so that the operating point holds no latch. Each of the bench's 30
  other drivers has the data and a cell of its own (own_cells), so every cell of the macro has its own driver:
  a cell's delay is its weight's plus the crossing of its own driver's outputs less the measured driver's. For
  each weight and both edges, the current each output takes from the cell after CLK falls gives the delay (mean
  50% point of the side that takes the current and the side that loses it), the ramp (10 to 90% time over 0.8)
  and the charge beyond an ideal step at that delay on either side, gate feedthrough included: the charge the
  output sees. Then 355 LSB of the held array move from OUTN to OUTP (OUTP about 1.04 V, OUTN 1.16 V at tt) and
  the cells switch to OUTP and back again: the four edges' charges, each beyond the same ideal step, against the
  voltages of the taking and the losing output at the fall give each charge's slope with either voltage (a switch
  turning on into a low output takes its current later). The transient is 58 ns where 38 would do for the first
  two edges.

The parameter file joins each cell's own current and conductance with its weight's delay, ramp and charges;
tools/model_run.py then runs the model (built in Verilator) and prints sfdr_min_dbc and the increment where it is
worst.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import rivane_table  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
EDGE_BENCH = ROOT / "benches" / "driver_cell.sp"
WAKE_BENCH = ROOT / "benches" / "bias_wake.sp"
WEIGHT_TAGS = {0.5: "05", 1: "1", 2: "2", 4: "4", 6: "6", 8: "8", 16: "16", 32: "32", 64: "64"}
VREF_DROP = 0.11  # V under VDDA: the outputs at mid-scale, 1.023 mA on about 108 ohm
DC_STEP = 0.05  # V either side of VREF for the output conductance
LOAD_DROP = 0.1  # V across the load instance for its resistance
C_BENCH = 1e-12  # F per output, the 1 pF of every bench
AC_FREQ = 100e6
AC_STEPS = (-0.05, 0.0, 0.05)  # V from VREF: both outputs held there for each AC run
EDGES = (23e-9, 33e-9)  # CLK falls after these times with the data at 1 (to OUTP), then at 0 (to OUTN)
SPLIT_EDGES = (43e-9, 53e-9)  # the same with the held array split 800 / 90 LSB
SPLIT_TIME = 38e-9  # s, the held array's 355 moving LSB go from OUTN to OUTP over 0.5 ns
HELD_MOVING = 355  # LSB of the held OUTN side that move
EDGE_STOP = 58e-9
DRIVER_WAKE = 0.3e-9  # s, the drivers' PD falls: before the first CLK rise at 1 ns
SETTLED = (3.0e-9, 4.0e-9)  # after CLK falls: the window whose mean is the settled current
BEFORE = (-1.0e-9, -0.1e-9)  # before CLK falls: the window whose mean is the current before the edge


def cell_names():
    return list(rivane_table.CONTROL_NAMES)


def cells_deck(header, netlist, vdd, vref):
    """The DC and AC deck of every cell's current, conductance and output capacitance."""
    names, weights = cell_names(), rivane_table.WEIGHTS
    cells = []
    for name, weight in zip(names, weights):
        cells.append(f"xc_{name} {name} vbc vdda 0 op_{name} on_{name} 0 rivane_cell units={weight:g}")
        cells.append(f"vop_{name} outp op_{name} 0")
        cells.append(f"von_{name} outn on_{name} 0")
    currents = " ".join(f"i(vop_{n})" for n in names)
    ac = []
    for k, step in enumerate(AC_STEPS):
        ac += [f"alter voutp dc = {vref + step:.6f}", f"alter voutn dc = {vref + step:.6f}"]
        for side, on, off in (("p", ("voutp", "vlp"), ("voutn", "vln")), ("n", ("voutn", "vln"), ("voutp", "vlp"))):
            ac += [f"alter {s} ac = 1" for s in on] + [f"alter {s} ac = 0" for s in off]
            ac.append(f"ac lin 1 {AC_FREQ:g} {AC_FREQ:g}")
            ac.append(f"wrdata cells_ac{side}{k}.dat " + " ".join(f"i(vo{side}_{n})" for n in names) + f" i(vl{side})")
    return f"""rivane model characterisation: each cell's current and output conductance at DC
.include "{header}"
.include "{netlist}"

* SUPPLY AND REFERENCE
vdda vdda 0 {vdd}
* 50 uA pushed into IREF from the reference's own supply, with its output impedance
iref 0 iref 50u
rref iref 0 1meg
cref iref 0 1p
xb iref 0 vbn vbc vdda 0 rivane_bias

* EVERY SOURCE AND CELL; GATES AS THE DRIVERS HOLD THEM AT DC (EACH CELL ON OUTP)
xarray vbn 0 {' '.join(names)} rivane_unit_array
{chr(10).join(cells)}
voutp outp 0 dc {vref:.6f} ac 1
voutn outn 0 dc {vref:.6f} ac 0

* THE LOAD, EACH SIDE HELD {LOAD_DROP} V UNDER VDDA
xl vdda lp ln 0 rivane_load
vlp lp 0 dc {vdd - LOAD_DROP:.6f} ac 1
vln ln 0 dc {vdd - LOAD_DROP:.6f} ac 0

.option reltol=1e-6 abstol=1e-15 vntol=1e-9
.control
set num_threads=1
set numdgt=12
dc voutp {vref - DC_STEP:.6f} {vref + DC_STEP:.6f} {DC_STEP:.6f}
wrdata cells_dc.dat {currents} i(vlp) i(vln)
{chr(10).join(ac)}
.endc
.end
"""


def edges_deck(header, netlist, stdcells, bench_text, with_others=False):
    """The transient of benches/driver_cell.sp's circuit, writing the currents each output takes from each measured
    cell and every driver's two outputs; with_others also returns the other drivers (own_cells)."""
    lines = bench_text.splitlines()
    body = []
    for line in lines[1:]:
        if line.lower().startswith((".option", ".control", ".end")):
            break
        body.append(line)
    if not any(line.startswith("xd64 ") for line in body):
        raise ValueError(f"{EDGE_BENCH.name} holds no driver of 64 LSB")
    body, others = own_cells(split_held(body))
    body = drivers_woken(body)
    gates = [f"dp{t} dn{t}" for t in WEIGHT_TAGS.values()] + [f"gpi{n} gni{n}" for n, _ in others]
    vectors = (" ".join(f"i(vop{t}) i(von{t})" for t in WEIGHT_TAGS.values()) + " v(outp) v(outn) "
               + " ".join(f"v({a}) v({b})" for a, b in (g.split() for g in gates)))
    text = f"""rivane model characterisation: delay, ramp and charge of each weight's edges at the outputs
.include "{header}"
.include "{netlist}"
.include "{stdcells}"
{chr(10).join(body)}
* a 1 Gohm shunt on every node, for the drivers' inner nodes that float in power-down at the operating point: with
* 1 Tohm the operating point still failed at tt sample 9 (every stepping and the transient fallback, CI run E), as
* the wake-up deck's did; about 1 nA a node, about 0.1 % of a 0.5-LSB cell's 1 uA
.option method=gear rshunt=1e9
.control
set num_threads=1
set numdgt=12
save v(clk) {vectors}
tran 10p {EDGE_STOP * 1e9:g}n
wrdata edges.dat v(clk) {vectors}
.endc
.end
"""
    return (text, others) if with_others else text


def split_held(body):
    """The bench's held OUTN side (xsrn fingers, xcrn cell) split into a part that stays and HELD_MOVING LSB whose
    gates a bench source moves from OUTN to OUTP at SPLIT_TIME."""
    source = [k for k, line in enumerate(body) if line.startswith("xsrn ")]
    cell = [k for k, line in enumerate(body) if line.startswith("xcrn ")]
    if len(source) != 1 or len(cell) != 1:
        raise ValueError(f"{EDGE_BENCH.name}: expected one xsrn and one xcrn line, the held OUTN side")
    m = re.fullmatch(r"xsrn srn vbn 0 0 sg13_lv_nmos w=\S+ l=(\S+) ng=(\d+) .*", body[source[0]])
    c = re.fullmatch(r"xcrn srn vbc 0 vdda outp outn 0 rivane_cell units=(\d+)", body[cell[0]])
    if not m or not c or m.group(2) != c.group(1) or int(c.group(1)) <= HELD_MOVING:
        raise ValueError(f"{EDGE_BENCH.name}: the held OUTN side is not NG fingers under a cell of NG units")
    held = int(c.group(1))

    def fingers(node, count):
        # the bench's own finger geometry: 1.5 um wide, 0.51 p of diffusion and 3.68 um of perimeter a finger
        return (f"{node} {node[1:]} vbn 0 0 sg13_lv_nmos w={1.5 * count:g}u l={m.group(1)} ng={count} "
                f"as={0.51 * count:g}p ad={0.51 * count:g}p ps={3.68 * count:g}u pd={3.68 * count:g}u")
    stay = held - HELD_MOVING
    on, off = SPLIT_TIME, SPLIT_TIME + 0.5e-9
    out = list(body)
    out[source[0]] = "\n".join([fingers("xsrn", stay), fingers("xsrm", HELD_MOVING),
                                "xcsrm srm 0 cparasitic c=200f"])
    out[cell[0]] = "\n".join([
        f"xcrn srn vbc 0 vdda outp outn 0 rivane_cell units={stay}",
        f"* {HELD_MOVING} LSB of the held OUTN side move to OUTP at {SPLIT_TIME * 1e9:g} ns",
        f"xcrm srm vbc gmp gmn outp outn 0 rivane_cell units={HELD_MOVING}",
        f"vgmp gmp 0 pwl(0 0 {on:.4g} 0 {off:.4g} {{vdd}})",
        f"vgmn gmn 0 pwl(0 {{vdd}} {on:.4g} {{vdd}} {off:.4g} 0)"])
    return out


def own_cells(body):
    """Each of the bench's 30 other drivers (data held low, outputs bare) given the data and its own cell, so that
    every one of the 39 cells has a driver of its own: the macro has 39 independent drivers, and at a mismatch
    sample their delays differ. Their cells draw from a second bias (IREF2, VBN2, VBC2) through source fingers of
    their own, so VBN and VBC of the measured cells carry the same load as before, and their outputs sit on a
    held node at the outputs' mid-scale voltage (VDDA less VREF_DROP), so OUTP and OUTN carry the same current as
    before. Returns the body and the other drivers as (number, units), in the bench's order."""
    pattern = re.compile(r"xi(\d+) 0 ck ckb pdin gpi\1 gni\1 vddai vddd 0 rivane_driver units=(\S+)")
    caps = {}
    for line in body:
        m = re.fullmatch(r"xcs(\S+) s\1 0 cparasitic c=(\S+)", line)
        if m:
            caps[m.group(1)] = m.group(2)
    out, others = [], []
    for line in body:
        m = pattern.fullmatch(line)
        if not m:
            out.append(line)
            continue
        number, units = m.group(1), float(m.group(2))
        tag = WEIGHT_TAGS.get(units)
        if tag is None or tag not in caps:
            raise ValueError(f"{EDGE_BENCH.name}: driver xi{number} of {units:g} LSB has no measured cell of its "
                             "weight")
        others.append((int(number), units))
        out.append(line.replace("xi" + number + " 0 ", "xi" + number + " dat ", 1))
        node = f"si{number}"
        if units < 1:
            # the bench's 0.5-LSB source: two fingers in series
            out += [f"xsi{number}a {node} vbn2 mi{number} 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p "
                    "ps=3.68u pd=3.68u",
                    f"xsi{number}b mi{number} vbn2 0 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p "
                    "ps=3.68u pd=3.68u"]
        else:
            n = int(units)
            out.append(f"xsi{number} {node} vbn2 0 0 sg13_lv_nmos w={1.5 * n:g}u l=10u ng={n} as={0.51 * n:g}p "
                       f"ad={0.51 * n:g}p ps={3.68 * n:g}u pd={3.68 * n:g}u")
        out += [f"xcsi{number} {node} 0 cparasitic c={caps[tag]}",
                f"xci{number} {node} vbc2 gpi{number} gni{number} vq vq 0 rivane_cell units={units:g}"]
    counts = {w: sum(1 for _, u in others if u == w) for w in WEIGHT_TAGS}
    expected = {w: rivane_table.WEIGHTS.count(w) - 1 for w in WEIGHT_TAGS}
    if counts != expected:
        raise ValueError(f"{EDGE_BENCH.name}: the other drivers by weight are {counts}, the macro's less one measured "
                         f"are {expected}")
    out += ["* THE OTHER CELLS' BIAS AND HELD OUTPUTS",
            "iref2 0 iref2 50u", "rref2 iref2 0 1meg", "cref2 iref2 0 1p",
            "xb2 iref2 pdin vbn2 vbc2 vdda 0 rivane_bias", "xcvbn2 vbn2 0 cparasitic c=1p",
            f"vq vq 0 {{vdd-{VREF_DROP:g}}}"]
    return out, others


def drivers_woken(body):
    """The bench's 39 drivers on their own power-down line, high at the operating point and released at
    DRIVER_WAKE: a powered-down driver has no supply on its latches (its header is off), so the operating point
    holds no latch, where 39 latches holding at once had failed it at mismatch samples at ss_cold and tt (every
    stepping failed, and the transient fallback stopped). The bias, the clock buffers and the cells stay on the
    bench's own PD line, low throughout; the drivers come up within the first clock and the first edge taken is
    at EDGES[0]."""
    out, count = [], 0
    for line in body:
        words = line.split()
        if len(words) >= 11 and words[10] == "rivane_driver" and words[4] == "pdin":
            words[4] = "pdrv"
            line = " ".join(words)
            count += 1
        out.append(line)
    if count != 39:
        raise ValueError(f"{EDGE_BENCH.name}: {count} drivers on the PD line pdin, expected 39")
    on, off = DRIVER_WAKE, DRIVER_WAKE + 50e-12
    return out + ["* the drivers' power-down line: high at the operating point, released with a 50 ps edge",
                  f"vpdrv pdrv 0 pwl(0 {{vdd}} {on:.4g} {{vdd}} {off:.4g} 0)"]


def wake_deck(header, netlist, bench_text):
    """benches/bias_wake.sp as it stands (PD released into the bias, the array, the 39 cells and the load), with
    the sign-off's header and cells."""
    lines = bench_text.splitlines()
    if not any(line.startswith('echo "t_wake_us') for line in lines):
        raise ValueError(f"{WAKE_BENCH.name} prints no t_wake_us")
    return "\n".join([f"rivane model characterisation: wake-up of the bias and the array ({WAKE_BENCH.name})",
                      f'.include "{header}"', f'.include "{netlist}"', *lines[1:]]) + "\n"


def read_wake(path):
    """The wake-up time (s) that the wake deck printed."""
    for line in Path(path).read_text(errors="replace").splitlines():
        words = line.split("=")
        if len(words) == 2 and words[0].strip() == "t_wake_us":
            try:
                value = float(words[1]) * 1e-6
            except ValueError:
                raise ValueError(f"{path}: not a number: {line!r}") from None
            if not value > 0:
                raise ValueError(f"{path}: the wake-up time is {value:.4g} s")
            return value
    raise ValueError(f"{path}: no t_wake_us")


def read_cells_dc(path, names):
    """Each cell's current at VREF and its conductance, and the load's two resistances, from the DC sweep."""
    pairs = measure.read_wrdata(path)
    if len(pairs) != len(names) + 2:
        raise ValueError(f"{path}: {len(pairs)} vectors, expected {len(names) + 2}")
    cells = {}
    for name, (v, i) in zip(names, pairs):
        if v.size != 3:
            raise ValueError(f"{path}: {v.size} sweep points, expected 3")
        if not i[1] > 0:
            raise ValueError(f"cell {name} draws {i[1]:.4g} A at VREF")
        cells[name] = (float(i[1]), float((i[2] - i[0]) / (v[2] - v[0])))
    loads = []
    for _, i in pairs[-2:]:
        # the load's current leaves it into its holding source's positive terminal
        if not i[1] > 0:
            raise ValueError(f"{path}: the load carries {i[1]:.4g} A the wrong way")
        loads.append(LOAD_DROP / float(i[1]))
    return cells, loads


def read_ac(path, count):
    """The complex currents of one AC point that wrdata wrote (frequency, real, imaginary a vector), in order."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            rows.append([float(x) for x in line.split()])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number: {line[:60]!r}") from None
    if len(rows) != 1 or len(rows[0]) != 3 * count:
        raise ValueError(f"{path}: expected one row of {count} complex vectors, got {len(rows)} rows of "
                         f"{len(rows[0]) if rows else 0} numbers")
    row = np.array(rows[0])
    if np.any(np.abs(row[0::3] - AC_FREQ) > 1e-6 * AC_FREQ):
        raise ValueError(f"{path}: not at {AC_FREQ:g} Hz")
    return row[1::3] + 1j * row[2::3]


def capacitances(folder, names):
    """Each cell's capacitance at VREF on the output with its current and on the other, their slopes (F/V), and
    what the load hangs on each output, from the AC runs: C = Im(Y) / (2 pi f).

    A cell's current through its drain's source is Y V into the cell; the load's source delivers -Y V."""
    w = 2 * math.pi * AC_FREQ
    c = {}
    for side in ("p", "n"):
        runs = [read_ac(folder / f"cells_ac{side}{k}.dat", len(names) + 1) for k in range(len(AC_STEPS))]
        cells = np.array([r[:-1].imag / w for r in runs])  # [step][cell]
        load = np.array([-r[-1].imag / w for r in runs])
        mid = AC_STEPS.index(0.0)
        if np.any(cells < 0) or np.any(load < 0):
            raise ValueError(f"a negative capacitance on output {side}: {cells.min():.4g} F, load {load.min():.4g} F")
        slope = (cells[-1] - cells[0]) / (AC_STEPS[-1] - AC_STEPS[0])
        c[side] = (cells[mid], slope, float(load[mid]))
    return {name: (float(c["p"][0][k]), float(c["n"][0][k]), float(c["p"][1][k]), float(c["n"][1][k]))
            for k, name in enumerate(names)}, [c["p"][2], c["n"][2]]


def crossing(t, x, level, start, rising):
    """First time after start at which x crosses level in the given direction, interpolated."""
    after = t >= start
    tt, xx = t[after], x[after]
    above = xx >= level if rising else xx <= level
    hits = np.nonzero(above[1:] & ~above[:-1])[0]
    if hits.size == 0:
        raise ValueError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g} after {start:.4g} s")
    k = hits[0]
    return float(tt[k] + (level - xx[k]) * (tt[k + 1] - tt[k]) / (xx[k + 1] - xx[k]))


def window_mean(t, x, a, b):
    inside = (t >= a) & (t <= b)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"fewer than two points in [{a:.4g}, {b:.4g}] s")
    return float(np.trapezoid(x[inside], t[inside]) / (t[inside][-1] - t[inside][0]))


def integral(t, x, a, b):
    inside = (t >= a) & (t <= b)
    tt = np.concatenate(([a], t[inside], [b]))
    xx = np.concatenate(([np.interp(a, t, x)], x[inside], [np.interp(b, t, x)]))
    return float(np.trapezoid(xx, tt))


def edge_figures(t, clk, i_on, i_off, t_after, vddd):
    """One edge of one cell: CLK fall time, and for the side taking the current and the side losing it the
    50% time, 10-90% time, and the currents before and after."""
    t_fall = crossing(t, clk, vddd / 2, t_after, rising=False)
    out = {"t_fall": t_fall}
    for side, i, rising in (("on", i_on, True), ("off", i_off, False)):
        before = window_mean(t, i, t_fall + BEFORE[0], t_fall + BEFORE[1])
        after = window_mean(t, i, t_fall + SETTLED[0], t_fall + SETTLED[1])
        step = after - before
        if (step > 0) != rising or abs(step) == 0:
            raise ValueError(f"the {side} side's current moves the wrong way ({step:.4g} A)")
        x = (i - before) / step
        t50 = crossing(t, x, 0.5, t_fall, rising=True)
        t10 = crossing(t, x, 0.1, t_fall, rising=True)
        t90 = crossing(t, x, 0.9, t_fall, rising=True)
        out[side] = {"before": before, "after": after, "t50": t50, "ramp": (t90 - t10) / 0.8}
    return out


def charge(t, i, before, after, t_step, a, b):
    """Charge beyond an ideal step from `before` to `after` at t_step, over [a, b]."""
    ideal = before * (t_step - a) + after * (b - t_step)
    return integral(t, i, a, b) - ideal


def weight_figures(t, clk, i_p, i_n, vddd):
    """Delay, ramp and the two charges of one weight, from its edge to OUTP and its edge to OUTN."""
    edges = [edge_figures(t, clk, i_p, i_n, EDGES[0], vddd), edge_figures(t, clk, i_n, i_p, EDGES[1], vddd)]
    delays = [e[s]["t50"] - e["t_fall"] for e in edges for s in ("on", "off")]
    delay = float(np.mean(delays))
    ramp = float(np.mean([e[s]["ramp"] for e in edges for s in ("on", "off")]))
    q_on, q_off = [], []
    for e, (i_take, i_lose) in zip(edges, ((i_p, i_n), (i_n, i_p))):
        a, b = e["t_fall"] + BEFORE[0], e["t_fall"] + SETTLED[1]
        t_step = e["t_fall"] + delay
        q_on.append(charge(t, i_take, e["on"]["before"], e["on"]["after"], t_step, a, b))
        q_off.append(charge(t, i_lose, e["off"]["before"], e["off"]["after"], t_step, a, b))
    return {"delay": delay, "ramp": ramp, "q_on": float(np.mean(q_on)), "q_off": float(np.mean(q_off)),
            "delay_spread": float(max(delays) - min(delays))}


def charge_slopes(t, clk, i_p, i_n, v_p, v_n, vddd, delay):
    """Each side's charge beyond an ideal step at `delay` after CLK falls, at the four edges (to OUTP and back at
    mid-scale, then with the held array split), fitted as Q + QV (u_take - u_lose), u the outputs' voltages at the
    fall: {q_on, qv_on, q_off, qv_off}. The outputs' sum stays put, in this bench as in the macro (their currents
    sum to full scale), so only their difference is told apart."""
    rows, q_on, q_off = [], [], []
    for after, to_p in ((EDGES[0], True), (EDGES[1], False), (SPLIT_EDGES[0], True), (SPLIT_EDGES[1], False)):
        take, lose, v_take, v_lose = (i_p, i_n, v_p, v_n) if to_p else (i_n, i_p, v_n, v_p)
        e = edge_figures(t, clk, take, lose, after, vddd)
        a, b = e["t_fall"] + BEFORE[0], e["t_fall"] + SETTLED[1]
        step = e["t_fall"] + delay
        q_on.append(charge(t, take, e["on"]["before"], e["on"]["after"], step, a, b))
        q_off.append(charge(t, lose, e["off"]["before"], e["off"]["after"], step, a, b))
        rows.append([1.0, float(np.interp(e["t_fall"], t, v_take) - np.interp(e["t_fall"], t, v_lose))])
    a = np.array(rows)
    # the split must move the outputs apart by tens of mV both ways, or there is no slope to take
    if np.ptp(a[:, 1]) < 0.1:
        raise ValueError(f"the edges' outputs differ by {a[:, 1]} V only: no voltage slope to take")
    on, *_ = np.linalg.lstsq(a, np.array(q_on), rcond=None)
    off, *_ = np.linalg.lstsq(a, np.array(q_off), rcond=None)
    return {"q_on": float(on[0]), "qv_on": float(on[1]), "q_off": float(off[0]), "qv_off": float(off[1])}


def gate_crossing(t, clk, gp, gn, t_after, vddd, to_p):
    """Time from CLK's fall after t_after to the crossing of a driver's two outputs (gp rising through gn on the
    edge to OUTP, falling on the edge to OUTN)."""
    t_fall = crossing(t, clk, vddd / 2, t_after, rising=False)
    return crossing(t, gp - gn, 0.0, t_fall, rising=to_p) - t_fall


def driver_offsets(t, clk, measured, others, vddd):
    """Each cell's delay less its weight's measured one, from the crossing of its own driver's outputs at the two
    mid-scale edges: {control name: offset (s)}. measured: {weight: (gp, gn)} of the measured drivers; others:
    [(units, gp, gn)] in the bench's order. A weight's first cell in control order has the measured driver
    (offset 0), the rest the other drivers of that weight in the bench's order."""
    def delay(gp, gn):
        return np.mean([gate_crossing(t, clk, gp, gn, EDGES[0], vddd, True),
                        gate_crossing(t, clk, gp, gn, EDGES[1], vddd, False)])
    reference = {w: delay(*measured[w]) for w in WEIGHT_TAGS}
    queues = {w: [] for w in WEIGHT_TAGS}
    for units, gp, gn in others:
        queues[units].append(delay(gp, gn) - reference[units])
    offsets, seen = {}, set()
    for name, weight in zip(cell_names(), rivane_table.WEIGHTS):
        if weight not in seen:
            seen.add(weight)
            offsets[name] = 0.0
        elif queues[weight]:
            offsets[name] = float(queues[weight].pop(0))
        else:
            raise ValueError(f"no driver of its own for cell {name} of {weight:g} LSB")
    left = [w for w, q in queues.items() if q]
    if left:
        raise ValueError(f"drivers of {left} LSB left over with no cell")
    return offsets


def read_edges(path, vddd, others):
    """The figures of each weight, and each cell's delay offset (driver_offsets); others: the other drivers as
    own_cells returns them."""
    pairs = measure.read_wrdata(path)
    count = 3 + 2 * len(WEIGHT_TAGS) + 2 * len(WEIGHT_TAGS) + 2 * len(others)
    if len(pairs) != count:
        raise ValueError(f"{path}: {len(pairs)} vectors, expected {count}")
    t, clk = pairs[0]
    first_gate = 3 + 2 * len(WEIGHT_TAGS)
    v_p, v_n = pairs[first_gate - 2][1], pairs[first_gate - 1][1]
    gates = [v for _, v in pairs[first_gate:]]
    measured = {w: (gates[2 * k], gates[2 * k + 1]) for k, w in enumerate(WEIGHT_TAGS)}
    rest = [(units, gates[2 * (len(WEIGHT_TAGS) + k)], gates[2 * (len(WEIGHT_TAGS) + k) + 1])
            for k, (_, units) in enumerate(others)]
    try:
        offsets = driver_offsets(t, clk, measured, rest, vddd)
    except ValueError as error:
        raise ValueError(f"the drivers' crossings: {error}") from None
    figures = {}
    for k, weight in enumerate(WEIGHT_TAGS):
        (_, i_p), (_, i_n) = pairs[1 + 2 * k], pairs[2 + 2 * k]
        try:
            f = weight_figures(t, clk, i_p, i_n, vddd)
            f.update(charge_slopes(t, clk, i_p, i_n, v_p, v_n, vddd, f["delay"]))
            figures[weight] = f
        except ValueError as error:
            raise ValueError(f"weight {weight:g}: {error}") from None
    return figures, offsets


def parameters(corner, seed, vdd, vref, cells, loads, caps, c_loads, edges, t_wake, offsets=None):
    """The model's parameter file, as text. A cell's delay is its weight's plus its own driver's offset (none
    given: 0)."""
    offsets = offsets or {}
    names, weights = cell_names(), rivane_table.WEIGHTS
    # The ramps carry the mean RC: each output holds about half the cells' drains on and half off, so the mean of
    # the all-on and all-off capacitance; the model moves the rest with the code and the voltage. The two loads
    # differ by well under 1 %, a fraction of a picosecond of tau, so one tau for both keeps the model's ramps on
    # shared instants (half the events to simulate).
    c_fixed = [C_BENCH + c for c in c_loads]
    c_out = [c_fixed[0] + sum(caps[n][0] for n in names), c_fixed[1] + sum(caps[n][1] for n in names)]
    tau = [float(np.mean(loads) * np.mean(c_out))] * 2
    lines = [
        "# rivane model parameters: written by tools/model_char.py from block simulations; do not edit",
        f"corner {corner}",
        *([f"seed {seed}"] if seed else []),
        f"source transistors at {corner}, VDDA {vdd:g} V, " + (f"mismatch seed {seed}" if seed else "no mismatch"),
        f"vref {vref:.6g}",
        "iref 5e-05",
        f"rload_p {loads[0]:.6g}",
        f"rload_n {loads[1]:.6g}",
        f"tau_p {tau[0]:.6g}",
        f"tau_n {tau[1]:.6g}",
        f"t_wake {t_wake:.6g}",
        f"c_fixed_p {c_fixed[0]:.6g}",
        f"c_fixed_n {c_fixed[1]:.6g}",
        "# name weight current(A) conductance(S) delay(s) ramp(s) q_on(C) q_off(C) c_on(F) c_off(F) cv_on(F/V) "
        "cv_off(F/V) qv_on(C/V) qv_off(C/V)",
    ]
    for name, weight in zip(names, weights):
        current, conductance = cells[name]
        e = edges[weight]
        c_on, c_off, cv_on, cv_off = caps[name]
        delay = e["delay"] + offsets.get(name, 0.0)
        lines.append(f"cell {name} {weight:g} {current:.8e} {conductance:.4e} {delay:.5e} {e['ramp']:.5e} "
                     f"{e['q_on']:.4e} {e['q_off']:.4e} {c_on:.4e} {c_off:.4e} {cv_on:.4e} {cv_off:.4e} "
                     f"{e['qv_on']:.4e} {e['qv_off']:.4e}")
    return "\n".join(lines) + "\n"


def run_ngspice(folder, deck_name):
    with open(folder / (deck_name + ".log"), "w") as log:
        code = subprocess.run(["ngspice", "-b", deck_name + ".sp"], cwd=folder, stdout=log, stderr=log).returncode
    text = (folder / (deck_name + ".log")).read_text(errors="replace")
    if code or "Timestep too small" in text or "doAnalyses" in text:
        raise ValueError(f"the ngspice run {deck_name}.sp failed; see {deck_name}.log")


def signoff_run():
    """The run's folder, header, cells, corner, seed (empty without mismatch) and supplies, from the sign-off's
    environment; a missing entry raises KeyError."""
    vdd = float(os.environ["SIGNOFF_VDD"])
    return {"folder": Path(os.environ["SIGNOFF_DIR"]), "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"], "corner": os.environ.get("SIGNOFF_CORNER", "tt"),
            "seed": os.environ.get("SIGNOFF_SEED", "").strip(), "vdd": vdd,
            "vddd": float(os.environ.get("SIGNOFF_VDDD", vdd))}


def characterise(folder, header, netlist, corner, seed, vdd, vddd):
    vref = vdd - VREF_DROP
    (folder / "cells.sp").write_text(cells_deck(header, netlist, vdd, vref))
    stdcells = f"{os.environ['PDK_ROOT']}/{STDCELLS}"
    deck, others = edges_deck(header, netlist, stdcells, EDGE_BENCH.read_text(), with_others=True)
    (folder / "edges.sp").write_text(deck)
    (folder / "wake.sp").write_text(wake_deck(header, netlist, WAKE_BENCH.read_text()))
    run_ngspice(folder, "cells")
    run_ngspice(folder, "wake")
    run_ngspice(folder, "edges")
    cells, loads = read_cells_dc(folder / "cells_dc.dat", cell_names())
    caps, c_loads = capacitances(folder, cell_names())
    edges, offsets = read_edges(folder / "edges.dat", vddd, others)
    t_wake = read_wake(folder / "wake.log")
    return parameters(corner, seed, vdd, vref, cells, loads, caps, c_loads, edges, t_wake, offsets), edges, offsets


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--increments", default="1-204", help="phase increments of the tones (default 1-204)")
    args = parser.parse_args(argv)
    try:
        run = signoff_run()
    except (KeyError, ValueError) as error:
        print(f"error: the sign-off's environment is incomplete: {error}", file=sys.stderr)
        return 1
    folder, vdd = run["folder"], run["vdd"]
    try:
        text, edges, offsets = characterise(**run)
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    (folder / "model.params").write_text(text)
    for weight, e in edges.items():
        print(f"# weight {weight:g}: delay {e['delay'] * 1e12:.1f} ps, ramp {e['ramp'] * 1e12:.1f} ps, "
              f"charge {e['q_on'] * 1e15:.2f} / {e['q_off'] * 1e15:.2f} fC, edges {e['delay_spread'] * 1e12:.1f} ps apart")
    spread = np.array(list(offsets.values()))
    print(f"# own drivers: delay offsets {spread.min() * 1e12:+.2f} to {spread.max() * 1e12:+.2f} ps, "
          f"rms {np.sqrt(np.mean(spread ** 2)) * 1e12:.2f} ps")
    model = subprocess.run([sys.executable, str(ROOT / "tools" / "model_run.py"), str(folder / "model.params"),
                            "--increments", args.increments, "--out", str(folder / "model"), "--vdda", f"{vdd:g}"])
    return model.returncode


if __name__ == "__main__":
    sys.exit(main())
