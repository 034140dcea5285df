# ============================================================================
# test_ota_range.py       output-range sweep logic
# ============================================================================
import pytest

from matchcells.characterise.benches import ChecksError, Run
from matchcells.characterise.ota_range import Point, lowest, sweep

OTA = object()


def fake(gains):
    def runner(bench, corner, names, ota=None, params=None):
        high, low = gains[round(params["vhigh"], 3)]
        return Run({"gain_high_db": high, "gain_low_db": low}, 2.0)
    return runner


def test_points_cover_both_signs_in_order():
    points = sweep("slow", (0.1, 0.4), OTA, fake({0.1: (70.0, 71.0), 0.4: (60.0, 61.0)}))
    assert [point.differential_v for point in points] == [-0.4, -0.1, 0.1, 0.4]
    assert [point.gain_db for point in points] == [61.0, 71.0, 70.0, 60.0]
    assert points[-1].outp_v == pytest.approx(0.8) and points[-1].outm_v == pytest.approx(0.4)
    assert points[0].outp_v == pytest.approx(0.4) and points[0].outm_v == pytest.approx(0.8)


@pytest.mark.parametrize("first, second", [(54.9, 55.1), (55.1, 54.9)])
def test_lowest_in_both_orders(first, second):
    points = [Point(0.4, 0.8, 0.4, first, 1.0), Point(-0.4, 0.4, 0.8, second, 1.0)]
    assert lowest(points).gain_db == 54.9


def test_missing_figure_fails():
    def runner(bench, corner, names, ota=None, params=None):
        return Run({"gain_high_db": 70.0}, 1.0)

    with pytest.raises(ChecksError, match="gain_low_db"):
        sweep("slow", (0.4,), OTA, runner)


@pytest.mark.parametrize("corner, levels, words", [
    ("nocorner", (0.4,), "corner 'nocorner'"),
    ("slow", (), "no output level"),
])
def test_bad_requests(corner, levels, words):
    with pytest.raises(ChecksError, match=words):
        sweep(corner, levels, OTA, fake({}))


def test_lowest_of_nothing():
    with pytest.raises(ChecksError):
        lowest([])
