import pytest

from jinzu.layout import schematic

GATES = """\
.subckt top VDD VSS IN OUT
X1 IN MID VDD VSS inv
X2 MID OUT VDD VSS pair
.ends top

.subckt pair A Y VDD VSS
XA A N VDD VSS inv
XB N Y VDD VSS inv
.ends pair

.subckt inv A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP Y A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
.ends inv
"""


def write(tmp_path, text):
    path = tmp_path / "gates.spice"
    path.write_text(text)
    return path


def test_flatten_reaches_every_leaf_in_netlist_order(tmp_path):
    ports, gates = schematic.flatten(write(tmp_path, GATES), "top")
    assert ports == ["VDD", "VSS", "IN", "OUT"]
    assert [g.name for g in gates] == ["X1", "X2/XA", "X2/XB"]
    assert all(g.kind == "inv" for g in gates)
    assert gates[0].nets == {"A": "IN", "Y": "MID", "VDD": "VDD", "VSS": "VSS"}
    assert gates[1].nets["A"] == "MID" and gates[1].nets["Y"] == "X2/N"
    assert gates[2].nets["A"] == "X2/N" and gates[2].nets["Y"] == "OUT"
    assert gates[0].devices["XMP"].w == "1u"


def test_flatten_of_the_clock_generator():
    ports, gates = schematic.flatten("design/bbg_clkgen.spice", "bbg_clkgen")
    assert "CLK" in ports and "VDD" in ports
    assert sum(len(g.devices) for g in gates) > 300
    names = [g.name for g in gates]
    assert len(names) == len(set(names))


def test_read_refuses_a_subcircuit_of_gates(tmp_path):
    with pytest.raises(schematic.SchematicError, match="flatten"):
        schematic.read(write(tmp_path, GATES), "top")


def test_read_still_takes_transistors(tmp_path):
    ports, devices = schematic.read(write(tmp_path, GATES), "inv")
    assert ports == ["A", "Y", "VDD", "VSS"]
    assert sorted(devices) == ["XMN", "XMP"]


@pytest.mark.parametrize("line, says", [
    ("X3 MID OUT VDD VSS nothere", "neither a subcircuit"),
    ("X3 MID OUT VDD inv", "gives 3 nets"),
    ("X3 MID OUT VDD VSS VSS inv", "gives 5 nets"),
    ("X3 MID OUT VDD VSS inv m=2", "takes no parameters"),
    ("X3 MID w=1u OUT VDD VSS inv", "follows the parameters"),
    ("X3 MID OUT VDD VSS sg13_lv_nmos w= l=1u", "garbled parameter"),
    ("X3 MID OUT VDD VSS sg13_lv_nmos =1u l=1u", "garbled parameter"),
    ("X1 IN MID VDD VSS inv", "appears twice"),
    ("X3", "no nets and no model"),
    ("R1 MID OUT 1k", "cannot place"),
    ("X3 MID OUT VDD VSS top", "its own subcircuit"),
])
def test_garbled_instance_fails(tmp_path, line, says):
    text = GATES.replace("X2 MID OUT VDD VSS pair\n", f"X2 MID OUT VDD VSS pair\n{line}\n")
    with pytest.raises(schematic.SchematicError, match=says):
        schematic.flatten(write(tmp_path, text), "top")


@pytest.mark.parametrize("text, says", [
    (GATES.replace(".ends pair\n", ""), "inside pair"),
    (GATES + ".ends\n", "outside a subcircuit"),
    (GATES.replace(".ends inv\n", ""), "no .ends"),
    (GATES + ".subckt inv A\n.ends\n", "defined twice"),
    (GATES.replace("XB N Y VDD VSS inv", "XB N Y VDD VSS top"), "instances itself"),
])
def test_garbled_structure_fails(tmp_path, text, says):
    with pytest.raises(schematic.SchematicError, match=says):
        schematic.flatten(write(tmp_path, text), "top")


def test_missing_subcircuit_fails(tmp_path):
    with pytest.raises(schematic.SchematicError, match="no subcircuit nothere"):
        schematic.flatten(write(tmp_path, GATES), "nothere")


def test_missing_leaf_fails(tmp_path):
    text = GATES[:GATES.index(".subckt inv")]
    with pytest.raises(schematic.SchematicError, match="inv"):
        schematic.flatten(write(tmp_path, text), "top")


def test_missing_or_binary_file_fails(tmp_path):
    with pytest.raises(schematic.SchematicError, match="cannot be read"):
        schematic.flatten(tmp_path / "absent.spice", "top")
    path = tmp_path / "binary.spice"
    path.write_bytes(bytes(range(128, 256)))
    with pytest.raises(schematic.SchematicError, match="cannot be read"):
        schematic.flatten(path, "top")


def test_mixed_levels_fail(tmp_path):
    text = GATES.replace("XB N Y VDD VSS inv", "XB N Y VDD VSS inv\nXM Y N VSS VSS sg13_lv_nmos w=1u l=1u")
    with pytest.raises(schematic.SchematicError, match="mixes"):
        schematic.flatten(write(tmp_path, text), "top")


def test_empty_top_fails(tmp_path):
    with pytest.raises(schematic.SchematicError, match="holds no gate"):
        schematic.flatten(write(tmp_path, ".subckt top A\n.ends\n"), "top")
