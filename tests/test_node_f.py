import pytest

from jinzu import node_f

UNIT = node_f.unit_farad(4.5, 4.5)


def adder(banks="AB", c3=3, cf=3):
    lines = [".subckt bbg_adder VDD VSS"]
    for b in banks:
        lines += [f"XC2{b}0_0 SUM{b} P2{b}0 cap_cmim w=4.5u l=4.5u",
                  f"XC1{b}_0 SUM{b} P1{b} cap_cmim w=4.5u l=4.5u"]
        lines += [f"XC3{b}_{k} F{b} SUM{b} cap_cmim w=4.5u l=4.5u" for k in range(c3)]
        lines += [f"XCF{b}_{k} F{b} PF{b} cap_cmim w=4.5u l=4.5u" for k in range(cf)]
    return "\n".join(lines + [".ends bbg_adder", ""])


def extracted(wires, banks="AB", c3=3, cf=3, cell="bbg_adder"):
    """A netlist as Magic writes it: inner nets in lower case, units as X lines, wiring as C lines."""
    lines = ["* extracted", f".subckt {cell} VDD VSS"]
    k = 0
    for b in banks:
        low = b.lower()
        for _ in range(c3):
            lines.append(f"X{k} f{low} sum{low} cap_cmim l=4.5u w=4.5u")
            k += 1
        for _ in range(cf):
            lines.append(f"X{k} f{low} pf{low} cap_cmim l=4.5u w=4.5u")
            k += 1
    for n, (a, b, farad) in enumerate(wires):
        lines.append(f"Cw{n} {a} {b} {farad}")
    return "\n".join(lines + [f".ends {cell}", ""])


def run(tmp_path, wires, schematic_text=None, netlist_text=None, **keywords):
    schematic = tmp_path / "bbg_adder.spice"
    schematic.write_text(schematic_text if schematic_text is not None else adder())
    netlist = tmp_path / "extracted.spice"
    netlist.write_text(netlist_text if netlist_text is not None else extracted(wires))
    return node_f.check(netlist, schematic, **keywords)


def limit(units=6):
    return units * UNIT * node_f.BUDGET_PCT / 100


def test_the_budget_is_half_a_percent_of_c3_and_cf(tmp_path):
    report = run(tmp_path, [])
    assert report.passed
    assert [n.design for n in report.nodes] == pytest.approx([6 * UNIT, 6 * UNIT])
    assert UNIT == pytest.approx(31.095e-15)


@pytest.mark.parametrize("scale, passes", [(0.999, True), (1.001, False)])
def test_a_node_just_past_the_budget_fails(tmp_path, scale, passes):
    report = run(tmp_path, [("fa", "VSS", limit() * scale), ("fb", "VSS", limit() * 0.5)])
    assert report.passed is passes
    assert report.lines()[0].startswith("PASS" if passes else "FAIL")
    assert report.lines()[1].startswith("PASS")


def test_the_summing_node_and_cf_plate_do_not_count(tmp_path):
    wires = [("fa", "suma", 10 * limit()), ("pfa", "fa", 10 * limit()), ("fa", "fa", 10 * limit()),
             ("fa", "VREF", 0.4 * limit()), ("X", "fa", 0.4 * limit())]
    report = run(tmp_path, wires)
    assert report.passed
    node = report.nodes[0]
    assert node.parasitic == pytest.approx(0.8 * limit())
    assert node.to_summing == pytest.approx(10 * limit())
    assert node.to_plate == pytest.approx(10 * limit())


def test_pieces_to_many_nets_add_up(tmp_path):
    wires = [("fa", net, 0.3 * limit()) for net in ("VSS", "VREF", "BKA", "fb")]
    report = run(tmp_path, wires)
    assert not report.passed
    assert report.nodes[0].parasitic == pytest.approx(1.2 * limit())
    assert report.nodes[1].parasitic == pytest.approx(0.3 * limit())
    assert [net for net, _ in report.nodes[0].largest] == ["BKA", "FB", "VREF", "VSS"]


@pytest.mark.parametrize("a, b, worst", [(0.9, 0.4, "A"), (0.4, 0.9, "B"), (1.2, 1.1, "A"), (1.1, 1.2, "B")])
def test_the_last_line_names_the_worse_bank_in_either_order(tmp_path, a, b, worst):
    report = run(tmp_path, [("fa", "VSS", a * limit()), ("fb", "VSS", b * limit())])
    assert report.passed is (max(a, b) <= 1)
    percent = 100 * max(a, b) * limit() / (6 * UNIT)
    assert report.lines()[-1].endswith(f"{percent:.3f} % of C3 + CF in bank {worst}")


def test_values_with_scale_letters_are_read(tmp_path):
    netlist = extracted([]).replace(".ends", f"Cw0 fa VSS {limit() * 1e15 * 1.01:.6f}f\n.ends")
    report = run(tmp_path, [], netlist_text=netlist)
    assert not report.passed
    assert report.nodes[0].parasitic == pytest.approx(1.01 * limit(), rel=1e-5)


def test_a_continued_line_is_read(tmp_path):
    netlist = extracted([]).replace(".ends", f"Cw0 fa\n+ VSS {limit() * 2}\n.ends")
    assert not run(tmp_path, [], netlist_text=netlist).passed


def test_other_budgets_are_taken(tmp_path):
    wires = [("fa", "VSS", 1.5 * limit())]
    assert not run(tmp_path, wires).passed
    assert run(tmp_path, wires, budget_pct=1.0).passed


@pytest.mark.parametrize("netlist, says", [
    (None, "cannot be read"),
    ("* nothing\n", "no subcircuit bbg_adder"),
    (extracted([], cell="other"), "no subcircuit bbg_adder"),
    (extracted([]).replace(".ends bbg_adder\n", ""), "has no .ends"),
    (extracted([("fa", "VSS", "lots")]), "is not a number"),
    (extracted([("fa", "VSS", "-1e-15")]), "is negative"),
    (extracted([("fa", "VSS", "nan")]), "is not a number"),
    (extracted([]).replace(".ends", "Cw0 fa VSS\n.ends"), "needs two nets and a value"),
    (extracted([], banks="A"), "bank B: no C3 or CF unit"),
    (extracted([]).replace("l=4.5u w=4.5u", "w=4.5u"), "has no w or l"),
    ("+ fa VSS 1f\n", "continuation with nothing to continue"),
])
def test_a_garbled_or_missing_netlist_fails(tmp_path, netlist, says):
    schematic = tmp_path / "bbg_adder.spice"
    schematic.write_text(adder())
    path = tmp_path / "extracted.spice"
    if netlist is not None:
        path.write_text(netlist)
    report = node_f.check(path, schematic)
    assert not report.passed
    assert report.lines()[0].startswith("FAIL node F:") and says in report.lines()[0]
    assert report.lines()[-1] == f"{node_f.FAILED}: the input could not be judged"


@pytest.mark.parametrize("schematic, says", [
    ("", "no subcircuit bbg_adder"),
    (adder().replace("XCFB_0 FB PFB", "XCFB_0 FB VSS"), "do not share their nets"),
    (adder().replace("XC3A_0 FA SUMA", "XC3A_0 FA SUMB"), "do not share their nets"),
    (adder().replace("XC1A_0 SUMA", "XC1A_0 FA"), "is not the summing node"),
    (adder().replace("XC2A0_0", "XC2A_0"), "only C2 units carry a bit number"),
    (adder().replace("XC3B_0", "XC9B_0"), "not a capacitor of a bank"),
    (adder().replace("XC1B_0 SUMB P1B cap_cmim w=4.5u", "XC1B_0 SUMB P1B cap_cmim w=4u"), "not all one unit"),
    ("\n".join(line for line in adder().splitlines() if not line.startswith("XCFA")), "bank A has no CF units"),
])
def test_a_garbled_schematic_fails(tmp_path, schematic, says):
    report = run(tmp_path, [], schematic_text=schematic)
    assert not report.passed
    assert says in report.lines()[0]


# a bank over its budget and its open item

def test_a_listed_bank_over_budget_passes(tmp_path):
    report = run(tmp_path, [("fa", "VSS", limit() * 2), ("fb", "VSS", limit() * 0.5)], listed={"jinzu:node_f:FA"})
    assert report.passed
    assert report.lines()[0].startswith("LISTED node F of bank A")


def test_an_unlisted_bank_over_budget_fails_beside_a_listed_one(tmp_path):
    report = run(tmp_path, [("fa", "VSS", limit() * 2), ("fb", "VSS", limit() * 2)], listed={"jinzu:node_f:FA"})
    assert not report.passed
    assert report.lines()[1].startswith("FAIL node F of bank B")


def test_a_listed_bank_within_budget_fails(tmp_path):
    report = run(tmp_path, [("fa", "VSS", limit() * 0.5), ("fb", "VSS", limit() * 0.5)], listed={"jinzu:node_f:FB"})
    assert not report.passed
    assert "open item jinzu:node_f:FB is left" in report.lines()[1]


def test_a_listed_net_that_is_no_node_f_fails(tmp_path):
    report = run(tmp_path, [], listed={"jinzu:node_f:FC"})
    assert not report.passed
    assert any("names no node F" in line for line in report.lines())
