# ============================================================================
# test_biquad_checks.py   ideal model, switch and bias checks of the biquad
# ============================================================================
import math
from pathlib import Path

import pytest

from matchcells import spicerun
from matchcells.characterise import biquad_checks
from matchcells.characterise.benches import ChecksError
from matchcells.characterise.biquad_checks import (BiquadCheckError, Series, Switch, ammeter_netlist,
                                               bias_deviation_pct, bias_problems, ideal_counts, ideal_netlist,
                                               ideal_problems, parse_changes, parse_resistances, slowest,
                                               switch_problems, worst_resistance)
from matchcells.blocks.biquad import Biquad
from matchcells.primitives.cap_array import unit_capacitance
from matchcells.tech import get_tech

CASES = Path(__file__).resolve().parent / "cases"
RESPONSE_LOG = CASES / "biquad_checks_response.out"
GARBLED_DATA = CASES / "biquad_checks_response_garbled.dat"
SWITCH_LOG = CASES / "biquad_checks_switches.out"
BIAS_LOG = CASES / "biquad_checks_bias.out"

# second method: corner errors that the z-domain function gives, to two places
SHIFTED = {"CA=11": 9.28, "CA=13": -8.15}


@pytest.fixture(scope="module")
def block():
    return Biquad()


@pytest.fixture(scope="module")
def unit_f():
    return unit_capacitance(get_tech(), Biquad().unit)


def element_lines(text, prefix):
    return [line.split() for line in text.splitlines() if line.startswith(prefix)]


# ============================================================================
# ideal model netlist
# ============================================================================
def test_ideal_netlist_has_every_switch_and_capacitor(block, unit_f):
    text = ideal_netlist()
    real = [line.split() for line in block.devices() if line.startswith("XS")]
    ideal = element_lines(text, "SS")
    assert len(ideal) == len(real) == 24
    assert sorted(words[0][1:] for words in ideal) == sorted(words[0][1:] for words in real)
    for words in ideal:
        twin = next(line for line in real if line[0][1:] == words[0][1:])
        assert words[1:3] == twin[1:3]

    capacitors = {words[0]: words for words in element_lines(text, "C")}
    assert len(capacitors) == 12
    for name, count in block.counts.items():
        for side in "PM":
            assert float(capacitors[f"C{name}{side}"][3]) == pytest.approx(count * unit_f, rel=1e-6, abs=0)

    # C1 and C3 share their top plate, as do C2 and C4
    assert capacitors["CC1P"][1] == capacitors["CC3P"][1] == "T121P"
    assert capacitors["CC2M"][1] == capacitors["CC4M"][1] == "T222M"


def test_ideal_netlist_keeps_the_bench_nodes(block):
    text = ideal_netlist().lower()
    assert f".subckt biquad {' '.join(block.ports).lower()}" in text
    for node in ("v1p", "v1m", "s1p", "s1m", "s2p", "s2m", "ph1e", "ph2e"):
        assert f" {node} " in text
    assert "xota1 s1m s1p v1p v1m vcm vss ota_ideal" in text
    assert "xota2 s2m s2p outp outm vcm vss ota_ideal" in text
    assert "rbn vbn vss" in text and "rcmfb vcmfb vbn" in text


def test_ideal_netlist_takes_counts(unit_f):
    changed = dict(ideal_counts(), CA=11)
    capacitors = {words[0]: words for words in element_lines(ideal_netlist(changed), "C")}
    assert float(capacitors["CCAP"][3]) == pytest.approx(11 * unit_f, rel=1e-6, abs=0)
    assert float(capacitors["CCAM"][3]) == pytest.approx(11 * unit_f, rel=1e-6, abs=0)


def test_ideal_phases():
    """Edges of the model's phases after each CLK edge, from a two-period run on the supply include."""
    edges = [("ph2e", "fall", "rise", 2), ("ph2", "fall", "rise", 4), ("ph1e", "rise", "rise", 8),
             ("ph1", "rise", "rise", 10), ("ph1e", "fall", "fall", 2), ("ph1", "fall", "fall", 4),
             ("ph2e", "rise", "fall", 8), ("ph2", "rise", "fall", 10)]
    lines = ["ideal phases", ".include biquad_ideal.spice", *biquad_checks.bench_lines(biquad_checks.SUPPLY),
             "VINP inp 0 {vcm}", "VINM inm 0 {vcm}", ".tran 0.1n 1u", ".control", "run",
             "meas tran clk_rise when v(clk)=0.6 rise=1", "meas tran clk_fall when v(clk)=0.6 fall=1"]
    for phase, edge, _, _ in edges:
        lines.append(f"meas tran {phase}_{edge} when v(xdut.{phase})=0.6 {edge}=1")
    lines += [".endc", ".end", ""]
    result = spicerun.run("\n".join(lines), {"biquad_ideal.spice": ideal_netlist()}, prefix="biquad-phases-",
                          strict=True)
    names = ["clk_rise", "clk_fall"] + [f"{phase}_{edge}" for phase, edge, _, _ in edges]
    found = spicerun.figures(result.output, names)
    for phase, edge, clock, delay_ns in edges:
        after = (found[f"{phase}_{edge}"] - found[f"clk_{clock}"]) * 1e9
        assert after == pytest.approx(delay_ns, abs=0.05), (phase, edge)


# ============================================================================
# ideal model runs
# ============================================================================
def test_ideal_corner_agrees():
    found = biquad_checks.ideal_run()
    assert abs(found["corner_error_pct"]) <= biquad_checks.AGREE_POINTS
    assert found["expected_error_pct"] == pytest.approx(0, abs=1e-4)
    assert ideal_problems(found) == []


@pytest.mark.parametrize("change", sorted(SHIFTED))
def test_ideal_corner_moves_with_ca(change):
    found = biquad_checks.ideal_run(parse_changes([change]))
    assert found["corner_error_pct"] == pytest.approx(SHIFTED[change], abs=biquad_checks.AGREE_POINTS)
    assert ideal_problems(found) == []


def stub(measured, expected=0.0):
    return {"corner_error_pct": measured, "expected_error_pct": expected}


@pytest.mark.parametrize("measured", [0.2, -0.2, 0.1999])
def test_ideal_limit_at_bound_passes(measured):
    assert ideal_problems(stub(measured)) == []


@pytest.mark.parametrize("measured, expected", [(0.2001, 0.0), (-0.2001, 0.0), (9.0849, 9.285), (-7.9475, -8.148),
                                                (math.nan, 0.0)])
def test_ideal_limit_just_past_fails(measured, expected):
    assert len(ideal_problems(stub(measured, expected))) == 1


@pytest.mark.parametrize("measured, code", [(0.1999, 0), (0.2001, 1)])
def test_ideal_command_exit(monkeypatch, capsys, measured, code):
    monkeypatch.setattr(biquad_checks, "ideal_run", lambda changes: {**stub(measured), "cpu_s": 0.1})
    assert biquad_checks.main(["ideal"]) == code
    assert ("FAIL" in capsys.readouterr().out) == bool(code)


@pytest.mark.parametrize("ngspice", ["/nonexistent/ngspice", "false"])
def test_ideal_run_without_ngspice_fails(ngspice):
    with pytest.raises(BiquadCheckError, match="ngspice"):
        biquad_checks.ideal_run(ngspice=ngspice)


def test_ideal_command_fails_on_a_failed_run(monkeypatch, capsys):
    def failed(changes):
        raise BiquadCheckError("ngspice failed on biquad_response.sp")

    monkeypatch.setattr(biquad_checks, "ideal_run", failed)
    assert biquad_checks.main(["ideal"]) == 1
    assert capsys.readouterr().out.startswith("FAIL ngspice failed")


def test_garbled_record_fails():
    with pytest.raises(BiquadCheckError, match="not numeric"):
        biquad_checks.post_response(RESPONSE_LOG.read_text(), GARBLED_DATA.read_text())


def test_missing_record_fails():
    with pytest.raises(BiquadCheckError, match="too few"):
        biquad_checks.post_response(RESPONSE_LOG.read_text(), "")


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("bench_settle = 3.200000e+01", "bench_settle = 3.2x0e+01"),
    lambda text: text.replace("bench_vdd = 1.200000e+00\n", ""),
    lambda text: text + "Error: no such vector v(xdut.ph2e)\n",
    lambda text: "",
])
def test_garbled_log_fails(edit):
    with pytest.raises(BiquadCheckError):
        biquad_checks.post_response(edit(RESPONSE_LOG.read_text()), GARBLED_DATA.read_text())


@pytest.mark.parametrize("words, found", [([], {}), (["CA=11"], {"CA": 11}), (["CA=13", "C4=6"], {"CA": 13, "C4": 6})])
def test_parse_changes(words, found):
    assert parse_changes(words) == found


@pytest.mark.parametrize("words", [["CA"], ["CA=x"], ["CA=-1"], ["CA=1.5"], ["CA=11", "CA=13"]])
def test_bad_changes_fail(words):
    with pytest.raises(BiquadCheckError):
        parse_changes(words)


@pytest.mark.parametrize("changes", [{"CX": 3}, {"CA": 0}])
def test_bad_counts_fail(changes):
    with pytest.raises(BiquadCheckError):
        ideal_counts(changes)


# ============================================================================
# bench text
# ============================================================================
@pytest.mark.parametrize("lines, message", [
    ([".param vdd=1.2"], "0 times"),
    ([".param vcmi=0.3", ".param vcmi=0.4"], "2 times"),
    ([".param vcmi=0.3x"], "not a number"),
])
def test_bad_bench_param_fails(tmp_path, lines, message):
    supply = tmp_path / "supply.inc"
    supply.write_text("\n".join(lines) + "\n")
    with pytest.raises(ChecksError, match=message):
        biquad_checks.switch_cells(Biquad(), supply)


def test_deck_without_vdd_fails():
    with pytest.raises(ChecksError, match="vdd 0 times"):
        biquad_checks.corner_deck("title", "tt", "x.spice", [".param vcm=0.6"])


def test_corner_deck_sets_the_corner():
    text = biquad_checks.bias_deck("slow")
    assert ".lib cornerMOSlv.lib mos_ss" in text and ".lib cornerCAP.lib cap_wcs" in text
    assert ".temp 85" in text and ".param vdd=1.08 " in text
    assert text.rstrip().endswith(".end") and text.count("\n.end\n") == 1


def test_unknown_corner_fails():
    with pytest.raises(BiquadCheckError, match="corner 'typical'"):
        biquad_checks.bias_deck("typical")


def test_missing_bench_fails(tmp_path):
    with pytest.raises(ChecksError, match="no bench file"):
        biquad_checks.bench_lines(tmp_path / "absent.sp")


# ============================================================================
# switch time constants
# ============================================================================
@pytest.fixture(scope="module")
def cells(block):
    return biquad_checks.switch_cells(block)


def test_switch_cells(cells):
    levels = {name: voltages for name, (_, voltages) in cells.items()}
    assert levels == {"cmos_switch_wn1_ln0p13_wp2_lp0p13": (0.4, 0.6, 0.8),
                      "cmos_switch_wn2p5_ln0p13_wp5_lp0p13": (0.4, 0.6, 0.8),
                      "cmos_switch_wn2_ln0p13_wp4_lp0p13": (0.4, 0.6, 0.8),
                      "nmos_switch_w1_l0p13": (0.3,), "nmos_switch_w2_l0p13": (0.3,)}


def test_parse_resistances(cells):
    table = parse_resistances(SWITCH_LOG.read_text(), cells)
    assert len(table) == 11
    assert table[("cmos_switch_wn1_ln0p13_wp2_lp0p13", 0.6)] == pytest.approx(38195.51, rel=1e-9, abs=0)
    assert worst_resistance(table, "cmos_switch_wn2p5_ln0p13_wp5_lp0p13") == pytest.approx(13887.21, rel=1e-9, abs=0)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("= 1.388721e+04", "= 1.38x721e+04"),
    lambda text: text.replace("r_nmos_switch_w2_l0p13_0p3 = 1.616586e+03\n", ""),
    lambda text: text.replace("= 1.616586e+03", "= -1.616586e+03"),
    lambda text: text.replace("= 1.616586e+03", "= 0"),
    lambda text: text + "Error: singular matrix\n",
    lambda text: "",
])
def test_bad_resistance_output_fails(cells, edit):
    with pytest.raises(BiquadCheckError):
        parse_resistances(edit(SWITCH_LOG.read_text()), cells)


@pytest.mark.parametrize("values", [[1e4, 3e4, 3e3], [3e4, 1e4, 3e3], [3e3, 1e4, 3e4]])
def test_worst_resistance_in_any_order(values):
    table = {("cell", level): value for level, value in zip((0.4, 0.6, 0.8), values)}
    table[("other", 0.6)] = 9e4
    assert worst_resistance(table, "cell") == 3e4


def test_worst_resistance_of_unmeasured_cell_fails():
    with pytest.raises(BiquadCheckError, match="no resistance"):
        worst_resistance({("cell", 0.6): 1e4}, "other")


def test_plate_capacitance(block, unit_f):
    plates = biquad_checks.plate_capacitance(block, unit_f)
    assert plates["T121P"] == pytest.approx(4 * unit_f, rel=1e-9, abs=0)
    assert plates["T222M"] == pytest.approx(14 * unit_f, rel=1e-9, abs=0)
    assert plates["BC2P"] == pytest.approx(8 * unit_f, rel=1e-9, abs=0)
    assert len(plates) == 12


def test_switches_and_series(block, cells, unit_f):
    table = parse_resistances(SWITCH_LOG.read_text(), cells)
    rows = biquad_checks.switches(block, table, unit_f)
    assert len(rows) == 24
    assert {row.plate for row in rows if row.cell == "nmos_switch_w2_l0p13"} == {"T222P", "T222M"}
    chains = biquad_checks.series(block, rows)
    assert len(chains) == 8
    longest = slowest(chains)
    assert longest.name in ("C2P", "C2M")
    assert longest.tau_ns == pytest.approx(13887.21 * 8 * unit_f * 1e9 + 1616.586 * 14 * unit_f * 1e9, rel=1e-9, abs=0)
    assert slowest(rows).tau_ns == pytest.approx(12.22, abs=0.01)


def test_switches_without_measured_cells_fail(block, unit_f):
    with pytest.raises(BiquadCheckError, match="no switch"):
        biquad_checks.switches(block, {("cell", 0.6): 1e4}, unit_f)


def switch(name, resistance, capacitance=1e-12):
    return Switch(name, "cell", "plate", resistance, capacitance)


def test_switch_limit():
    assert switch_problems([switch("XS1", 15000.0), switch("XS2", 14999.9)]) == []
    assert len(switch_problems([switch("XS1", 15000.1), switch("XS2", 1e3)])) == 1
    assert len(switch_problems([switch("XS1", math.nan)])) == 1


def test_series_limit():
    assert switch_problems([Series("C2P", switch("XB", 7500.0), switch("XT", 7499.9))]) == []
    assert len(switch_problems([Series("C2P", switch("XB", 7500.0), switch("XT", 7500.1))])) == 1


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_slowest_in_any_order(order):
    rows = [switch("XS1", 1e3), switch("XS2", 3e3), switch("XS3", 2e3)]
    assert slowest([rows[index] for index in order]).name == "XS2"


def test_slowest_of_nothing_fails():
    with pytest.raises(BiquadCheckError):
        slowest([])


def test_switch_command(capsys):
    assert biquad_checks.main(["switches"]) == 0
    out = capsys.readouterr().out
    assert "tau_series_max_ns = 14.7" in out
    assert "r_nmos_switch_w2_l0p13_0p3 = 16" in out


# ============================================================================
# OTA bias currents
# ============================================================================
def test_ammeter_netlist(block):
    text = ammeter_netlist(block.netlist())
    lines = text.splitlines()
    start = lines.index(next(line for line in lines if line.startswith(".subckt biquad ")))
    end = lines.index(".ends biquad")
    body = lines[start:end]
    assert next(line for line in body if line.startswith("XOTA1 ")).split()[8] == "IB1S"
    assert next(line for line in body if line.startswith("XOTA2 ")).split()[8] == "IB2S"
    assert lines[end - 2:end] == ["VIB1 IB1 IB1S 0", "VIB2 IB2 IB2S 0"]
    assert "XBP PBG PCG VDD PBG IB1 IB2 VDD" in text


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("XOTA2 ", "* XOTA2 ", 1), "0 XOTA2 lines"),
    (lambda text: text.replace(" VCM IB1 ", " VCM IBX ", 1), "bias pin"),
    (lambda text: text.replace(".subckt biquad ", ".subckt biquad2 ", 1), "0 .subckt biquad lines"),
    (lambda text: text.split(".ends biquad")[0], "no .ends"),
])
def test_bad_ammeter_netlist_fails(block, edit, message):
    with pytest.raises(BiquadCheckError, match=message):
        ammeter_netlist(edit(block.netlist()))


def test_parse_bias():
    found = biquad_checks.figures(BIAS_LOG.read_text(), biquad_checks.bias_names())
    assert found == {"ib1_ua": pytest.approx(5.048508, rel=1e-9, abs=0), "ib2_ua": pytest.approx(5.048508, rel=1e-9, abs=0)}


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("ib2_ua = 5.048508e+00\n", ""),
    lambda text: text.replace("ib1_ua = 5.048508e+00", "ib1_ua = 5.04x508e+00"),
    lambda text: text.replace("ib1_ua = 5.048508e+00", "ib1_ua = nan"),
    lambda text: text + "Error: no such vector v.xdut.vib2#branch\n",
])
def test_bad_bias_output_fails(edit):
    with pytest.raises(BiquadCheckError):
        biquad_checks.figures(edit(BIAS_LOG.read_text()), biquad_checks.bias_names())


@pytest.mark.parametrize("value", [5.0999, 4.9001, 5.0])
def test_bias_limit_inside_passes(value):
    assert bias_problems("tt", {"ib1_ua": value, "ib2_ua": 5.0}) == []


@pytest.mark.parametrize("value", [5.1001, 4.8999, -5.0, math.nan])
def test_bias_limit_just_past_fails(value):
    assert len(bias_problems("tt", {"ib1_ua": 5.0, "ib2_ua": value})) == 1


@pytest.mark.parametrize("currents", [{"ib1_ua": 5.05, "ib2_ua": 4.9}, {"ib1_ua": 4.9, "ib2_ua": 5.05}])
def test_bias_deviation_in_both_orders(currents):
    assert bias_deviation_pct(currents) == pytest.approx(-2.0, rel=1e-9, abs=0)


def test_bias_deviation_of_nothing_fails():
    with pytest.raises(BiquadCheckError):
        bias_deviation_pct({})


def test_bias_run_at_tt():
    currents, cpu_s = biquad_checks.bias_currents("tt")
    assert bias_problems("tt", currents) == []
    assert cpu_s > 0


def test_bias_run_without_ngspice_fails():
    with pytest.raises(BiquadCheckError, match="not found"):
        biquad_checks.bias_currents("tt", ngspice="/nonexistent/ngspice")


def test_bias_command_fails_past_limit(monkeypatch, capsys):
    monkeypatch.setattr(biquad_checks, "bias_currents", lambda corner: ({"ib1_ua": 5.0, "ib2_ua": 5.1001}, 0.1))
    assert biquad_checks.main(["bias", "--corner", "tt"]) == 1
    out = capsys.readouterr().out
    assert "ib2_ua_tt = 5.1001" in out and "FAIL ib2_ua" in out
