# ============================================================================
# test_first_samples.py   short offset row held to the full row's first samples
# ============================================================================
import pytest

from matchcells.characterise import first_samples
from matchcells.characterise.benches import ChecksError, read_values

HEADER = "row,where,value,unit,netlist\n"


def rows(short=(0.5, -1.25, 0.75, 0.125), full=(0.5, -1.25, 0.75, 0.125, 2.0, -0.5), corner="tt"):
    lines = [f"offset_samples,{corner} sample {k},{value},mV,rc" for k, value in enumerate(full, start=1)]
    lines += [f"offset_first_samples,{corner} sample {k},{value},mV,rc" for k, value in enumerate(short, start=1)]
    lines += ["dc_gain,tt,78.7,dB,rc"]
    return HEADER + "\n".join(lines) + "\n"


def check(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return first_samples.compare(read_values(path))


def test_first_four_agree(tmp_path):
    lines = check(tmp_path, rows())
    assert lines[-1] == "offset_first_samples holds samples 1 to 4 of the 6 of offset_samples"


@pytest.mark.parametrize("short, words", [
    ((0.5, -1.25, 0.75, 0.126), "sample 4: offset_first_samples reads 0.126 mV"),
    ((0.5, -1.25, 0.75), "holds samples \\[1, 2, 3\\], not 1 to 4"),
    ((0.5, -1.25, 0.75, 0.125, 2.0), "holds samples \\[1, 2, 3, 4, 5\\], not 1 to 4"),
])
def test_short_row_mistakes_fail(tmp_path, short, words):
    with pytest.raises(ChecksError, match=words):
        check(tmp_path, rows(short=short))


def test_later_samples_swapped_into_the_short_row_fail(tmp_path):
    with pytest.raises(ChecksError, match="sample 1"):
        check(tmp_path, rows(short=(2.0, -0.5, 0.75, 0.125)))


def test_full_row_without_later_samples_fails(tmp_path):
    with pytest.raises(ChecksError, match="no sample after the first 4"):
        check(tmp_path, rows(full=(0.5, -1.25, 0.75, 0.125)))


def test_missing_rows_fail(tmp_path):
    with pytest.raises(ChecksError, match="no samples of offset_first_samples"):
        check(tmp_path, HEADER + "offset_samples,tt sample 1,0.5,mV,rc\n")
    with pytest.raises(ChecksError, match="no samples of offset_samples"):
        check(tmp_path, HEADER + "offset_first_samples,tt sample 1,0.5,mV,rc\n")


@pytest.mark.parametrize("text, words", [
    (HEADER + "offset_first_samples,tt,0.5,mV,rc\n", "is not a sample of a corner"),
    (HEADER + "offset_first_samples,tt sample 1,0.5,mV,rc\noffset_first_samples,tt sample 1,0.5,mV,rc\n",
     "listed twice"),
    (HEADER + "offset_first_samples,tt sample 1,half,mV,rc\n", "is not a number"),
])
def test_garbled_values_fail(tmp_path, text, words):
    with pytest.raises(ChecksError, match=words):
        check(tmp_path, text)


def test_two_corners_fail(tmp_path):
    text = rows() + "offset_first_samples,slow sample 1,0.5,mV,rc\n"
    with pytest.raises(ChecksError, match="one corner was expected"):
        check(tmp_path, text)


def test_missing_file_fails(tmp_path, capsys):
    assert first_samples.main(["--values", str(tmp_path / "none.csv")]) == 1
    assert "FAIL cannot read" in capsys.readouterr().out
