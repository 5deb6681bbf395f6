import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import model_char  # noqa: E402
import rivane_table  # noqa: E402
import stimulus  # noqa: E402

OFFSET_CELLS = rivane_table.UNARY + rivane_table.BINARY  # u1..u14, b5..b0 lead the control order


def offset_bits(code):
    """The 20 offset controls the decode sets for this code, in the control order."""
    if not 0 <= code <= rivane_table.OFFSET_MAX:
        raise ValueError(f"offset code {code} outside 0 to {rivane_table.OFFSET_MAX}")
    return np.array(stimulus.offset_word(code), dtype=float)


def offset_levels(codes, currents, conductances, loads, vdd, vref):
    """Differential output (V) of the offset DAC at each code, as offset_inl holds it: the offset cells that a code
    sets on OUTP, the others and the held vernier on OUTN, each cell's current moved from its value at vref by its
    conductance times its output's distance from vref, each output on its own load to VDDA.

    currents, conductances: every cell in the control order (39), at vref; loads: (OUTP, OUTN) in ohms."""
    i = np.asarray(currents, dtype=float)
    g = np.asarray(conductances, dtype=float)
    names = len(rivane_table.CONTROL_NAMES)
    if i.shape != (names,) or g.shape != (names,):
        raise ValueError(f"{i.size} currents and {g.size} conductances for {names} cells")
    if not (np.all(np.isfinite(i)) and np.all(np.isfinite(g))):
        raise ValueError("a cell's current or conductance is not a number")
    if np.any(i <= 0):
        raise ValueError(f"cell {rivane_table.CONTROL_NAMES[int(np.argmin(i))]} carries no current")
    r_p, r_n = (float(r) for r in loads)
    if not (r_p > 0 and r_n > 0):
        raise ValueError(f"loads of {r_p:.4g} and {r_n:.4g} ohm")
    levels = []
    for code in codes:
        on = np.zeros(names)
        on[:OFFSET_CELLS] = offset_bits(int(code))
        off = 1 - on
        # each side: I = S + G (VDDA - R I - vref)
        s_p, g_p = on @ i, on @ g
        s_n, g_n = off @ i, off @ g
        i_p = (s_p + g_p * (vdd - vref)) / (1 + g_p * r_p)
        i_n = (s_n + g_n * (vdd - vref)) / (1 + g_n * r_n)
        levels.append(r_n * i_n - r_p * i_p)
    return np.array(levels)


def offset_inl(codes, currents, conductances, loads, vdd, vref):
    """Endpoint INL (LSB) of the offset DAC over the given codes and the code where it is worst."""
    codes = np.asarray(codes)
    return measure.inl_endpoint(codes, offset_levels(codes, currents, conductances, loads, vdd, vref))


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Offset-DAC INL at the run's corner and mismatch sample from the DC of the array and its 39 cells "
                    "(tools/model_char.py's cells deck), over every offset state the decode can set.")
    parser.parse_args(argv)
    try:
        run = model_char.signoff_run()
    except (KeyError, ValueError) as error:
        print(f"error: the sign-off's environment is incomplete: {error}", file=sys.stderr)
        return 1
    folder, vdd = run["folder"], run["vdd"]
    vref = vdd - model_char.VREF_DROP
    names = model_char.cell_names()
    try:
        (folder / "cells.sp").write_text(model_char.cells_deck(run["header"], run["netlist"], vdd, vref))
        model_char.run_ngspice(folder, "cells")
        cells, loads = model_char.read_cells_dc(folder / "cells_dc.dat", names)
        currents = [cells[n][0] for n in names]
        conductances = [cells[n][1] for n in names]
        worst, code = offset_inl(stimulus.offset_states(), currents, conductances, loads, vdd, vref)
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"# seed {run['seed'] or 'none'}, loads {loads[0]:.3f} / {loads[1]:.3f} ohm")
    print(f"inl_lsb = {worst:.4f}")
    print(f"inl_code = {int(code)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
