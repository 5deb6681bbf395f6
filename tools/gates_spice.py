"""SPICE view of the synthesised decode, with each kit cell's pins in its SPICE subcircuit's order."""

import argparse
import json
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from rivane_table import CONTROL_NAMES  # noqa: E402


def subcircuit_pins(spice):
    pins = {}
    for line in Path(spice).read_text().splitlines():
        match = re.match(r"\.subckt\s+(\S+)\s+(.*)", line, re.I)
        if match:
            pins[match[1]] = match[2].split()
    return pins


def view_name(port, index):
    """The view's name for bit index of a port of the decode."""
    if port == "phase":
        return f"phase{index}"
    if port == "controls":
        return f"d_{CONTROL_NAMES[len(CONTROL_NAMES) - 1 - index]}"
    if port in ("clk", "rst_n") and index == 0:
        return port
    raise ValueError(f"unexpected port bit {port}[{index}]")


def port_names(module):
    """Net number to the view's port name, for whole vector ports and for ports split into bits (phase[3])."""
    names = {}
    for port, entry in module["ports"].items():
        split = re.fullmatch(r"(\w+)\[(\d+)\]", port)
        for index, bit in enumerate(entry["bits"]):
            name = view_name(split[1], int(split[2])) if split else view_name(port, index)
            if bit in names:
                raise ValueError(f"ports {names[bit]} and {name} share one net")
            names[bit] = name
    expected = {"clk", "rst_n"} | {f"phase{b}" for b in range(10)} | {f"d_{n}" for n in CONTROL_NAMES}
    if set(names.values()) != expected:
        raise ValueError(f"port bits differ from the view's: {sorted(set(names.values()) ^ expected)[:6]}")
    return names


# output pins of the kit's standard cells
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "L_HI", "L_LO", "GCLK"}


def undriven_inputs(module):
    """Cell input nets that neither a decode input nor a cell output drives."""
    driven = {bit for entry in module["ports"].values() if entry["direction"] == "input" for bit in entry["bits"]}
    for cell in module["cells"].values():
        for pin, bits in cell["connections"].items():
            if pin in OUTPUT_PINS:
                driven.update(bits)
    return sorted({f"{name}.{pin}" for name, cell in module["cells"].items()
                   for pin, bits in cell["connections"].items()
                   if pin not in OUTPUT_PINS for bit in bits if bit not in driven and bit not in ("0", "1")})


def convert(netlist, spice):
    design = json.loads(Path(netlist).read_text())
    module = design["modules"]["rivane_decode"]
    pins = subcircuit_pins(spice)
    ports = port_names(module)
    floating = undriven_inputs(module)
    if floating:
        raise ValueError(f"cell inputs on a net that nothing drives: {floating[:6]}")

    def net(bit):
        if bit in ("0", "1", "x", "z"):
            raise ValueError(f"constant {bit} left on a cell pin: map it to a tie cell")
        return ports.get(bit, f"n{bit}")

    view = ["rivane_decode_view clk rst_n " + " ".join(f"phase{b}" for b in range(9, -1, -1))
            + " " + " ".join(f"d_{n}" for n in CONTROL_NAMES) + " vddd vss"]
    lines = [f".subckt {view[0]}"]
    for number, (name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in pins:
            raise ValueError(f"cell {kind} has no SPICE subcircuit")
        nodes = []
        for pin in pins[kind]:
            if pin == "VDD":
                nodes.append("vddd")
            elif pin == "VSS":
                nodes.append("vss")
            elif pin in cell["connections"]:
                nodes.append(net(cell["connections"][pin][0]))
            else:
                raise ValueError(f"{name}: pin {pin} of {kind} is not connected")
        lines.append(f"x{number} {' '.join(nodes)} {kind}")
    lines.append(".ends rivane_decode_view")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys JSON of the mapped decode")
    parser.add_argument("spice", help="the kit's standard-cell SPICE library")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    Path(args.output).write_text(convert(args.netlist, args.spice))
    return 0


if __name__ == "__main__":
    sys.exit(main())
