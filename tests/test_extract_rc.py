"""The resistance half of the PEX netlist (glasp.signoff.extract), without Magic: the gate on
what Magic reports of its resistance extraction (every drawn net of the .ext file extracted and
output, ext2spice extresist on; just past each side and on a garbled log), the capacitors moved
onto one node of each net's network with nothing counted twice, the exact reduction of the
resistor network (series, parallel, star-mesh: values the test works out by hand; a node of
more neighbours than the limit kept), a non-positive or garbled resistor refused. The runs on
cp_core with Magic are tests/test_extract.py's.
"""
from __future__ import annotations

import pytest

from glasp.signoff.extract import (ExtractionError, _resistance_errors, _settings_errors,
                                   both_headers, cap_nodes, drawn_nets,
                                   kept_nodes, merge_rc, read_extresist_stats, reduce_resistors,
                                   resistor_nets, spice_value, split_nets)

from conftest import planted, says_planted

MARK = "GLASP_EXTRESIST_START"


def _log(total: int | str, extracted: int | str, output: int | str, e2s: str = "on") -> str:
    """A Magic log as extract() reads it: extresist's counts after the start line, then the
    ext2spice setting read back."""
    return (f"Extracting x into x.ext:\n{MARK}\nAdding  VSS\nTotal Nets: {total}\n"
            f"Nets extracted: {extracted} (1.000000)\nNets output: {output} (1.000000)\n"
            f"GLASP_EXTRESIST_EXT2SPICE={e2s}\n")


def _stats(total, extracted, output, drawn=9, e2s="on") -> dict:
    stats = read_extresist_stats(_log(total, extracted, output, e2s))
    return {**stats, "nets_drawn": drawn} if stats else stats


def test_every_drawn_net_extracted_passes():
    stats = read_extresist_stats(_log(9, 9, 9))
    assert stats == {"command": "extresist all", "nets_total": 9, "nets_extracted": 9,
                     "nets_output": 9, "ext2spice_extresist": "on"}
    assert _resistance_errors({**stats, "nets_drawn": 9}) == []
    # an undrawn substrate counts in Magic's total, never among the nets it can extract
    assert _resistance_errors(_stats(10, 9, 9, drawn=9)) == []


@pytest.mark.parametrize("counts", [(9, 8, 8, 9), (9, 9, 8, 9), (9, 8, 9, 9), (9, 9, 9, 10),
                                    (8, 9, 9, 9), (0, 0, 0, 0)])
def test_one_net_short_of_every_drawn_net_fails(counts):
    """Just past the gate: one drawn net not extracted or not output (Magic's default extracts
    only the nets over its delay tolerance), a total below the drawn nets, or no net at all."""
    errors = _resistance_errors(_stats(*counts[:3], drawn=counts[3]))
    assert len(errors) == 1 and "every drawn net" in errors[0], errors


def test_ext2spice_without_extresist_fails():
    errors = _resistance_errors(_stats(9, 9, 9, e2s="off"))
    assert errors == ["ext2spice extresist: asked 'on', Magic reported 'off'"]


@pytest.mark.parametrize("log", [
    "", "Total Nets: 9\nNets extracted: 9\nNets output: 9\n",     # no resistance run started
    f"{MARK}\n", f"{MARK}\nTotal Nets: nine\nNets extracted: 9\nNets output: 9\n",
    f"{MARK}\nTotal Nets: 9\nNets output: 9\nGLASP_EXTRESIST_EXT2SPICE=on\n"])
def test_a_garbled_or_missing_resistance_report_fails(log):
    stats = read_extresist_stats(log)
    assert _resistance_errors({**stats, "nets_drawn": 9} if stats else stats), log


EXT = """tech sky130A
node "A" 9 6139.94 0 0 m2 0 0
node "B" 9 6139.94 0 400 m2 0 0
substrate "sub!" 0 0 -1073741817 -1073741817 space 0 0 0
cap "A" "B" 100
"""


def test_drawn_nets_are_the_nodes_and_a_drawn_substrate(tmp_path):
    f = tmp_path / "x.ext"
    f.write_text(EXT)
    assert drawn_nets(f) == 2                            # sub! has no layer: space
    f.write_text(EXT.replace('"sub!" 0 0 -1073741817 -1073741817 space', '"VSS" 0 0 -52 -2194 m1'))
    assert drawn_nets(f) == 3
    assert drawn_nets(tmp_path / "missing.ext") == 0


# ------------------------------------------------------------------ capacitors onto the network

C_NET = """.subckt top A B
X0 A g1# B VSS nfet w=1 l=1
C0 A B 2f
C1 A VSS 3f
C2 g1# VSS 5f
C3 g1# A 1f
.ends top
"""
# Magic's netlist with extresist: A keeps its name; the internal net g1# becomes g1.t0 / g1.n0;
# its own capacitors count the coupling again (A-VSS 4f holds A-B 2f + ...): none of them stays.
RC_NET = """.subckt top A B
X0 A.t0 g1.t0 B VSS.t1 nfet w=1 l=1
R0 A A.t0 10
R1 g1.n0 g1.t0 20
R2 VSS VSS.t1 5
C0 A B 2f
C1 A VSS 6f
C2 g1.t0 VSS 0.5f
C3 g1.n0 VSS 6f
.ends top
"""


def test_each_nets_capacitors_go_on_one_node_of_its_network():
    where = cap_nodes(C_NET, RC_NET)
    # kept names stay; the renamed net goes to its subnode with the most capacitance (6f > 0.5f)
    assert where == {"A": "A", "B": "B", "VSS": "VSS", "g1#": "g1.n0"}
    text, _ = merge_rc(C_NET, RC_NET)
    caps = sorted(tuple(ln.split()[1:4]) for ln in text.splitlines() if ln.startswith("C"))
    assert caps == sorted([("A", "B", "2f"), ("A", "VSS", "3f"), ("g1.n0", "VSS", "5f"),
                           ("g1.n0", "A", "1f")])
    total = sum(spice_value(ln.split()[3]) for ln in text.splitlines() if ln.startswith("C"))
    assert total == pytest.approx(11e-15)        # the capacitance netlist's, not Magic's 14.5f
    assert [ln for ln in text.splitlines() if ln[:1] in "XR"] == \
        [ln for ln in RC_NET.splitlines() if ln[:1] in "XR"]


def test_a_net_with_no_node_in_the_resistance_netlist_is_refused():
    bad = planted("tests/test_extract_rc.py", "net g1 lost from the resistance netlist",
                  RC_NET.replace("g1.n0", "h2.n0").replace("g1.t0", "h2.t0"), "*")
    assert says_planted(bad, "*")
    with pytest.raises(ExtractionError, match=r"g1#"):
        cap_nodes(C_NET, bad)


# ------------------------------------------------------------------ the exact reduction

def _rs(text: str) -> dict[frozenset, float]:
    return {frozenset(ln.split()[1:3]): float(ln.split()[3])
            for ln in text.splitlines() if ln.startswith("R")}


def test_series_and_parallel_reduce_to_their_sum_and_product_over_sum():
    """a -10- m -20- b plus a -60- b directly: m goes, 30 ohm in series, then 30 || 60 = 20."""
    text, counts = reduce_resistors("R1 a m 10\nR2 m b 20\nR3 a b 60\nX1 a b c\n", {"a", "b"})
    assert _rs(text) == {frozenset({"a", "b"}): pytest.approx(20.0, rel=1e-9)}
    assert counts == {"resistors_magic": 3, "nodes_magic": 3, "resistors": 1, "nodes": 2,
                      "inner_nodes": 0}
    assert "X1 a b c" in text


def test_a_star_becomes_its_mesh():
    """A star of 1, 2 and 4 ohm to a centre node: each mesh resistor is
    R_i R_j (1/R_1 + 1/R_2 + 1/R_3) = R_i R_j * 1.75."""
    text, _ = reduce_resistors("R1 c a 1\nR2 c b 2\nR3 c d 4\n", {"a", "b", "d"})
    assert _rs(text) == {frozenset({"a", "b"}): pytest.approx(3.5),
                         frozenset({"a", "d"}): pytest.approx(7.0),
                         frozenset({"b", "d"}): pytest.approx(14.0)}


def test_a_dangling_branch_goes_and_kept_nodes_stay():
    text, counts = reduce_resistors("R1 a b 5\nR2 b x 7\nR3 x y 9\n", {"a", "b"})
    assert _rs(text) == {frozenset({"a", "b"}): pytest.approx(5.0)}
    text, _ = reduce_resistors("R1 a b 5\nR2 b x 7\n", {"a", "b", "x"})
    assert _rs(text) == {frozenset({"a", "b"}): 5.0, frozenset({"b", "x"}): 7.0}


@pytest.mark.parametrize("value", ["0", "-1", "0.0"])
def test_a_resistor_of_no_positive_resistance_is_refused(value):
    with pytest.raises(ExtractionError, match="not a positive resistance"):
        reduce_resistors(f"R1 a b {value}\n", {"a", "b"})


def test_the_smallest_positive_resistor_is_taken():
    text, _ = reduce_resistors("R1 a b 1e-6\n", {"a", "b"})
    assert _rs(text) == {frozenset({"a", "b"}): pytest.approx(1e-6)}


def test_a_garbled_resistor_value_is_refused():
    with pytest.raises(ValueError, match="not a SPICE number"):
        reduce_resistors("R1 a b ohms\n", {"a", "b"})


def test_a_node_of_more_neighbours_than_the_limit_is_kept():
    """A star of 3 kept at a limit of 2 (eliminating it would join its neighbours pairwise),
    eliminated at 3: the gate each side of the limit; the network is the same either way."""
    star = "R1 c a 1\nR2 c b 2\nR3 c d 4\n"
    kept, counts = reduce_resistors(star, {"a", "b", "d"}, keep_degree=2)
    assert _rs(kept) == _rs(star) and counts["inner_nodes"] == 1
    gone, counts = reduce_resistors(star, {"a", "b", "d"}, keep_degree=3)
    assert len(_rs(gone)) == 3 and counts["inner_nodes"] == 0


def test_kept_nodes_are_ports_device_pins_and_capacitance_nodes():
    keep = kept_nodes(RC_NET, {"g1#": "g1.n0"})
    assert keep == {"A", "B", "A.t0", "g1.t0", "VSS.t1", "g1.n0"}


def test_resistors_are_counted_under_their_net(tmp_path):
    f = tmp_path / "x.spice"
    f.write_text(RC_NET)
    assert resistor_nets(f) == {"A": {"resistors": 1, "ohm_total": 10.0},
                                "VSS": {"resistors": 1, "ohm_total": 5.0},
                                "g1": {"resistors": 1, "ohm_total": 20.0}}


def test_a_net_in_one_piece_passes_and_a_pin_cut_off_fails():
    """split_nets: RC_NET's nets are whole; with the resistor to g1.t0 gone (a planted copy),
    the gate pin sits alone: g1 in 2 pieces. A net named without subnodes is one piece."""
    assert split_nets(RC_NET) == []
    bad = planted("tests/test_extract_rc.py", "R1 (g1.n0 - g1.t0) removed",
                  RC_NET.replace("R1 g1.n0 g1.t0 20\n", ""), "*")
    assert says_planted(bad, "*")
    # g1.n0 still carries a capacitor in the merged netlist
    assert split_nets(bad + "C9 g1.n0 VSS 1f\n") == ["g1: 2 pieces"]
    assert split_nets("X1 a b c d nfet\nC1 a b 1f\n") == []


def test_both_netlists_with_the_same_ports_pass_and_another_port_fails():
    c_body, rc_body, extra = both_headers(C_NET, RC_NET, "top", ["A", "B"])
    assert extra == [] and c_body.startswith(".subckt top A B")
    bad = planted("tests/test_extract_rc.py", "an extra port X in the netlist with resistors",
                  RC_NET.replace(".subckt top A B", ".subckt top A B X"), "*")
    with pytest.raises(ExtractionError, match=r"extra ports \['X'\]"):
        both_headers(C_NET, bad, "top", ["A", "B"])


@pytest.mark.parametrize("e2s, ok", [("off", True), ("on", False), (None, False)])
def test_the_capacitance_netlist_is_written_without_extresist(e2s, ok):
    """The capacitance netlist must come from the .ext alone (ext2spice extresist off); Magic
    reporting it on, or nothing, fails the settings check."""
    got = {"style": "ngspice()", "style_ext": "ngspice()",
           "extract_options": {"capacitance": True, "coupling": True},
           "ext2spice": {"cthresh": "0.0"} | ({"extresist": e2s} if e2s else {}),
           "resistance": {**read_extresist_stats(_log(9, 9, 9)), "nets_drawn": 9}}
    errors = _settings_errors(got, "ngspice()", ["lvs", "cthresh 0"])
    assert (errors == []) == ok, errors
