"""Node totals of the drawn core, from the netlist that signoff extract writes."""
from pathlib import Path

import pytest

from hemqad.core_nodes import CHAINS, NetlistError, node_totals, parse, subckt_text, worst_coupling

EXTRACTED = Path(__file__).resolve().parents[1] / "build" / "extracted" / "qdac_core.spice"

# the specification's budget for the last three nodes of each chain (fF)
LIMITS = {("9", "8"): 0.38, ("8", "7"): 0.76}

# A quiet control line is held by one small kit cell of qdac_drv (an inv_1 for hi, lo and rst).
# A fast edge on another line steps it by vdd * Cc / Ctotal before that cell can pull it back, and
# the clkgen gap rows count a gate as conducting once it is 10% of vdd from its off rail. Two
# neighbours can step it together, so each pair gets half of that.
MAX_COUPLING = 0.05


@pytest.fixture(scope="module")
def extracted():
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED} is missing; run make extract")
    return parse(EXTRACTED.read_text())


@pytest.mark.parametrize("side", "pn")
def test_last_nodes_within_budget(extracted, side):
    totals, _, _ = extracted
    femto = {node[1:]: totals[node] * 1e15 for node in CHAINS[side]}
    missing = [node for node in CHAINS[side] if node not in totals]
    assert not missing, f"no capacitance on {missing}"
    for (upper, lower), limit in LIMITS.items():
        difference = abs(femto[upper] - femto[lower])
        assert difference <= limit, f"|C{upper} - C{lower}| on {side} is {difference:.3f} fF, limit {limit}"


@pytest.mark.parametrize("side", "pn")
def test_every_node_carries_the_same_devices(extracted, side):
    _, terminals, _ = extracted
    reference = sorted(terminals[CHAINS[side][0]])
    assert len(reference) == 9, f"{CHAINS[side][0]} carries {len(reference)} terminals"
    for node in CHAINS[side][1:]:
        assert sorted(terminals[node]) == reference, f"{node} differs from {CHAINS[side][0]}"


def test_control_lines_stay_apart(extracted):
    totals, _, pairs = extracted
    fraction, victim, aggressor = worst_coupling(totals, pairs)
    total = totals[victim] * 1e15
    assert fraction <= MAX_COUPLING, (f"{100 * fraction:.1f}% of {victim}'s {total:.1f} fF goes to {aggressor}, "
                                      f"limit {100 * MAX_COUPLING:.0f}%")


SMALL = """\
* two nodes and a switch
.subckt tiny a b vss vdd g
X0 a vss sky130_fd_pr__cap_mim_m3_1 l=22 w=22
X1 a g b vss sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29
+ ps=2.58 w=1 l=0.15
C0 a vss 1.5f
C1 a b 2e-16
C2 b vss 0.25f
.ends
"""


def test_parser_totals_each_net():
    totals, terminals, pairs = parse(SMALL)
    assert totals["a"] == pytest.approx(1.7e-15, rel=1e-9, abs=0)
    assert totals["b"] == pytest.approx(0.45e-15, rel=1e-9, abs=0)
    assert totals["vss"] == pytest.approx(1.75e-15, rel=1e-9, abs=0)
    assert sorted(role for _, role, _ in terminals["a"]) == ["diffusion", "top"]
    assert terminals["g"] == [("sky130_fd_pr__nfet_01v8_lvt", "gate", (1.0, 0.15))]
    assert pairs[frozenset(("a", "b"))] == pytest.approx(2e-16, rel=1e-9, abs=0)
    assert frozenset(("a", "vss")) in pairs and frozenset(("b", "a")) in pairs


def test_swapped_nodes_swap_the_difference(tmp_path):
    for upper, lower in ((1.0, 1.5), (1.5, 1.0)):
        totals, _, _ = parse(f".subckt t x y vss\nC0 x vss {upper}f\nC1 y vss {lower}f\n.ends\n")
        assert (totals["x"] - totals["y"]) * 1e15 == pytest.approx(upper - lower)


def test_unequal_junctions_are_seen():
    uneven = SMALL.replace("as=0.29", "as=0.3")
    _, even, _ = parse(SMALL)
    _, odd, _ = parse(uneven)
    assert sorted(even["b"]) != sorted(odd["b"])


@pytest.mark.parametrize("line", ["C9 a vss", "C9 a vss 1.5q", "X9 a b sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15",
                                  "R9 a b 100", "C9 a vss -1f"])
def test_garbled_line_fails(line):
    with pytest.raises(NetlistError):
        parse(SMALL.replace(".ends", line + "\n.ends"))


def test_empty_netlist_fails():
    with pytest.raises(NetlistError):
        parse("* nothing\n")


BUS = """\
* three control lines over vss
.subckt bus hi0 hi1 lob2 vss
C0 hi0 vss {hi0}f
C1 hi1 vss 20f
C2 lob2 vss 30f
C3 hi0 hi1 {near}f
C4 hi1 lob2 1f
C5 hi0 lob2 0.5f
C6 hi0 outp {outp}f
.ends
"""


def bus(hi0=10.0, near=2.0, outp=40.0):
    totals, _, pairs = parse(BUS.format(hi0=hi0, near=near, outp=outp))
    return worst_coupling(totals, pairs, count=3)


def test_worst_coupling_over_the_victim_total():
    # hi0 carries 10 + 2 + 0.5 + 40 fF, hi1 20 + 2 + 1 fF; the pair with outp is no control pair
    fraction, victim, aggressor = bus()
    assert (victim, aggressor) == ("hi1", "hi0")
    assert fraction == pytest.approx(2 / 23)


def test_worst_coupling_follows_the_smaller_total():
    # with hi0's own load small, the same 2 fF is a larger share of hi0 than of hi1
    fraction, victim, aggressor = bus(hi0=1.0, outp=0.0)
    assert (victim, aggressor) == ("hi0", "hi1")
    assert fraction == pytest.approx(2 / 3.5)


def test_worst_coupling_fails_the_old_bus():
    fraction, _, _ = bus(hi0=10.0, near=20.0)
    assert fraction == pytest.approx(20 / 41)
    assert fraction > MAX_COUPLING
    assert bus(near=0.5)[0] <= MAX_COUPLING


def test_missing_control_line_fails():
    totals, _, pairs = parse(BUS.format(hi0=10, near=2, outp=40))
    with pytest.raises(NetlistError):
        worst_coupling(totals, pairs)
    del totals["lob2"]
    with pytest.raises(NetlistError):
        worst_coupling(totals, pairs, count=3)


# node totals as the model takes them

def chain_netlist(extra="", skip=None):
    lines = [".subckt qdac_core vss"]
    for side in "pn":
        for node in CHAINS[side]:
            if node != skip:
                lines.append(f"xc{node} {node} vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ unit")
    lines += [extra, ".ends", ".subckt other a b", "R1 a b 1k", ".ends"]
    return "\n".join(lines) + "\n"


def test_node_totals_add_the_unit_and_the_wires():
    text = subckt_text(chain_netlist("C1 p9 vss 1.5f\nC2 p8 n8 0.5f"), "qdac_core")
    totals = node_totals(text)
    unit = 2e-15 * 22.15 * 22.15
    assert totals["p"][0] == pytest.approx(unit)
    assert totals["p"][10] == pytest.approx(unit + 1.5e-15, rel=1e-9, abs=0)
    assert totals["p"][9] == pytest.approx(unit + 0.5e-15, rel=1e-9, abs=0)
    assert totals["n"][9] == pytest.approx(unit + 0.5e-15, rel=1e-9, abs=0)
    assert totals["n"][10] == pytest.approx(unit)


def test_node_totals_follow_the_corner_area():
    nominal = node_totals(subckt_text(chain_netlist(), "qdac_core"))
    high = node_totals(subckt_text(chain_netlist(), "qdac_core"), ca=2.23e-15, dw=0.245)
    assert high["p"][3] / nominal["p"][3] == pytest.approx(2.23 * 22.245 ** 2 / (2 * 22.15 ** 2))


def test_node_without_a_unit_fails():
    with pytest.raises(NetlistError):
        node_totals(subckt_text(chain_netlist(skip="n5"), "qdac_core"))


def test_missing_subckt_fails():
    with pytest.raises(NetlistError):
        subckt_text(chain_netlist(), "qdac_drv")
    with pytest.raises(NetlistError):
        subckt_text(".subckt qdac_core a\nC1 a 0 1f\n", "qdac_core")


def test_extracted_node_totals_near_the_unit(extracted):
    totals = node_totals(subckt_text(EXTRACTED.read_text(), "qdac_core"))
    for side in "pn":
        assert len(totals[side]) == 11
        for value in totals[side]:
            assert 0.98e-12 < value < 1.1e-12
