# ============================================================================
# test_biquad.py          biquad parameters, netlist and its sources
# ============================================================================
import re
from pathlib import Path

import pytest

from matchcells.blocks import biquad_design
from matchcells.blocks import biquad
from matchcells.blocks.biquad import BRANCHES, PORTS, SIGNAL_WN, Biquad, read_counts
from matchcells.primitives.cap_array import unit_capacitance
from matchcells.tech import get_tech

ROOT = Path(__file__).resolve().parents[1]
BIQUAD = Biquad()


def body(cell=BIQUAD):
    text = cell.netlist()
    return text[text.index(f".subckt {cell.name} "):text.index(f".ends {cell.name}")]


def instances(cell=BIQUAD):
    """{instance: words} of the biquad's own lines."""
    found = {}
    for line in body(cell).splitlines()[1:]:
        words = line.split()
        if words and not words[0].startswith("*"):
            found[words[0]] = words
    return found


# ============================================================================
# sources of the design values
# ============================================================================
def test_counts_from_the_reference():
    assert BIQUAD.counts == biquad_design.COUNTS
    assert read_counts() == biquad_design.COUNTS


def test_unit_is_the_chosen_one():
    tech = get_tech()
    assert BIQUAD.unit == biquad_design.unit_side_um(biquad_design.UNIT_FF * 1e-15, tech)
    assert unit_capacitance(tech, BIQUAD.unit) == pytest.approx(110e-15, rel=1e-3, abs=0)


def test_branch_table_is_the_model_one():
    assert biquad_design.BRANCHES is biquad.BRANCHES
    assert {branch.capacitor for branch in BRANCHES} == set(SIGNAL_WN)


def test_arrays_hold_each_integrator():
    groups = [array.groups for array in BIQUAD.arrays().values()]
    assert groups == [tuple(group) for group in biquad_design.array_groups(BIQUAD.counts)]


# ============================================================================
# parameters
# ============================================================================
@pytest.mark.parametrize("counts, words", [
    (dict(biquad_design.COUNTS, CA=11), "counts\\[CA\\]=11 is not an even integer"),
    (dict(biquad_design.COUNTS, C4=0), "counts\\[C4\\]=0 is not an even integer"),
    (dict(biquad_design.COUNTS, C2=8.0), "counts\\[C2\\]=8.0 is not an even integer"),
    (dict(biquad_design.COUNTS, C3=True), "counts\\[C3\\]=True"),
    ({name: 2 for name in ("CA", "CB", "C1", "C2", "C3")}, "missing \\['C4'\\]"),
    (dict(biquad_design.COUNTS, C5=2), "unknown \\['C5'\\]"),
    ("CA=12", "is not a dict"),
])
def test_bad_counts(counts, words):
    with pytest.raises(ValueError, match=words):
        Biquad(counts=counts)


def test_smallest_counts_pass():
    Biquad(counts={name: 2 for name in biquad.NAMES})


@pytest.mark.parametrize("unit, words", [
    (8.502, "off the 5 nm grid"),
    ("8.5", "is not a number"),
    (100.0, "is over"),
])
def test_bad_unit(unit, words):
    with pytest.raises(ValueError, match=words):
        Biquad(unit=unit)


def test_bad_parts_and_name():
    with pytest.raises(ValueError, match="ota=.* is not a Ota"):
        Biquad(ota="ota")
    with pytest.raises(ValueError, match="clockgen=.* is not a ClockGen"):
        Biquad(clockgen=object())
    with pytest.raises(ValueError, match="is not an identifier"):
        Biquad(name="bi quad")


def test_wrong_kit():
    with pytest.raises(Exception, match="nokit"):
        Biquad(kit="nokit")


def test_missing_reference_fails(tmp_path):
    with pytest.raises(ValueError, match="no biquad reference"):
        read_counts(tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[counts\nCA = 12\n")
    with pytest.raises(ValueError, match="is not TOML"):
        read_counts(garbled)
    empty = tmp_path / "empty.toml"
    empty.write_text("[clock]\nfs_mhz = 2.0\n")
    with pytest.raises(ValueError, match="no \\[counts\\] table"):
        read_counts(empty)


def test_rejected_cell_writes_nothing(tmp_path):
    with pytest.raises(ValueError):
        Biquad(counts=dict(biquad_design.COUNTS, CA=11)).write(tmp_path)
    assert not any(tmp_path.iterdir())


def test_write_gives_every_view(build):
    assert (build / "netlist" / "biquad.spice").read_text() == BIQUAD.netlist()
    for folder, suffix in (("gds", "gds"), ("lef", "lef")):
        assert (build / folder / f"biquad.{suffix}").stat().st_size > 0


def test_committed_netlist_is_generated():
    assert (ROOT / "netlist" / "biquad.spice").read_text() == BIQUAD.netlist()


# ============================================================================
# netlist
# ============================================================================
def test_ports():
    header = re.search(r"^\.subckt biquad (.*)$", BIQUAD.netlist(), re.M).group(1).split()
    assert header == PORTS


def test_every_subcircuit_once():
    text = BIQUAD.netlist()
    names = re.findall(r"^\.subckt (\S+)", text, re.M)
    assert len(names) == len(set(names))
    used = {words[-1] for words in instances().values() if "=" not in words[-1]}
    assert used <= set(names)
    for part in [*BIQUAD.parts(), *BIQUAD.ota.parts(), BIQUAD.ota, BIQUAD.clockgen]:
        assert part.name in names


def test_instances_match_their_ports():
    ports = {part.name: len(part.ports) for part in [*BIQUAD.parts(), BIQUAD.ota, BIQUAD.clockgen]}
    for name, words in instances().items():
        if words[-1] in ports:
            assert len(words) - 2 == ports[words[-1]], name


def test_no_ideal_element():
    for line in BIQUAD.netlist().splitlines():
        words = line.split()
        if words and not words[0].startswith(("*", ".")):
            assert words[0][0].upper() == "X", line
    assert not re.search(r"(^|\s)m=", BIQUAD.netlist(), re.IGNORECASE | re.M)


def test_every_inner_net_has_two_ends():
    counts = {}
    for words in instances().values():
        nets = words[1:5] if "=" in words[-1] else words[1:-1]
        for net in nets:
            counts[net] = counts.get(net, 0) + 1

    # the NMOS mirror's taps of its two feeds are reached by nothing else
    lonely = [net for net, count in counts.items() if count < 2 and net not in PORTS]
    assert sorted(lonely) == ["NB1", "NB2"]
    assert set(PORTS) <= set(counts)


def test_otas_in_negative_feedback():
    found = instances()
    for index, (summing, output) in enumerate((("S1", "V1"), ("S2", "OUT")), start=1):
        words = found[f"XOTA{index}"]
        inp, inm, outp, outm = words[3:7]
        assert (inp, inm, outp, outm) == (f"{summing}M", f"{summing}P", f"{output}P", f"{output}M")
        assert words[8] == f"IB{index}"


def test_integrating_capacitors_span_each_ota():
    arrays = list(BIQUAD.arrays().values())
    lines = [words for name, words in instances().items() if name.startswith("XARR")]
    assert lines[0][1:5] == ["S1P", "V1P", "S1M", "V1M"] and arrays[0].groups[0][0] == "CA"
    assert lines[1][1:5] == ["S2P", "OUTP", "S2M", "OUTM"] and arrays[1].groups[0][0] == "CB"


@pytest.mark.parametrize("branch", BRANCHES, ids=lambda branch: branch.capacitor)
def test_bottom_plate_switches(branch):
    found = instances()
    sources = {"VIN": "IN", "V1": "V1", "VOUT": "OUT"}
    for side, twin in (("P", "M"), ("M", "P")):
        source = f"{sources[branch.source]}{side if branch.sense > 0 else twin}"
        to_source = found[f"XSS{branch.capacitor}{side}"]
        to_vcm = found[f"XSV{branch.capacitor}{side}"]
        assert to_source[1:5] == [f"B{branch.capacitor}{side}", source, branch.sample, f"{branch.sample}B"]
        rest = biquad.other(branch.sample)
        assert to_vcm[1:5] == [f"B{branch.capacitor}{side}", "VCM", rest, f"{rest}B"]
        assert to_source[-1] == to_vcm[-1] == BIQUAD.signal_switch(branch.capacitor).name


def test_input_branch_crosses_sides():
    assert instances()["XSSC1P"][2] == "INM"


@pytest.mark.parametrize("branch", BRANCHES, ids=lambda branch: branch.capacitor)
def test_top_plate_switches_on_early_phases(branch):
    found = instances()
    index = 1 if branch.integrator == "V1" else 2
    for side in "PM":
        top = BIQUAD.top_plate(branch, side)
        summing, reference = found[f"XST{top}"], found[f"XSI{top}"]
        assert summing[1:5] == [top, f"S{index}{side}", f"{branch.transfer}E", f"{branch.transfer}EB"]
        rest = biquad.other(branch.transfer)
        assert reference[1:5] == [top, "VCMI", f"{rest}E", f"{rest}EB"]
        assert summing[-1].startswith("nmos_switch_")


def test_shared_top_plates_keep_their_phases():
    plates = {}
    for branch in BRANCHES:
        key = BIQUAD.top_plate(branch, "P")
        plates.setdefault(key, set()).add((branch.integrator, branch.sample, branch.transfer))
    assert all(len(kinds) == 1 for kinds in plates.values())
    assert len(plates) == 2


def test_bias_turned_round_once_for_each_ota():
    found = instances()
    assert found["XBN"][1:6] == ["NBG", "IBIAS", "VSS", "IBIAS", "PBG"]
    assert found["XBP"][1:8] == ["PBG", "PCG", "VDD", "PBG", "IB1", "IB2", "VDD"]
    assert BIQUAD.bias_sources().ratios == (1, 1, 1)
    assert BIQUAD.bias_sources().w == BIQUAD.ota.sources.w
    assert BIQUAD.bias_sources().l == BIQUAD.ota.sources.l


def test_mos_count():
    text = BIQUAD.netlist()
    subcircuits = dict(re.findall(r"^\.subckt (\S+)[^\n]*\n(.*?)^\.ends", text, re.M | re.S))

    def mos(name):
        total = 0
        for line in subcircuits[name].splitlines():
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            model = next((word for word in words if word in ("sg13_lv_nmos", "sg13_lv_pmos")), None)
            if model:
                total += 1
            elif words[-1] in subcircuits:
                total += mos(words[-1])
        return total

    # 16 CmosSwitch of six devices, 8 nmos_switch of three and the cascode gate diode
    switches = 16 * 6 + 8 * 3 + 1
    bias = mos(BIQUAD.bias_sinks().name) + mos(BIQUAD.bias_sources().name)
    assert mos("biquad") == 2 * mos("ota") + mos("clockgen") + bias + switches == 499
