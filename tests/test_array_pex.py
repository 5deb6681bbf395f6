"""Known answers for the drawn array's netlist (tools/array_pex.py)."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import array_pex  # noqa: E402

TECH = """
 style ngspice variants (),(lvs)
 resist (allm1)/metal1           110
 resist (allm2)/metal2            88
 resist (allm3)/metal3            88
 resist (allm4)/metal4            88
 resist (allm5)/metal5            88
 contact via1           9000
 contact via2           9000
 contact via3           9000
 contact via4           9000
 # a corner's values further down must not win over the nominal ones
 resist (allm1)/metal1           135
 contact via3          20000
"""

SCHEMATIC = """.subckt rivane_unit_array vbn vss a b
xa_1 a vbn vss vss sg13_lv_nmos w=3u l=10u ng=2 $ site column 0, row 0
xa_2 a vbn vss vss sg13_lv_nmos w=3u l=10u ng=2 $ site column 1, row 0
xb_top b vbn b_mid vss sg13_lv_nmos w=1.5u l=10u ng=1
xb_bot b_mid vbn vss vss sg13_lv_nmos w=1.5u l=10u ng=1
xdum vss vbn vss vss sg13_lv_nmos w=1.5u l=10u ng=1
.ends rivane_unit_array
"""

# two site columns (drawn columns 1 and 2), joined by a metal-1 rail and a via array to the port
MESH = """# test mesh
wire metal1 22.0 1.1 rail_1_0 rail_2_0
via via3 1.3 7.9 rail_2_0 m4_2_0
port vss m4_2_0
"""

MAGIC = """.subckt rivane_unit_array vbn vss a b
X0 vss vbn a vss sg13_lv_nmos w=1.5u l=10u
C0 a b 1f
C1 vbn vss 0.5p
C2 a_1_2# vss 2f
.ends
"""


def test_numbers_with_scale_letters():
    assert array_pex.value("27.5f") == pytest.approx(27.5e-15)
    assert array_pex.value("0.18281n") == pytest.approx(0.18281e-9)
    assert array_pex.value("3") == 3.0
    for bad in ("abc", "1.2x", ""):
        with pytest.raises(ValueError):
            array_pex.value(bad)


def test_nominal_sheet_values_are_the_first():
    sheet = array_pex.sheet_resistance(TECH)
    assert sheet["metal1"] == pytest.approx(0.110)
    assert sheet["metal4"] == pytest.approx(0.088)
    assert sheet["via3"] == pytest.approx(9.0)


def test_missing_sheet_value_fails():
    with pytest.raises(ValueError, match="metal5"):
        array_pex.sheet_resistance(TECH.replace("resist (allm5)/metal5            88", ""))


def test_cut_grid():
    assert array_pex.cuts(0.2, 0.2) == 1
    assert array_pex.cuts(0.61, 0.2) == 2
    assert array_pex.cuts(1.3, 7.9) == 3 * 19  # 0.41 um pitch
    assert array_pex.cuts(7.9, 7.9) == 17 * 17  # wider than 1.42 um both ways: 0.48 um pitch
    assert array_pex.cuts(7.9, 1.3) == array_pex.cuts(1.3, 7.9)
    assert array_pex.cuts(0.1, 5.0) == 0


def test_resistance_of_pieces():
    sheet = array_pex.sheet_resistance(TECH)
    assert array_pex.resistance(("wire", "metal1", 40.0, 1.4, "a", "b"), sheet) == pytest.approx(0.110 * 40 / 1.4)
    assert array_pex.resistance(("wire", "metal4", 22.4, 8.0, "a", "b"), sheet) == pytest.approx(0.088 * 2.8)
    assert array_pex.resistance(("via", "via3", 1.3, 7.9, "a", "b"), sheet) == pytest.approx(9.0 / 57)
    with pytest.raises(ValueError, match="no cut"):
        array_pex.resistance(("via", "via3", 0.1, 7.9, "a", "b"), sheet)


@pytest.mark.parametrize("text, message", [
    ("wire metal1 40 1.4 a\nport vss a\n", "not understood"),
    ("wire metal1 forty 1.4 a b\nport vss a\n", "not numbers"),
    ("wire metal1 40 0 a b\nport vss a\n", "not positive"),
    ("wire metal1 40 1.4 a b\n", "no VSS port"),
    ("", "no pieces"),
    ("wire metal1 40 1.4 a b\nport vss c\n", "touches no piece"),
])
def test_garbled_mesh_fails(text, message):
    with pytest.raises(ValueError, match=message):
        array_pex.read_mesh(text)


def test_netlist_puts_sources_on_their_sites():
    text, share, total = array_pex.netlist(SCHEMATIC, MESH, TECH, MAGIC)
    lines = text.splitlines()
    assert lines[3] == ".subckt rivane_unit_array vbn vss a b"
    device = {line.split()[0]: line.split() for line in lines if line.startswith("x")}
    assert device["xa_1"][3] == "rail_1_0"
    assert device["xa_2"][3] == "rail_2_0"
    assert device["xb_top"][3] == "b_mid"  # a series pair's middle stays
    assert device["xb_bot"][3] == "rail_2_0"  # inherits the site of the line above
    assert device["xdum"][1:4] == ["vss", "vbn", "vss"]  # dummies stay on VSS
    resistors = [line.split() for line in lines if line.startswith("r")]
    assert resistors[0][1:3] == ["rail_1_0", "rail_2_0"]
    assert float(resistors[0][3]) == pytest.approx(0.110 * 22 / 1.1, rel=1e-4)
    assert resistors[1][1:3] == ["rail_2_0", "vss"]
    assert float(resistors[1][3]) == pytest.approx(9.0 / 57, rel=1e-4)
    caps = [line.split() for line in lines if line.startswith("c")]
    assert [c[1:3] for c in caps] == [["a", "b"], ["vbn", "vss"]]
    assert total == pytest.approx(503e-15)
    assert share == pytest.approx(501 / 503)
    assert lines[-1] == ".ends rivane_unit_array"


def test_capacitors_summed_sorted_and_zero_ones_dropped():
    # Magic's order and splitting change between extractions of one GDS; the netlist must not
    magic = MAGIC.replace("C0 a b 1f\n", "C0 b a 0.25f\nC5 vbn a 0\n").replace(
        "C2 a_1_2# vss 2f\n", "C2 a_1_2# vss 2f\nC7 a b 0.75f\n")
    text, share, total = array_pex.netlist(SCHEMATIC, MESH, TECH, magic)
    caps = [line.split() for line in text.splitlines() if line.startswith("c")]
    # one capacitor a pair, the zero one between vbn and a gone, sorted by the pair's names
    assert [c[1:3] for c in caps] == [["a", "b"], ["vbn", "vss"]]
    assert float(caps[0][3]) == pytest.approx(1e-15)  # 0.25 + 0.75, not either alone
    assert total == pytest.approx(503e-15)
    reordered = "\n".join(reversed(magic.splitlines())) + "\n"
    assert array_pex.netlist(SCHEMATIC, MESH, TECH, reordered)[0] == text


def test_negative_capacitance_fails():
    with pytest.raises(ValueError, match="negative"):
        array_pex.netlist(SCHEMATIC, MESH, TECH, MAGIC.replace("C0 a b 1f", "C0 a b -1f"))


def test_too_little_capacitance_fails():
    magic = MAGIC.replace("C2 a_1_2# vss 2f", "C2 a_1_2# vss 2p")
    with pytest.raises(ValueError, match="capacitance"):
        array_pex.netlist(SCHEMATIC, MESH, TECH, magic)


def test_device_without_site_fails():
    schematic = SCHEMATIC.replace(" $ site column 0, row 0", "").replace(" $ site column 1, row 0", "")
    with pytest.raises(ValueError, match="stands in no site"):
        array_pex.netlist(schematic, MESH, TECH, MAGIC)


def test_site_missing_from_mesh_fails():
    schematic = SCHEMATIC.replace("site column 1, row 0", "site column 5, row 3")
    with pytest.raises(ValueError, match="rail_6_3"):
        array_pex.netlist(schematic, MESH, TECH, MAGIC)


def test_missing_input_fails(tmp_path, capsys):
    paths = []
    for name, text in (("s", SCHEMATIC), ("m", MESH), ("t", TECH)):
        (tmp_path / name).write_text(text)
        paths.append(str(tmp_path / name))
    code = array_pex.main(paths + [str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")])
    assert code == 1
    assert "array_pex:" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()
