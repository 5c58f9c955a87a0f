import pytest

from lattice import conv, parasitics


def netlist(extra=""):
    lines = [".subckt pixel VDD VSS CP CN DP1 DN1 DP3 SP0 SP1 RSTC",
             "X0 CP SP4 d VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4",
             "C0 CP VSS 30f", "C1 CN VSS 30f", "C2 CP CN 1f",
             "C3 DP1 VSS 10f", "C4 DN1 VSS 10f", "C5 DP1 DN1 0.5f",
             "C6 CP DP1 0.2f", "C7 DP3 CP 0.1f", "C8 DP3 VSS 5f",
             "C9 d VSS 3f", "C10 d SP0 0.09f", "C11 SP0 SP1 4.7f", "C12 SP0 VSS 5f",
             "C13 RSTC VDD 2f", extra, ".ends pixel"]
    return "\n".join(lines) + "\n"


def test_known_totals():
    figures, _ = parasitics.measure(parasitics.read_caps(netlist()))
    assert figures["cp_net_ff"] == pytest.approx(31.3)
    assert figures["d_ff"] == pytest.approx(3.09)
    assert figures["sp0_sp1_ff"] == pytest.approx(4.7)
    assert figures["sp0_supplies_ff"] == pytest.approx(5.0)
    assert figures["rstc_ff"] == pytest.approx(2.0)
    # the P node is CP, DP1 and DP3; couplings inside it do not count
    assert figures["cp_node_ff"] == pytest.approx(30 + 1 + 10 + 0.5 + 5)
    assert figures["node_difference_ff"] == pytest.approx(5.0)


def test_node_coupling_adds_nets_of_the_same_step():
    # CP against DP1 and DP5 against DP2 are both a node against the node one
    # row north of it
    text = netlist("C20 DP5 DP2 0.3f")
    figures, worst = parasitics.measure(parasitics.read_caps(text))
    assert figures["node_coupling_max_ff"] == pytest.approx(0.5)
    assert worst == (("P", "P"), (1, 0))


@pytest.mark.parametrize("values", [("0.8f", "0.6f"), ("0.6f", "0.8f")])
def test_worst_coupling_in_either_order(values):
    # CP against the west neighbour's CN, and CP against the east neighbour's CN
    text = netlist(f"C20 CP DN3 {values[0]}\nC21 CN DP3 {values[1]}")
    figures, worst = parasitics.measure(parasitics.read_caps(text))
    assert figures["node_coupling_max_ff"] == pytest.approx(0.8)
    assert worst == (("P", "N"), (0, 1) if values[0] == "0.8f" else (0, -1))


def test_one_pair_of_nodes_seen_in_two_places_adds_up():
    # DP5 is the east neighbour's CP, so DP5 against CN is CP against its west
    # neighbour's CN again, like CP against DN3
    text = netlist("C20 CP DN3 0.3f\nC21 DP5 CN 0.25f")
    figures, worst = parasitics.measure(parasitics.read_caps(text))
    assert figures["node_coupling_max_ff"] == pytest.approx(0.55)
    assert worst == (("P", "N"), (0, 1))


def test_same_pixel_pair_is_not_a_node_coupling():
    figures, _ = parasitics.measure(parasitics.read_caps(netlist("C20 DP3 DN3 2f")))
    assert figures["node_coupling_max_ff"] == pytest.approx(0.2)


def test_garbled_or_empty_netlist_fails():
    with pytest.raises(conv.MeasureError):
        parasitics.read_caps(netlist("C20 CP VSS lots"))
    with pytest.raises(conv.MeasureError):
        parasitics.read_caps(".subckt pixel A B\n.ends\n")
    with pytest.raises(conv.MeasureError):
        parasitics.measure(parasitics.read_caps(netlist().replace("C9 d VSS 3f", "").replace("C10 d SP0 0.09f", "")))
