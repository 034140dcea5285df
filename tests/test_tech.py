# ============================================================================
# test_tech.py            kit lookup, layers and rules
# ============================================================================
import pytest

from matchcells.primitives import CascodeMirror, CcPair, GuardRing
from matchcells.tech import KitError, get_tech


@pytest.fixture
def fresh_tech():
    get_tech.cache_clear()
    yield
    get_tech.cache_clear()


# unknown kit
def test_unknown_kit():
    with pytest.raises(KitError, match="'nokit'"):
        get_tech("nokit")


@pytest.mark.parametrize("primitive", [CcPair, CascodeMirror, GuardRing], ids=lambda cls: cls.__name__)
def test_cell_on_unknown_kit(primitive):
    with pytest.raises(KitError, match="'nokit'"):
        primitive(kit="nokit")


# PDK_ROOT
def test_empty_pdk_root(monkeypatch, tmp_path, fresh_tech):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError) as error:
        get_tech()
    assert str(tmp_path / "ihp-sg13g2") in str(error.value)


def test_pdk_root_unset(monkeypatch, fresh_tech):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        get_tech()


def test_pdk_root_is_file(monkeypatch, tmp_path, fresh_tech):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "file"))
    (tmp_path / "file").write_text("")
    with pytest.raises(KitError, match="not a folder"):
        get_tech()


# layers and rules
@pytest.mark.parametrize("name, purpose, number", [
    ("Activ",     "drawing", (1, 0)),
    ("GatPoly",   "drawing", (5, 0)),
    ("Metal1",    "drawing", (8, 0)),
    ("Metal1",    "pin",     (8, 2)),
    ("Metal1",    "text",    (8, 25)),
    ("MIM",       "drawing", (36, 0)),
    ("TopMetal1", "drawing", (126, 0)),
])
def test_layer(tech, name, purpose, number):
    assert tech.layer(name, purpose) == number


def test_rule(tech):
    assert tech.rule("M1_a") == 160


def test_unknown_layer_and_rule(tech):
    with pytest.raises(KitError, match="Metal9"):
        tech.layer("Metal9")
    with pytest.raises(KitError, match="M9_a"):
        tech.rule("M9_a")
