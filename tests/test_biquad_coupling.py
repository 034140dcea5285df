# ============================================================================
# test_biquad_coupling.py clock couplings, their charge and the offsets
# ============================================================================
import pytest

from matchcells.blocks import biquad_design
from matchcells.characterise import biquad_coupling as coupling
from matchcells.characterise.biquad_coupling import CouplingError

VDD  = 1.2
UNIT = 110e-15

NETLIST = """* biquad, extracted by Magic
.subckt biquad VDD VSS CLK INP INM OUTP OUTM VCM VCMI IBIAS
X8 s2p OUTP cap_cmim l=8.5u w=8.5u
Cw1 ph1 t222p 1.0e-16
Cw2 T222P PH1 2.0e-16
Cw3 ph2eb t121m 1.5e-16
Cw4 s1p s1p 9.0e-16
Cw5 s1m ph1e 9.3e-17
.ends biquad
"""


def empty_table():
    return {net: {clock: 0.0 for clock in coupling.CLOCKS} for net in [*coupling.summing_nets(), *coupling.top_plates()]}


# ============================================================================
# parser
# ============================================================================
def test_pairs_in_either_order_add_up(tmp_path):
    path = tmp_path / "biquad.spice"
    path.write_text(NETLIST)
    found = coupling.read_capacitors(path)
    assert coupling.between(found, "T222P", "PH1") == pytest.approx(3.0e-16, abs=1e-22)
    assert coupling.between(found, "ph1", "t222p") == pytest.approx(3.0e-16, abs=1e-22)
    assert coupling.between(found, "S1M", "PH1E") == pytest.approx(9.3e-17, abs=1e-22)
    assert coupling.between(found, "S1P", "PH1") == 0.0
    assert ("S1P", "S1P") not in found


def test_table_holds_every_net_and_clock(tmp_path):
    path = tmp_path / "biquad.spice"
    path.write_text(NETLIST)
    table = coupling.coupling_table(coupling.read_capacitors(path))
    assert set(table) == {"S1P", "S1M", "S2P", "S2M", "T121P", "T121M", "T222P", "T222M"}
    assert table["T121M"]["PH2EB"] == pytest.approx(1.5e-16, abs=1e-22)
    assert table["T121P"]["PH2EB"] == 0.0


@pytest.mark.parametrize("line, words", [
    ("Cw9 ph1 t222p", "3 fields"),
    ("Cw9 ph1 t222p 1e-16 m=2", "5 fields"),
    ("Cw9 ph1 t222p 1.0x-16", "not a number"),
    ("Cw9 ph1 t222p -1e-16", "finite capacitance"),
    ("Cw9 ph1 t222p nan", "not a number"),
])
def test_garbled_line_fails(tmp_path, line, words):
    path = tmp_path / "biquad.spice"
    path.write_text(NETLIST.replace(".ends biquad", line + "\n.ends biquad"))
    with pytest.raises(CouplingError, match=words) as caught:
        coupling.read_capacitors(path)
    assert "line 9" in str(caught.value)


def test_missing_file_fails(tmp_path):
    with pytest.raises(CouplingError, match="cannot read"):
        coupling.read_capacitors(tmp_path / "none.spice")


def test_file_without_capacitors_fails(tmp_path):
    path = tmp_path / "biquad.spice"
    path.write_text(".subckt biquad A B\nX1 A B cap_cmim l=1u w=1u\n.ends biquad\n")
    with pytest.raises(CouplingError, match="no capacitor"):
        coupling.read_capacitors(path)


@pytest.mark.parametrize("p_value, m_value", [(0.30e-15, 0.05e-15), (0.05e-15, 0.30e-15)])
def test_worst_imbalance_in_either_order(p_value, m_value):
    table = empty_table()
    table["T222P"]["PH1"], table["T222M"]["PH1"] = p_value, m_value
    table["T121P"]["PH2EB"], table["T121M"]["PH2EB"] = 0.15e-15, 0.14e-15
    worst = coupling.imbalances(table)[0]
    assert worst[:3] == ("T222P", "T222M", "PH1")
    assert worst[3] - worst[4] == pytest.approx(p_value - m_value, abs=1e-22)


def test_twin_of_a_port_less_name_fails():
    with pytest.raises(CouplingError):
        coupling.twin("VCMI")


def test_table_command_names_the_worst_pair(tmp_path, capsys):
    path = tmp_path / "biquad.spice"
    path.write_text(NETLIST)
    assert coupling.main(["table", "--netlist", str(path)]) == 0
    out = capsys.readouterr().out
    assert "worst_imbalance_ff = 0.3000 (PH1 to T222P 0.3000, to T222M 0.0000)" in out
    # PH2EB gives T121M +0.18 fC and PH1 takes 0.36 fC from T222P
    assert f"vod_predicted_uv = {-0.18e-15 / (2 * UNIT) * 1e6:.2f}" in out
    assert f"v1d_predicted_uv = {(3 * 0.18e-15 + 0.36e-15) / (8 * UNIT) * 1e6:.2f}" in out


def test_table_command_fails_on_a_garbled_netlist(tmp_path, capsys):
    path = tmp_path / "biquad.spice"
    path.write_text(NETLIST.replace("1.5e-16", "1.5e-16 extra"))
    assert coupling.main(["table", "--netlist", str(path)]) == 1
    assert "FAIL" in capsys.readouterr().err


# ============================================================================
# charge balance
# ============================================================================
@pytest.mark.parametrize("net", ["S1P", "S1M", "S2P", "S2M"])
@pytest.mark.parametrize("clock", coupling.CLOCKS)
def test_summing_node_coupling_cancels(net, clock):
    assert coupling.net_charge(net, clock, 1e-15, VDD) == 0.0


@pytest.mark.parametrize("net, clock, sign", [
    ("T121P", "PH1", +1), ("T121P", "PH1B", -1), ("T121P", "PH2", -1), ("T121P", "PH2B", +1),
    ("T121M", "PH1E", +1), ("T121M", "PH2EB", +1),
    ("T222P", "PH1", -1), ("T222P", "PH1B", +1), ("T222P", "PH2", +1), ("T222M", "PH2E", +1),
    ("T222M", "PH1EB", +1),
])
def test_top_plate_charge_follows_the_clock_edge(net, clock, sign):
    # the plate leaves VCMI and then its summing node; the charge is C times the clock's rise in between
    assert coupling.net_charge(net, clock, 1e-15, VDD) == pytest.approx(sign * 1.2e-15, abs=1e-21)


def test_early_line_counts_its_own_edge_after_the_switch():
    # PH2E falls as T121 leaves VCMI, and its whole fall stays on the plate
    assert coupling.net_charge("T121P", "PH2E", 1e-15, VDD) == pytest.approx(-1.2e-15, abs=1e-21)


@pytest.mark.parametrize("net, clock, value", [("T121P", "PH3", 1e-15), ("T121P", "CLK", 1e-15),
                                               ("VCMI", "PH1", 1e-15), ("T121P", "PH1", -1e-15),
                                               ("T121P", "PH1", float("nan"))])
def test_bad_coupling_fails(net, clock, value):
    with pytest.raises(CouplingError):
        coupling.net_charge(net, clock, value, VDD)


# ============================================================================
# offsets
# ============================================================================
def test_dc_gains_against_the_charge_balance_by_hand():
    # VOUT = q1 / C3 from OTA1's balance, then V1 = -(C4 VOUT + q2) / C2 from OTA2's
    gains = coupling.dc_gains()
    assert gains[("VOUT", "V1")] == pytest.approx(1 / 2, abs=1e-12)
    assert gains[("VOUT", "VOUT")] == pytest.approx(0.0, abs=1e-12)
    assert gains[("V1", "V1")] == pytest.approx(-6 / (8 * 2), abs=1e-12)
    assert gains[("V1", "VOUT")] == pytest.approx(-1 / 8, abs=1e-12)


def test_dc_gains_follow_the_counts():
    gains = coupling.dc_gains(dict(biquad_design.COUNTS, C3=4, C2=4))
    assert gains[("VOUT", "V1")] == pytest.approx(1 / 4, abs=1e-12)
    assert gains[("V1", "V1")] == pytest.approx(-6 / (4 * 4), abs=1e-12)


def test_one_plate_of_integrator_one():
    # 1 fF from PH2 to T121P: q = -1.2 fC into S1P only
    table = empty_table()
    table["T121P"]["PH2"] = 1e-15
    found = coupling.predict(table, VDD, unit_f=UNIT)
    assert found["vod"] == pytest.approx(-1.2e-15 / (2 * UNIT), abs=1e-9)
    assert found["v1d"] == pytest.approx(3 * 1.2e-15 / (8 * UNIT), abs=1e-9)
    assert found["vcmi1"] == pytest.approx(-0.6e-15 / (4 * UNIT), abs=1e-9)
    assert found["vcmi2"] == pytest.approx(0.0, abs=1e-12)


def test_one_plate_of_integrator_two_on_either_side():
    table = empty_table()
    table["T222M"]["PH1"] = 1e-15
    found = coupling.predict(table, VDD, unit_f=UNIT)
    assert found["vod"] == pytest.approx(0.0, abs=1e-12)
    assert found["v1d"] == pytest.approx(-1.2e-15 / (8 * UNIT), abs=1e-9)
    assert found["vcmi2"] == pytest.approx(-0.6e-15 / (14 * UNIT), abs=1e-9)


def test_balanced_couplings_give_no_differential_offset():
    table = empty_table()
    for net in ("T121P", "T121M", "T222P", "T222M"):
        table[net]["PH1EB"] = 0.15e-15
    found = coupling.predict(table, VDD, unit_f=UNIT)
    assert found["vod"] == pytest.approx(0.0, abs=1e-12)
    assert found["v1d"] == pytest.approx(0.0, abs=1e-12)
    assert found["vcmi1"] == pytest.approx(-0.15e-15 * VDD / (4 * UNIT), abs=1e-9)


def test_extra_plate_capacitance_lowers_the_common_mode():
    table = empty_table()
    table["T121P"]["PH2"] = table["T121M"]["PH2"] = 1e-15
    found = coupling.predict(table, VDD, unit_f=UNIT, extra={"T121P": 40e-15, "T121M": 40e-15})
    assert found["vcmi1"] == pytest.approx(-1.2e-15 / (4 * UNIT + 40e-15), abs=1e-9)


@pytest.mark.parametrize("net, sign", [("T121M", +1), ("T121P", -1)])
def test_unequal_plates_of_integrator_one(net, sign):
    # 53 fF more on one plate and 5.091 mV of common mode at S1: q = 53 fF * 5.091 mV into the other side
    found = coupling.plate_offsets({net: 53e-15}, {"V1": 5.091e-3, "VOUT": 0.0}, unit_f=UNIT)
    charge = 53e-15 * 5.091e-3
    assert found["vod"] == pytest.approx(sign * charge / (2 * UNIT), abs=1e-9)
    assert found["v1d"] == pytest.approx(-sign * 3 * charge / (8 * UNIT), abs=1e-9)


def test_unequal_plates_of_integrator_two():
    found = coupling.plate_offsets({"T222M": 93e-15}, {"V1": 0.0, "VOUT": -3.596e-3}, unit_f=UNIT)
    assert found["vod"] == pytest.approx(0.0, abs=1e-12)
    assert found["v1d"] == pytest.approx(93e-15 * 3.596e-3 / (8 * UNIT), abs=1e-9)


def test_equal_plates_give_nothing():
    found = coupling.plate_offsets({"T121P": 40e-15, "T121M": 40e-15}, {"V1": 2e-3, "VOUT": -4e-3}, unit_f=UNIT)
    assert found["vod"] == pytest.approx(0.0, abs=1e-12)
    assert found["v1d"] == pytest.approx(0.0, abs=1e-12)


def test_missing_common_mode_fails():
    with pytest.raises(CouplingError):
        coupling.plate_offsets({"T121M": 53e-15}, {"V1": 2e-3})


# ============================================================================
# probe deck
# ============================================================================
def test_probe_deck_adds_the_capacitor():
    deck = coupling.probe_deck([("PH1", "T222P", 5e-15)])
    lines = deck.splitlines()
    assert lines[0].startswith("biquad_offset:")
    assert "CPROBE0 xdut.t222p xdut.ph1 5.000000e-15" in lines
    assert lines[-1] == ".end"


def test_probe_deck_takes_a_tighter_reltol():
    lines = coupling.probe_deck([], reltol=1e-5).splitlines()
    assert [line for line in lines if "reltol" in line and not line.startswith("*")] == [".options reltol=1e-05"]
    with pytest.raises(CouplingError):
        coupling.probe_deck([], reltol=1e-2)


@pytest.mark.parametrize("word", ["PH1:T222P", "PH9:T222P:5f", "PH1:VCM:5f", "PH1:T222P:5q", "PH1:T222P:2p",
                                  "PH1:T222P:5f+"])
def test_garbled_probe_fails(word):
    with pytest.raises(CouplingError):
        coupling.parse_probe(word)


def test_probe_reads_units():
    assert coupling.parse_probe("ph1:t222p:5f+VSS:T121M:53f") == [("PH1", "T222P", pytest.approx(5e-15, abs=1e-21)),
                                                             ("VSS", "T121M", pytest.approx(53e-15, abs=1e-21))]
