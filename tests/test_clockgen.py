# ============================================================================
# test_clockgen.py        clock generator parameters, views, load and timing
# ============================================================================
import math
import re
from pathlib import Path

import klayout.db as db
import pytest

from matchcells import spicerun
from matchcells.blocks import clockgen
from matchcells.blocks.clockgen import (BIQUAD_SWITCHES, PORTS, ClockError, ClockGen, SwitchGroup, gate_widths,
                                        hand_nonoverlap_ns, line_loads_ff)
from matchcells.tech import LOGIC_LAYER, LOGIC_TEXT, KitError, get_tech, spice_number
from matchcells.views.lef import read_pins
from matchcells.views.spice import read_ports

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "clock_phases.sp"
FIGURES = ("nonoverlap_12_ns", "nonoverlap_21_ns", "lead_1e_ns", "lead_2e_ns", "edge_ns", "idd_ua")
HAND_BAND = 0.30


def bench_param(name):
    found = re.findall(rf"^\.param\b.*\b{name}=(\S+)", BENCH.read_text(), re.MULTILINE)
    assert len(found) == 1, name
    return spice_number(found[0])


def schematic_run(corner="tt", cell=None):
    """The bench on the schematic netlist at one corner."""
    cell = cell or ClockGen()
    mos, temp, vdd = clockgen.CORNERS[corner]
    lines = BENCH.read_text().splitlines()
    body = [re.sub(r"^\.param vdd=\S+", f".param vdd={vdd}", line) for line in lines[1:]]
    deck = "\n".join([lines[0], f".lib cornerMOSlv.lib {mos}", f".temp {temp}", ".include clockgen.spice", *body, ""])
    result = spicerun.run(deck, {"clockgen.spice": cell.netlist()}, prefix=f"clock-phases-{corner}-", strict=True)
    return spicerun.figures(result.output, FIGURES)


# ============================================================================
# parameters
# ============================================================================
@pytest.mark.parametrize("field, bad, good", [
    ("logic_wn", 0.29, 0.3),      # two fingers, each at least 0.15 um
    ("driver_wp", 0.29, 0.3),
    ("delay_wn", 0.145, 0.15),    # one finger
    ("delay_wp", 0.145, 0.15),
])
def test_finger_minimum(field, bad, good):
    with pytest.raises(ValueError, match=f"{field} finger"):
        ClockGen(**{field: bad})
    ClockGen(**{field: good})


def test_finger_maximum():
    with pytest.raises(ValueError, match="delay_wp finger=10.005u is over the kit maximum 10u"):
        ClockGen(delay_wp=10.005)
    ClockGen(delay_wp=10.0)


def test_narrow_finger_on_10nm():
    with pytest.raises(ValueError, match="not a multiple of 10 nm"):
        ClockGen(buffer_wn=0.33)
    ClockGen(buffer_wn=0.34)


@pytest.mark.parametrize("bad, good", [(0.125, 0.13), (10.005, 10.0)])
def test_delay_length_bounds(bad, good):
    with pytest.raises(ValueError, match="delay_l"):
        ClockGen(delay_l=bad)
    ClockGen(delay_l=good)


@pytest.mark.parametrize("field, value", [("logic_wn", "0.6"), ("driver_wp", math.nan), ("delay_l", None),
                                          ("early_wn", True)])
def test_garbled_number(field, value):
    with pytest.raises(ValueError, match=field):
        ClockGen(**{field: value})


def test_bad_name():
    with pytest.raises(ValueError, match="not an identifier"):
        ClockGen(name="clock gen")


def test_wrong_kit():
    with pytest.raises(KitError, match="'nokit'"):
        ClockGen(kit="nokit")


def test_rejected_cell_writes_nothing(tmp_path):
    with pytest.raises(ValueError):
        ClockGen(logic_wn=0.1).write(tmp_path)
    assert not list(tmp_path.iterdir())


# ============================================================================
# netlist and views
# ============================================================================
def test_netlist_ports_and_gates():
    cell = ClockGen()
    text = cell.netlist()
    assert read_ports(text) == PORTS
    assert text.startswith("* Written by matchcells")
    devices = [line for line in text.splitlines() if line.startswith("XM")]
    assert len(devices) == len(cell.mos()) == 68
    assert all(" m=" not in line for line in devices)
    assert {line.split()[5] for line in devices} == {"sg13_lv_nmos", "sg13_lv_pmos"}


def test_every_net_driven_once_and_read():
    cell = ClockGen()
    outputs = [gate.output for gate in clockgen.gates()]
    assert len(outputs) == len(set(outputs))
    inputs = {net for gate in clockgen.gates() for net in gate.inputs}
    assert inputs - set(outputs) == {"CLK"}
    assert set(outputs) - inputs == {port for port in PORTS if port.startswith("PH")} - {"PH1", "PH2"}
    for device in cell.mos():
        assert device.l == (cell.delay_l if device.delay else 0.13)


def test_committed_views_are_generated():
    cell = ClockGen()
    assert (ROOT / "netlist" / "clockgen.spice").read_text() == cell.netlist()
    assert read_pins((ROOT / "lef" / "clockgen.lef").read_text()) == PORTS


def test_ports_labelled_on_metal4(tmp_path):
    ClockGen().write(tmp_path)
    layout = db.Layout()
    layout.read(str(tmp_path / "gds" / "clockgen.gds"))
    top = layout.top_cell()
    labels, marks = {}, []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each():
            if not shape.is_text():
                continue
            if (info.layer, info.datatype) == get_tech().layer(*LOGIC_LAYER):
                marks.append(shape.text.string)
            else:
                labels[shape.text.string] = (info.layer, info.datatype)
    assert sorted(labels) == sorted(PORTS)
    assert set(labels.values()) == {(50, 25)}
    assert marks == [LOGIC_TEXT, LOGIC_TEXT]


# ============================================================================
# switch load of one biquad
# ============================================================================
def test_gate_widths_of_the_biquad():
    widths = gate_widths()
    assert widths["phase"] == pytest.approx({("nmos", 0.6): 16.0, ("pmos", 0.6): 32.0, ("nmos", 0.3): 4.0},
                                            rel=1e-12, abs=0)
    assert widths["early"] == pytest.approx({("nmos", 0.3): 6.0}, rel=1e-12, abs=0)


@pytest.mark.parametrize("group, words", [
    (SwitchGroup("odd", "pmos", 1.0, 1.0, 2, "phase", 0.6), "unknown style"),
    (SwitchGroup("odd", "cmos", 1.0, 1.0, 2, "late", 0.6), "not phase or early"),
    (SwitchGroup("odd", "cmos", 1.0, 1.0, -1, "phase", 0.6), "under its minimum 0"),
    (SwitchGroup("odd", "cmos", 1.0, 1.0, 2.5, "phase", 0.6), "not an integer"),
    (SwitchGroup("odd", "cmos", 1.0, -0.1, 2, "phase", 0.6), "under its minimum 0"),
])
def test_bad_switch_group(group, words):
    with pytest.raises(ValueError, match=words):
        gate_widths((group,))


def test_missing_gate_charge_fails():
    with pytest.raises(ClockError, match="switch_pmos_600"):
        line_loads_ff({"switch_nmos_600": 1e-15, "switch_nmos_300": 1e-15})


def test_loads_add_wiring_to_the_gates():
    figures = {"switch_nmos_600": 1e-15, "switch_pmos_600": 2e-15, "switch_nmos_300": 3e-15}
    loads = line_loads_ff(figures)
    wiring = clockgen.WIRE_UM * clockgen.WIRE_FF_PER_UM
    assert loads["phase"] == pytest.approx(16 + 64 + 12 + wiring, rel=1e-12, abs=0)
    assert loads["early"] == pytest.approx(18 + wiring, rel=1e-12, abs=0)


def test_bench_loads_hold_the_estimate():
    loads = line_loads_ff(clockgen.kit_figures("tt"))
    assert bench_param("cmain") * 1e15 == pytest.approx(10 * math.ceil(loads["phase"] / 10), rel=1e-9, abs=0)
    assert bench_param("cearly") * 1e15 == pytest.approx(10 * math.ceil(loads["early"] / 10), rel=1e-9, abs=0)


def test_unknown_corner_fails():
    with pytest.raises(ClockError, match="'typical'"):
        clockgen.kit_figures("typical")


def test_failed_kit_run_fails(monkeypatch):
    monkeypatch.setattr(clockgen, "MOS_MODELS", {"nmos": "nokit_nmos", "pmos": "nokit_pmos"})
    with pytest.raises(ClockError, match="kit figures at tt"):
        clockgen.kit_figures("tt")


# ============================================================================
# hand estimate of the non-overlap
# ============================================================================
def flat_figures(on=1e-4, gate=1e-15):
    names = [f"{kind}_{length}" for kind in ("nmos", "pmos") for length in (130, 2000)]
    return {**{f"on_{name}": on for name in names}, **{f"gate_{name}": gate for name in names}}


def test_stage_delay_from_charge_and_current():
    cell = ClockGen()
    figures = flat_figures()

    # DD2 drives the inverter S2P: logic_wn + logic_wp of gate, pulled down by delay_wn
    delay = clockgen.stage_delay(cell, figures, 1.2, "DD2", rising=False)
    assert delay == pytest.approx((0.6 + 1.2) * 1e-15 * 1.2 / (2 * 0.6 * 1e-4), rel=1e-9, abs=0)

    # a NOR rises through two series PMOS of 2.4 um, as one of 1.2 um
    rising = clockgen.stage_delay(cell, figures, 1.2, "N2", rising=True)
    load = clockgen.input_capacitance(cell, figures, "N2")
    assert rising == pytest.approx(load * 1.2 / (2 * 1.2 * 1e-4), rel=1e-9, abs=0)


def test_load_reaches_through_the_pass_gate():
    cell = ClockGen()
    figures = flat_figures()
    through = clockgen.input_capacitance(cell, figures, "TPH1")
    behind = clockgen.input_capacitance(cell, figures, "P1")
    assert through == pytest.approx((3.0 + 6.0) * 1e-15, rel=1e-9, abs=0)
    assert behind == pytest.approx(through + (0.6 + 1.2) * 1e-15, rel=1e-9, abs=0)


def test_port_load_only_on_ports():
    cell = ClockGen()
    figures = flat_figures()
    bare = clockgen.input_capacitance(cell, figures, "PH2")
    assert clockgen.input_capacitance(cell, figures, "PH2", 150) == pytest.approx(bare + 150e-15, rel=1e-9, abs=0)
    assert clockgen.input_capacitance(cell, figures, "DA1", 150) == clockgen.input_capacitance(cell, figures, "DA1")


def test_hand_estimate_grows_with_the_load():
    cell = ClockGen()
    figures = flat_figures()
    assert hand_nonoverlap_ns(cell, figures, 1.2, 300) > hand_nonoverlap_ns(cell, figures, 1.2, 150)


@pytest.mark.parametrize("vdd, load_ff, words", [(0.49, 150, "vdd=0.49 is under its minimum 0.5"),
                                                  (1.2, -0.1, "load_ff=-0.1 is under its minimum 0")])
def test_hand_estimate_bounds(vdd, load_ff, words):
    with pytest.raises(ValueError, match=words):
        hand_nonoverlap_ns(ClockGen(), flat_figures(), vdd, load_ff)
    hand_nonoverlap_ns(ClockGen(), flat_figures(), 0.5, 0)


def test_hand_estimate_missing_figure():
    figures = flat_figures()
    del figures["on_pmos_2000"]
    with pytest.raises(ClockError, match="on_pmos_2000"):
        hand_nonoverlap_ns(ClockGen(), figures, 1.2, 150)


def test_undriven_net_fails():
    with pytest.raises(ClockError, match="CLK has 0 driving gates"):
        clockgen.stage_delay(ClockGen(), flat_figures(), 1.2, "CLK", rising=True)


# ============================================================================
# bench on the schematic, tt
# ============================================================================
@pytest.fixture(scope="module")
def tt_run():
    return schematic_run("tt")


def test_schematic_meets_the_goals_at_tt(tt_run):
    assert tt_run["nonoverlap_12_ns"] >= 2 and tt_run["nonoverlap_21_ns"] >= 2
    assert tt_run["lead_1e_ns"] >= 1 and tt_run["lead_2e_ns"] >= 1
    assert 0 < tt_run["edge_ns"] <= 1
    assert tt_run["idd_ua"] > 0


def test_hand_estimate_against_the_bench(tt_run):
    cell = ClockGen()
    figures = clockgen.kit_figures("tt", (0.13, cell.delay_l))
    hand = hand_nonoverlap_ns(cell, figures, clockgen.CORNERS["tt"][2], bench_param("cmain") * 1e15)
    assert hand == pytest.approx(tt_run["nonoverlap_12_ns"], rel=HAND_BAND, abs=0)
