# ============================================================================
# test_cmos_switch.py     CmosSwitch parameters and dummy switches
# ============================================================================
import pytest

from matchcells.primitives import CmosSwitch
from matchcells.primitives.guard_ring import ring_minimum_nm
from matchcells.tech import KitError, get_tech, spice_number

WIDTHS = [("w_n", "nmos"), ("w_p", "pmos")]
LENGTHS = [("l_n", "nmos"), ("l_p", "pmos")]


def rejected(words, **params):
    with pytest.raises(ValueError) as error:
        CmosSwitch(**params)
    for word in words:
        assert word in str(error.value)
    return str(error.value)


def below(value):
    return round(value - 0.005, 3)


def width_minimum(kind):
    # a quarter of the width is the dummy finger, so the floor is four kit minima
    return 4 * get_tech().limit_um(f"{kind}_minW")


# ============================================================================
# parameters
# ============================================================================
@pytest.mark.parametrize("name, kind", WIDTHS)
def test_width_minimum(name, kind):
    minimum = width_minimum(kind)
    rejected([f"{name}={below(minimum):g}u", f"{minimum:g}u"], **{name: below(minimum)})
    CmosSwitch(**{name: minimum})


@pytest.mark.parametrize("name, kind", WIDTHS)
def test_width_minimum_not_called_kit_minimum(name, kind):
    minimum = width_minimum(kind)
    message = rejected([f"{minimum:g}u"], **{name: below(minimum)})
    assert f"kit minimum {minimum:g}u" not in message


@pytest.mark.parametrize("name, kind", WIDTHS)
def test_width_maximum(name, kind):
    maximum = get_tech().limit_um(f"{kind}_maxW")
    rejected([f"{name}={maximum + 0.005:g}u", f"kit maximum {maximum:g}u"], **{name: maximum + 0.005})
    CmosSwitch(**{name: maximum})


@pytest.mark.parametrize("name", [name for name, _ in WIDTHS])
@pytest.mark.parametrize("bad, quarter, good", [(0.62, 0.155, 0.64), (1.18, 0.295, 1.2)])
def test_dummy_finger_on_10nm(name, bad, quarter, good):
    rejected([f"{name}/4", f"{quarter:g}u", "0.3u", "10 nm"], **{name: bad})
    CmosSwitch(**{name: good})


@pytest.mark.parametrize("name", [name for name, _ in WIDTHS])
def test_dummy_finger_over_300nm(name):
    assert "w=0.61u" in CmosSwitch(**{name: 1.22}).netlist()


@pytest.mark.parametrize("name", [name for name, _ in WIDTHS])
def test_dummy_finger_grid(name):
    rejected([f"{name}/4", "0.1525u", "5 nm grid"], **{name: 0.61})
    rejected([f"{name}/2", "1.0025u", "5 nm grid"], **{name: 2.005})


@pytest.mark.parametrize("name, kind", LENGTHS)
def test_length_minimum(name, kind):
    minimum = get_tech().limit_um(f"{kind}_minL")
    rejected([f"{name}={below(minimum):g}u", f"kit minimum {minimum:g}u"], **{name: below(minimum)})
    CmosSwitch(**{name: minimum})


@pytest.mark.parametrize("name, kind", LENGTHS)
def test_length_maximum(name, kind):
    maximum = get_tech().limit_um(f"{kind}_maxL")
    rejected([f"{name}={maximum + 0.005:g}u", f"kit maximum {maximum:g}u"], **{name: maximum + 0.005})
    CmosSwitch(**{name: maximum})


# 20 nm steps, 40 nm while the dummy finger is under 0.3 um
@pytest.mark.parametrize("name", [name for name, _ in WIDTHS])
@pytest.mark.parametrize("width, step", [
    (0.62,  40),
    (1.14,  40),
    (1.18,  40),
    (1.21,  20),
    (1.23,  20),
    (2.01,  20),
    (9.99,  20),
    (9.985, 20),
], ids=str)
def test_width_step_rejected(name, width, step):
    rejected([f"{name}={width:g}u", f"not a multiple of {step} nm"], **{name: width})


@pytest.mark.parametrize("name", [name for name, _ in WIDTHS])
@pytest.mark.parametrize("width", [0.6, 0.64, 1.16, 1.2, 1.22, 1.24, 2.02, 9.98, 10.0], ids=str)
def test_width_step_accepted(name, width):
    CmosSwitch(**{name: width})


@pytest.mark.parametrize("name", [name for name, _ in LENGTHS])
def test_length_grid(name):
    rejected([f"{name}=0.132u", "5 nm grid"], **{name: 0.132})
    CmosSwitch(**{name: 0.135})


@pytest.mark.parametrize("style", ["pmos", "CMOS", "", None, 1])
def test_unknown_style(style):
    rejected([f"style={style!r}", "cmos", "nmos"], style=style)


@pytest.mark.parametrize("style, tap", [("cmos", "ntap"), ("nmos", "ptap")])
def test_ring_width(style, tap):
    minimum = ring_minimum_nm(get_tech(), tap) / 1000
    rejected([f"ring_width={below(minimum):g}u", f"{minimum:g}u"], style=style, ring_width=below(minimum))
    CmosSwitch(style=style, ring_width=minimum)


@pytest.mark.parametrize("params, name", [
    ({"w_n": "1u"},                 "w_n="),
    ({"w_n": True},                 "w_n="),
    ({"w_n": float("nan")},         "w_n="),
    ({"w_p": None},                 "w_p="),
    ({"w_p": float("inf")},         "w_p="),
    ({"l_n": "0.13"},               "l_n="),
    ({"l_p": True},                 "l_p="),
    ({"ring_width": "0.6"},         "ring_width="),
    ({"ring_width": False},         "ring_width="),
    ({"style": ["cmos"]},           "style="),
    ({"style": "nmos", "w_n": "2"}, "w_n="),
], ids=str)
def test_garbled(params, name):
    rejected([name], **params)


def test_unknown_kit():
    with pytest.raises(KitError, match="'nokit'"):
        CmosSwitch(kit="nokit")


@pytest.mark.parametrize("params", [
    {"w_n": 0.595},
    {"w_p": 0.62},
    {"l_n": 0.125},
    {"style": "pmos"},
    {"ring_width": 0.515},
    {"w_n": "1u"},
], ids=str)
def test_rejected_cell_writes_nothing(tmp_path, params):
    with pytest.raises(ValueError):
        CmosSwitch(**params).write(tmp_path)
    assert not any(tmp_path.iterdir())


def test_smallest_switch_draws():
    CmosSwitch(w_n=0.6, w_p=0.6).layout()


# ============================================================================
# netlist
# ============================================================================
SWITCHES = [
    CmosSwitch(),
    CmosSwitch(w_n=4.0, w_p=8.0),
    CmosSwitch(w_n=0.64, l_n=0.5, w_p=1.22, l_p=1.0),
    CmosSwitch(style="nmos", w_n=2.0),
]

# kind: model, bulk, main gate, dummy gate
PHASES = {
    "nmos": ("sg13_lv_nmos", "VSS", "PH", "PHB"),
    "pmos": ("sg13_lv_pmos", "VDD", "PHB", "PH"),
}


def devices(cell):
    """(drain, gate, source, bulk, model, w in um, l in um, fingers) of each line."""
    lines = cell.netlist().splitlines()
    result = []
    for words in (line.split() for line in lines if line.startswith("X")):
        size = dict(word.split("=") for word in words[6:])
        result.append((*words[1:6], spice_number(size["w"]) * 1e6, spice_number(size["l"]) * 1e6, size["ng"]))
    return result


@pytest.mark.parametrize("cell", SWITCHES, ids=lambda cell: cell.name)
def test_netlist(cell):
    lines = devices(cell)
    kinds = ["nmos", "pmos"] if cell.style == "cmos" else ["nmos"]
    assert len(lines) == 3 * len(kinds)
    for kind in kinds:
        model, bulk, gate, dummy_gate = PHASES[kind]
        w, l = (cell.w_n, cell.l_n) if kind == "nmos" else (cell.w_p, cell.l_p)
        rows = [line for line in lines if line[4] == model]
        assert all(line[3] == bulk and line[6] == pytest.approx(l) and line[7] == "2" for line in rows)

        main = [line for line in rows if line[1] == gate]
        assert len(main) == 1
        assert {main[0][0], main[0][2]} == {"A", "B"}
        assert main[0][5] == pytest.approx(w)

        dummies = sorted(line for line in rows if line[1] == dummy_gate)
        assert [(line[0], line[2]) for line in dummies] == [("A", "A"), ("B", "B")]
        assert all(line[5] == pytest.approx(w / 2) for line in dummies)


def test_nmos_style_has_no_pmos():
    cell = CmosSwitch(style="nmos", w_n=2.0)
    assert cell.ports == ["A", "B", "PH", "PHB", "VSS"]
    text = cell.netlist()
    assert "VDD" not in text
    assert "pmos" not in text
    assert cell.name.startswith("nmos_switch")


def test_cmos_style_ports():
    assert CmosSwitch().ports == ["A", "B", "PH", "PHB", "VDD", "VSS"]
