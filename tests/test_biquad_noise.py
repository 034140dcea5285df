# ============================================================================
# test_biquad_noise.py    sampled noise model, spectra and hand checks
# ============================================================================
import math
from pathlib import Path

import numpy as np
import pytest

from matchcells.blocks import biquad_design
from matchcells.characterise import biquad_noise
from matchcells.characterise.biquad_noise import (Network, NoiseError, Result, Sampled, check_operating_point,
                                              corner_hz, deck_text, ktc_uv, networks, read_spectrum,
                                              summing_gains, summing_response, thermal_density)

CASES  = Path(__file__).resolve().parent / "cases"
COUNTS = biquad_design.COUNTS
UNIT_F = 109.99e-15


# ============================================================================
# hand checks
# ============================================================================
def test_ktc_part_by_hand():
    # kT/C of each capacitor of each half, through the noise gains of the biquad note's
    # table (C1, C3 0.1140, C2 0.4211, C4 0.2368); losing the two halves gives 88 uV
    kt = 1.380649e-23 * 300.15
    per_half = kt / UNIT_F * (0.1140 / 2 + 0.1140 / 2 + 0.4211 / 8 + 0.2368 / 6)
    hand_uv = math.sqrt(2 * per_half) * 1e6
    assert hand_uv == pytest.approx(124.6, abs=0.1)
    assert ktc_uv(UNIT_F, COUNTS) == pytest.approx(hand_uv, rel=2e-4, abs=0)


def test_output_sample_holds_the_ota2_noise_over_its_feedback_factor():
    # the summing node of OTA2 at the end of PH2 carries CB + C4 + C2 = 24 units against
    # the 16 units of CB + C4 that feed back, so the output moves by 24/16 at once
    response = summing_response(COUNTS, "VOUT", "PH2")
    assert response[0] == pytest.approx(1.5, rel=1e-6, abs=0)
    assert summing_gains(COUNTS)[("VOUT", "PH2")] > 1.5 ** 2


def test_ota2_noise_while_holding_never_reaches_the_output():
    assert summing_gains(COUNTS)[("VOUT", "PH1")] == pytest.approx(0.0, abs=1e-24)


def test_ota1_noise_in_ph2_takes_the_path_of_c2_ktc():
    # OTA1's output at the end of PH2 is what C2 samples, so the stepped gain must equal
    # the sympy noise gain of a C2 bottom-plate sample
    sympy_gain = biquad_design.noise_gains(COUNTS)["C2"]
    assert summing_gains(COUNTS)[("V1", "PH2")] == pytest.approx(sympy_gain, rel=1e-9, abs=0)


def test_unknown_summing_node_fails():
    with pytest.raises(NoiseError, match="no summing node"):
        summing_response(COUNTS, "V2", "PH1")


def test_parts_add_in_power():
    part = Sampled(Network("VOUT", "PH2", 16, 8, 2), density=4e-16, corner_hz=20e6, gain=2.0)
    assert part.variance == pytest.approx(4e-16 * math.pi / 2 * 20e6, rel=1e-6, abs=0)
    result = Result(UNIT_F, 120.0, [part, part], 1.0)
    assert result.ota_uv == pytest.approx(math.sqrt(2 * part.output_variance) * 1e6, rel=1e-6, abs=0)
    assert result.total_uv == pytest.approx(math.hypot(120.0, result.ota_uv), rel=1e-6, abs=0)


# ============================================================================
# networks and deck
# ============================================================================
def test_networks_of_the_chosen_counts():
    found = {network.label: (network.feedback, network.summing, network.load) for network in networks(COUNTS)}
    assert found == {"ota1_ph1": (12, 4, 0), "ota1_ph2": (12, 0, 8), "ota2_ph1": (10, 0, 0),
                     "ota2_ph2": (16, 8, 2)}


def test_deck_places_every_network_once():
    text, numbers = deck_text("* tt\n.param vdd=1.2\n", Path("/x/cells.spice"), networks(COUNTS), UNIT_F,
                              {"vcm": 0.6, "vcmi": 0.3, "ibias": 5e-6})
    assert numbers == [11, 12, 21, 22]
    lines = text.splitlines()
    for number in numbers:
        assert len([line for line in lines if line.startswith(f"VN{number} ")]) == 1
        assert len([line for line in lines if line.startswith(f"noise v(s{number}p,s{number}m) vn{number} ")]) == 1
    assert lines.count("destroy all") == 4
    assert "CS12P" not in text and "CL11P" not in text
    assert "CF22P o22p s22p 1.759840e-12" in lines


# ============================================================================
# spectra
# ============================================================================
def write_spectrum(path, corner=40e6, low=1.0, density=21e-9, rows=None):
    frequency = np.logspace(3, 10, 351)
    response = low / np.sqrt(1 + (frequency / corner) ** 2)
    inoise = density * np.sqrt(1 + 1e5 / frequency)
    lines = [" frequency       onoise_spectrum inoise_spectrum"]
    lines += [f" {f:.8e} {i * h:.8e} {i:.8e}" for f, h, i in zip(frequency, response, inoise)][:rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_single_pole_corner_and_floor(tmp_path):
    frequency, onoise, inoise = read_spectrum(write_spectrum(tmp_path / "n.dat"))
    corner = corner_hz(frequency, onoise / inoise)
    assert corner == pytest.approx(40e6, rel=5e-3, abs=0)
    # the flicker term still adds 0.25 % at 40 MHz, where the band's lowest density lies
    floor = (21e-9) ** 2 * (1 + 1e5 / frequency[frequency <= corner].max())
    assert thermal_density(frequency, inoise, 1e6, corner) == pytest.approx(floor, rel=1e-6, abs=0)


@pytest.mark.parametrize("low, fails", [(0.981, False), (1.019, False), (0.979, True), (1.021, True)])
def test_low_frequency_follow_limit(tmp_path, low, fails):
    frequency, onoise, inoise = read_spectrum(write_spectrum(tmp_path / "n.dat", low=low))
    if fails:
        with pytest.raises(NoiseError, match="follows the noise source"):
            corner_hz(frequency, onoise / inoise)
    else:
        corner_hz(frequency, onoise / inoise)


def test_response_that_never_falls_fails(tmp_path):
    frequency, onoise, inoise = read_spectrum(write_spectrum(tmp_path / "n.dat", corner=1e12))
    with pytest.raises(NoiseError, match="never falls"):
        corner_hz(frequency, onoise / inoise)


def test_corner_under_half_the_clock_fails():
    frequency = np.logspace(3, 10, 351)
    with pytest.raises(NoiseError, match="under half the clock rate"):
        thermal_density(frequency, np.ones_like(frequency), 1e6, 0.99e6)


@pytest.mark.parametrize("values", [(3.0, 2.0), (2.0, 3.0)])
def test_floor_is_the_lowest_in_either_order(values):
    frequency = np.array([1e5, 2e6, 4e6, 5e7])
    inoise = np.array([9.0, *values, 0.5])
    assert thermal_density(frequency, inoise, 1e6, 1e7) == 4.0


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(NoiseError, match="no noise file"):
        read_spectrum(tmp_path / "nothere.dat")


def test_garbled_spectrum_fails():
    with pytest.raises(NoiseError, match="not finite"):
        read_spectrum(CASES / "noise_garbled.dat")


def test_spectrum_with_a_word_fails(tmp_path):
    path = write_spectrum(tmp_path / "n.dat")
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(NoiseError, match="line 6 is not numeric"):
        read_spectrum(path)


def test_spectrum_under_another_header_fails(tmp_path):
    path = write_spectrum(tmp_path / "n.dat")
    path.write_text(path.read_text().replace("inoise_spectrum", "inoise_total"))
    with pytest.raises(NoiseError, match="header"):
        read_spectrum(path)


@pytest.mark.parametrize("rows, fails", [(10, False), (9, True)])
def test_spectrum_row_count_limit(tmp_path, rows, fails):
    path = write_spectrum(tmp_path / "n.dat", rows=rows)
    if fails:
        with pytest.raises(NoiseError, match="fewer than 10"):
            read_spectrum(path)
    else:
        read_spectrum(path)


# ============================================================================
# operating point and command
# ============================================================================
@pytest.mark.parametrize("vocm, vod, fails", [(0.6049, 0.0, False), (0.6051, 0.0, True), (0.5949, 0.0, True),
                                              (0.6, 0.99e-3, False), (0.6, -1.01e-3, True)])
def test_operating_point_limits(vocm, vod, fails):
    figures = {"vocm_11": vocm, "vod_11": vod}
    if fails:
        with pytest.raises(NoiseError, match="network 11"):
            check_operating_point(figures, [11], 0.6)
    else:
        check_operating_point(figures, [11], 0.6)


def test_command_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert biquad_noise.main([]) == 1
    assert "FAIL SIGNOFF_HEADER" in capsys.readouterr().out


def test_command_with_a_missing_header_fails(monkeypatch, capsys, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert biquad_noise.main([]) == 1
    assert "no file" in capsys.readouterr().out
