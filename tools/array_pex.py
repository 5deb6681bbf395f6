"""The drawn unit array's netlist for the sign-off (`make layout-pex`): the schematic's devices, one per cell per
site, each site's sources on the VSS mesh as drawn, and every capacitance of Magic's extraction.

Magic's own netlist has the array's 1,260 fingers one by one, which makes the macro benches several times
slower; its resistance extraction adds some 30,000 resistors. This netlist keeps what moves a cell's current:

- the devices of spice/rivane_unit_array.spice (its as-drawn netlist, which LVS matches with the drawing),
  each site's sources on its own rail node;
- the VSS mesh that layout/rivane_unit_array.tcl drew and wrote down piece by piece (rails of metal 1 to 3
  along each column, metal-4 straps across each site row, metal-5 straps along each column, the via arrays
  between them), each piece a resistor of Magic's nominal sheet or cut resistance for its layer, as Magic's
  own resistance extraction writes it (the sign-off takes kit devices, resistors and capacitors there);
- every capacitance of Magic's extraction of the GDS between the array's ports (the nets inside a series
  pair are dropped; the fraction kept is printed and must be at least KEEP).

Within a site the 16 sources lie 2.5 um apart on a rail of about 0.02 ohm/um and draw 31 uA at most, a few
microvolts end to end, so one node a site stands for them.
"""

import argparse
import re
import sys
from pathlib import Path

KEEP = 0.95  # least share of Magic's capacitance that the netlist must carry
SITE = re.compile(r"site column (\d+), row (\d+)")
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "": 1.0}
# Via arrays as the kit's GDS output cuts them (ihp-sg13g2-cifout.tech, VIA1 to VIA4): 0.19 um squares, 0.005 um
# from the edge, 0.22 um apart, or 0.29 um apart where the via is wider than 1.42 um on both sides.
CUT, BORDER, SPACE, SPACE_LARGE, LARGE = 0.19, 0.005, 0.22, 0.29, 1.42


def value(text):
    """A SPICE number with an optional scale letter (27.58f, 0.18281n)."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]?)[a-zA-Z]*", text)
    if not match or match.group(2).lower() not in UNITS:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * UNITS[match.group(2).lower()]


def sheet_resistance(tech_text):
    """Ohm per square of metal 1 to 5 and ohm per cut of via 1 to 4, from the first (nominal) values of
    Magic's extraction rules, given there in milliohm."""
    values = {}
    for line in tech_text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "resist":
            match = re.fullmatch(r"\(allm(\d)\)/metal\d", words[1])
            if match:
                values.setdefault(f"metal{match.group(1)}", float(words[2]) / 1000)
        elif len(words) == 3 and words[0] == "contact" and re.fullmatch(r"via\d", words[1]):
            values.setdefault(words[1], float(words[2]) / 1000)
    needed = [f"metal{k}" for k in range(1, 6)] + [f"via{k}" for k in range(1, 5)]
    missing = [name for name in needed if name not in values]
    if missing:
        raise ValueError(f"Magic's extraction rules give no resistance for {', '.join(missing)}")
    return values


def cuts(width, height):
    """Cuts in a via array of this size (um), as the kit's GDS output places them."""
    space = SPACE_LARGE if min(width, height) > LARGE else SPACE
    per = [int((side - 2 * BORDER + space) / (CUT + space) + 1e-9) for side in (width, height)]
    return max(per[0], 0) * max(per[1], 0)


def read_mesh(text):
    """The mesh file of the layout script: 'wire LAYER LENGTH WIDTH A B', 'via CUT WIDTH HEIGHT A B' and one
    'port vss NODE'. Returns (pieces, port node)."""
    pieces, port = [], None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        if words[0] in ("wire", "via") and len(words) == 6:
            try:
                size = (float(words[2]), float(words[3]))
            except ValueError:
                raise ValueError(f"mesh line {number}: sizes are not numbers: {line!r}") from None
            if min(size) <= 0:
                raise ValueError(f"mesh line {number}: a size is not positive: {line!r}")
            pieces.append((words[0], words[1], size[0], size[1], words[4], words[5]))
        elif words[0] == "port" and len(words) == 3 and words[1] == "vss":
            port = words[2]
        else:
            raise ValueError(f"mesh line {number} not understood: {line!r}")
    if port is None or not pieces:
        raise ValueError("the mesh file has no pieces or no VSS port")
    if port not in {node for piece in pieces for node in piece[4:]}:
        raise ValueError(f"the VSS port {port} touches no piece of the mesh")
    return pieces, port


def resistance(piece, sheet):
    kind, layer, a, b = piece[0], piece[1], piece[2], piece[3]
    if layer not in sheet:
        raise ValueError(f"no sheet resistance for {layer}")
    if kind == "wire":
        return sheet[layer] * a / b  # length over width, in squares
    n = cuts(a, b)
    if n == 0:
        raise ValueError(f"a {layer} array of {a} x {b} um holds no cut")
    return sheet[layer] / n


def read_schematic(text):
    """The array's ports and device lines, each with the site (column, row) it stands in or None."""
    ports, devices, site = None, [], None
    for line in text.splitlines():
        found = SITE.search(line)
        if found:
            site = (int(found.group(1)), int(found.group(2)))
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            ports = words[2:]
        elif words[0][0].lower() == "x":
            devices.append((line.split("$")[0].rstrip(), site))
    if not ports or not devices:
        raise ValueError("the schematic has no subcircuit line or no device")
    return ports, devices


def read_capacitance(text, ports):
    """Magic's capacitances: (kept between ports, total); kept is a list of (a, b, farad).

    Magic writes its capacitors in an order, and sometimes split, that changes from one extraction of the same
    GDS to the next, and some at zero. A netlist that differs between builds takes ngspice down a different
    step path, so the capacitors between one pair of ports are summed into one, zero ones dropped, and the
    list sorted by the pair's names: the same GDS then always gives the same netlist."""
    pairs, total = {}, 0.0
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0] not in "cC":
            continue
        if len(words) < 4:
            raise ValueError(f"capacitance line not understood: {line!r}")
        farad = value(words[3])
        if farad < 0:
            raise ValueError(f"a negative capacitance: {line!r}")
        total += farad
        if words[1] in ports and words[2] in ports and words[1] != words[2]:
            pair = tuple(sorted(words[1:3], key=ports.index))
            pairs.setdefault(pair, []).append(farad)
    if total <= 0:
        raise ValueError("Magic's netlist holds no capacitance")
    # summed in sorted order, so that the sum's last bits don't hang on Magic's order either
    summed = {pair: sum(sorted(values)) for pair, values in pairs.items()}
    kept = [(a, b, farad) for (a, b), farad in sorted(summed.items()) if farad > 0]
    return kept, total


def site_node(column, row):
    # a site column of the schematic is the drawing's column + 1: column 0 of the drawing is a dummy column
    return f"rail_{column + 1}_{row}"


def netlist(schematic_text, mesh_text, tech_text, magic_text):
    ports, devices = read_schematic(schematic_text)
    pieces, port = read_mesh(mesh_text)
    sheet = sheet_resistance(tech_text)
    kept, total = read_capacitance(magic_text, ports)
    share = sum(c for *_, c in kept) / total
    if share < KEEP:
        raise ValueError(f"only {share:.1%} of Magic's capacitance is between the array's ports")
    nodes = {node for piece in pieces for node in piece[4:]}

    def mesh_name(node):
        return "vss" if node == port else node

    lines = [
        "* rivane_unit_array as drawn: generated by tools/array_pex.py (make layout-pex) from",
        "* spice/rivane_unit_array.spice, the VSS mesh of layout/rivane_unit_array.tcl and Magic's capacitance",
        "* extraction of the GDS. Do not edit.",
        f".subckt rivane_unit_array {' '.join(ports)}",
        "* CURRENT SOURCES: each site's sources on its rail node; dummies and series-pair middles as drawn",
    ]
    for line, site in devices:
        words = line.split()
        drain, source = words[1], words[3]
        if source == "vss" and drain != "vss":
            if site is None:
                raise ValueError(f"device {words[0]} stands in no site")
            node = site_node(*site)
            if node not in nodes:
                raise ValueError(f"device {words[0]}: its site's rail node {node} is not in the mesh")
            words[3] = mesh_name(node)
        lines.append(" ".join(words))
    lines.append("* VSS MESH: ohm, at Magic's nominal sheet and cut resistance (the sign-off reads an extraction as kit")
    lines.append("* devices, resistors and capacitors, as Magic writes its own, so the kit's Rparasitic can't stand here)")
    for k, piece in enumerate(pieces):
        ohm = resistance(piece, sheet)
        lines.append(f"* {piece[0]} {piece[1]} {piece[2]:g} x {piece[3]:g} um")
        lines.append(f"r{k} {mesh_name(piece[4])} {mesh_name(piece[5])} {ohm:.5g}")
    lines.append(f"* CAPACITANCE: {len(kept)} of Magic's capacitors, {share:.1%} of its {total * 1e12:.3f} pF")
    for k, (a, b, farad) in enumerate(kept):
        lines.append(f"c{k} {a} {b} {farad:.5g}")
    lines.append(".ends rivane_unit_array")
    return "\n".join(lines) + "\n", share, total


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("schematic")
    parser.add_argument("mesh")
    parser.add_argument("tech", help="the kit's Magic extraction rules (ihp-sg13g2-extract.tech)")
    parser.add_argument("magic", help="Magic's capacitance netlist of the array")
    parser.add_argument("out")
    args = parser.parse_args(argv)
    try:
        text, share, total = netlist(*(Path(p).read_text() for p in (args.schematic, args.mesh, args.tech, args.magic)))
    except (OSError, ValueError) as error:
        print(f"array_pex: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    print(f"array_pex: {args.out}: {share:.1%} of Magic's {total * 1e12:.3f} pF kept")
    return 0


if __name__ == "__main__":
    sys.exit(main())
