# ============================================================================
# test_injection.py       switch charge-injection bench and its parser
# ============================================================================
import random

import pytest

from matchcells.characterise import injection
from matchcells.characterise.injection import InjectionError, bare_netlist, is_dummy, parse, worst
from matchcells.views.spice import read_ports

CMOS, NMOS = injection.switches()
SWITCHES = [CMOS, NMOS]
DUMMIES = {"cmos": ["XMNDA", "XMNDB", "XMPDA", "XMPDB"], "nmos": ["XMNDA", "XMNDB"]}
GOOD = """\
No. of Data Rows : 1
supply_v = 1.200000e+00
hold_f = 1.000000e-13
vth_v = 5.175088e-01
cov_f = 1.069074e-15
No. of Data Rows : 6014
before              =  6.000000e-01
after               =  5.876643e-01 from=  5.000000e-09 to=  6.000000e-09
final               =  5.876643e-01
Note: Simulation executed from .control section
"""


def label(cell):
    return cell.style


def broken(text, old, new):
    assert old in text
    return text.replace(old, new)


@pytest.fixture(scope="module")
def results():
    return injection.measure(SWITCHES)


@pytest.fixture(scope="module")
def steps(results):
    return injection.steps(results)


# catalogued switches
def test_switches_are_catalogued():
    assert (CMOS.style, CMOS.w_n, CMOS.l_n, CMOS.w_p, CMOS.l_p) == ("cmos", 1.0, 0.13, 2.0, 0.13)
    assert NMOS.style == "nmos"


# dummies reduce the step
@pytest.mark.parametrize("level", injection.LEVELS)
@pytest.mark.parametrize("cell", SWITCHES, ids=label)
def test_dummies_reduce_step(steps, cell, level):
    points = steps[cell.name]
    assert abs(points[(level, "dummies")]) < abs(points[(level, "bare")])


def test_no_problems(steps):
    assert injection.problems(steps) == []


def test_problem_reported():
    table = {NMOS.name: {(0.6, "dummies"): -2.0, (0.6, "bare"): 1.5}}
    assert injection.problems(table) == [f"{NMOS.name} at 0.6 V: step -2.0000 mV with dummies, "
                                         "+1.5000 mV bare"]


@pytest.mark.parametrize("dummies, bare, found", [
    (-1.5,    1.5,    True),
    (1.5,     -1.5,   True),
    (-1.5,    -1.5,   True),
    (-1.4999, 1.5,    False),
    (1.5,     -1.4999, True),
], ids=["equal", "equal-swapped", "same", "just-under", "just-over"])
def test_problem_at_equal_steps(dummies, bare, found):
    table = {NMOS.name: {(0.6, "dummies"): dummies, (0.6, "bare"): bare}}
    assert bool(injection.problems(table)) is found


def test_problem_on_missing_build():
    with pytest.raises(InjectionError, match="no bare"):
        injection.problems({NMOS.name: {(0.6, "dummies"): -2.0}})


# hand calculation at 0.6 V
def test_hand_check(results):
    hand = injection.hand_check(results, NMOS)
    assert injection.agrees(hand["sim_mv"], hand["hand_mv"]), hand


@pytest.mark.parametrize("simulated, hand_mv, expected", [
    (-12.3, -13.5, True),
    (-6.7,  -13.5, False),
    (-27.0, -13.5, False),
    (13.5,  -13.5, False),
    (0.0,   -13.5, False),
    (-10.0 * (1 + injection.BAND) + 1e-9, -10.0, True),
    (-10.0 * (1 + injection.BAND) - 1e-9, -10.0, False),
    (-10.0 * (1 - injection.BAND) - 1e-9, -10.0, True),
    (-10.0 * (1 - injection.BAND) + 1e-9, -10.0, False),
])
def test_band(simulated, hand_mv, expected):
    assert injection.agrees(simulated, hand_mv) is expected


def test_oxide_from_kit():
    assert injection.oxide_capacitance() == pytest.approx(3.9 * injection.EPSILON_0 / 2.2404e-9)


def test_oxide_corner_factor(tech, tmp_path):
    for name in ("sg13g2_moslv_parm.lib", "cornerMOSlv.lib"):
        (tmp_path / name).write_text((tech.models / name).read_text())
    corner = tmp_path / "cornerMOSlv.lib"
    corner.write_text(broken(corner.read_text(), "sg13g2_lv_nmos_toxo   = 1.0000",
                             "sg13g2_lv_nmos_toxo   = 1.1000"))
    assert injection.oxide_capacitance(tmp_path) == pytest.approx(injection.oxide_capacitance() / 1.1)


def test_oxide_model_missing(tech, tmp_path):
    for name in ("sg13g2_moslv_parm.lib", "cornerMOSlv.lib"):
        (tmp_path / name).write_text((tech.models / name).read_text())
    with pytest.raises(InjectionError, match="nokit_nmos_psp"):
        injection.oxide_capacitance(tmp_path, model="nokit_nmos_psp")


# bare netlist
@pytest.mark.parametrize("cell", SWITCHES, ids=label)
def test_bare_netlist(cell):
    full = cell.netlist().splitlines()
    bare = bare_netlist(cell.netlist()).splitlines()
    dropped = [line for line in full if line not in bare]
    assert [line.split()[0] for line in dropped] == DUMMIES[cell.style]
    assert [line for line in full if line not in dropped] == bare
    assert read_ports("\n".join(bare)) == cell.ports


@pytest.mark.parametrize("line, expected", [
    ("XMNDA A PHB A VSS sg13_lv_nmos w=0.5u l=0.13u ng=2", True),
    ("xmpdb B PH B VDD sg13_lv_pmos w=1u l=0.13u ng=2",    True),
    ("XMN B PH A VSS sg13_lv_nmos w=1u l=0.13u ng=2",      False),
    ("XMP B PHB A VDD sg13_lv_pmos w=2u l=0.13u ng=2",     False),
    (".subckt nmos_switch_d A B PH PHB VSS",               False),
    ("",                                                   False),
])
def test_dummy_rule(line, expected):
    assert is_dummy(line) is expected


# worst case
@pytest.mark.parametrize("values, expected", [
    ([-3.0, 2.0], -3.0),
    ([2.0, -3.0], -3.0),
    ([3.0, -2.0], 3.0),
    ([-2.0, 3.0], 3.0),
])
def test_worst_either_order(values, expected):
    assert worst(values) == expected


# parser on canned output
def test_parse_good():
    figures = parse(GOOD)
    assert figures["after"] == pytest.approx(0.5876643)
    assert injection.step_mv(figures) == pytest.approx(-12.3357)


def test_parse_missing_figure():
    with pytest.raises(InjectionError, match=r"missing .*'final'"):
        parse(GOOD.replace("final               =  5.876643e-01\n", ""))


@pytest.mark.parametrize("old, new", [
    ("5.876643e-01 from", "5.87#643e-01 from"),
    ("vth_v = 5.175088e-01", "vth_v = nan"),
    ("before              =  6.000000e-01", "before              ="),
])
def test_parse_garbled_figure(old, new):
    with pytest.raises(InjectionError):
        parse(broken(GOOD, old, new))


def test_parse_garbled_output():
    text = random.Random(1).randbytes(4096).decode("latin-1")
    with pytest.raises(InjectionError):
        parse(text)


def test_parse_repeated_figure():
    with pytest.raises(InjectionError, match="twice"):
        parse(GOOD + "final = 5.9e-01\n")


def test_parse_error_line():
    with pytest.raises(InjectionError, match="out of interval"):
        parse(GOOD + "Error: measure  after  find(AT) : out of interval\n")


def test_unsettled():
    figures = dict(parse(GOOD), final=0.5876643 + 1e-4)
    with pytest.raises(InjectionError, match="not settled"):
        injection.settled(figures)


# failed ngspice runs
def test_unknown_model():
    with pytest.raises(InjectionError, match="exited with 1.*nokit_nmos"):
        injection.simulate(NMOS, 0.6, NMOS.netlist().replace("sg13_lv_nmos", "nokit_nmos"))


def test_deck_error(tmp_path):
    deck = tmp_path / "switch_injection.sp"
    deck.write_text(broken(injection.DECK.read_text(), ".include dut.spice", ".include absent.spice"))
    with pytest.raises(InjectionError, match="absent.spice"):
        injection.simulate(NMOS, 0.6, deck=deck)


def test_window_past_end(tmp_path):
    deck = tmp_path / "switch_injection.sp"
    deck.write_text(broken(injection.DECK.read_text(), "from=5n to=6n", "from=7n to=8n"))
    with pytest.raises(InjectionError, match="not settled"):
        injection.simulate(NMOS, 0.6, deck=deck)


def test_final_past_end(tmp_path):
    deck = tmp_path / "switch_injection.sp"
    deck.write_text(broken(injection.DECK.read_text(), "final find v(b) at=6n", "final find v(b) at=8n"))
    with pytest.raises(InjectionError, match="failed|out of interval"):
        injection.simulate(NMOS, 0.6, deck=deck)


# a bench that can fail
def test_oversized_dummies_fail():
    lines = [line.replace(" w=1u ", " w=4u ") if is_dummy(line) else line
             for line in NMOS.netlist().splitlines()]
    dummies = injection.step_mv(injection.simulate(NMOS, 0.6, "\n".join(lines) + "\n"))
    bare = injection.step_mv(injection.simulate(NMOS, 0.6, bare_netlist(NMOS.netlist())))
    table = {NMOS.name: {(0.6, "dummies"): dummies, (0.6, "bare"): bare}}
    assert len(injection.problems(table)) == 1, (dummies, bare)
