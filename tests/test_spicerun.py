# ============================================================================
# test_spicerun.py        batch runs and figure parsing
# ============================================================================
import pytest

from matchcells import spicerun
from matchcells.spicerun import SpiceError, figures, run

DECK = """spicerun test
V1 a 0 1
R1 a 0 1k
.tran 1n 10n
.meas tran current find i(V1) at=5n
.end
"""


def fake(tmp_path, script):
    path = tmp_path / "ngspice"
    path.write_text(f"#!/bin/sh\n{script}\n")
    path.chmod(0o755)
    return str(path)


# runs
def test_real_run_prints_figure():
    result = run(DECK)
    assert figures(result.output, ["current"])["current"] == pytest.approx(-1e-3)
    assert result.cpu_s >= 0


@pytest.mark.parametrize("script, words", [
    ("exit 3", "exited with 3"),
    ("sleep 5", "ran past 1 s"),
], ids=["exit", "timeout"])
def test_failed_runs(tmp_path, script, words):
    with pytest.raises(SpiceError, match=words):
        run(DECK, timeout=1, ngspice=fake(tmp_path, script))


def test_strict_error_line(tmp_path):
    ngspice = fake(tmp_path, 'echo "Error: unknown subckt"; exit 0')
    run(DECK, ngspice=ngspice)
    with pytest.raises(SpiceError, match="unknown subckt"):
        run(DECK, ngspice=ngspice, strict=True)


def test_missing_pieces(tmp_path):
    with pytest.raises(SpiceError, match="not found"):
        run(DECK, ngspice=str(tmp_path / "ngspice"))
    with pytest.raises(SpiceError, match="set-up file"):
        run(DECK, spiceinit=tmp_path / ".spiceinit")
    with pytest.raises(SpiceError, match="wrote no out.txt"):
        run(DECK, outputs=["out.txt"])


def test_files_written_beside_deck(tmp_path):
    ngspice = fake(tmp_path, 'cat part.txt > out.txt')
    result = run(DECK, files={"part.txt": "hello"}, outputs=["out.txt"], ngspice=ngspice)
    assert result.files["out.txt"] == "hello"


# figures
@pytest.mark.parametrize("output, words", [
    ("gain = 1\n", "missing"),
    ("gain = 1\nphase = 2\nphase = 3\n", "twice"),
    ("gain = abc\nphase = 2\n", "unparsed"),
    ("gain = nan\nphase = 2\n", "not finite"),
    ("gain = 1\nphase = 2\nError: singular matrix\n", "singular matrix"),
])
def test_figures_reject(output, words):
    with pytest.raises(SpiceError, match=words):
        figures(output, ["gain", "phase"])


def test_figures_ignore_others():
    assert figures("reference value 3\ngain = 2.5e+01 at= 1e-06\nphase = -1\n", ["gain", "phase"]) == \
        {"gain": 25.0, "phase": -1.0}


def test_spiceinit_is_the_benches_one():
    assert spicerun.SPICEINIT.name == ".spiceinit" and spicerun.SPICEINIT.parent.name == "benches"
