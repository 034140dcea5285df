# ============================================================================
# tech.py                 SG13G2 layers, rules, PCells and models
# ============================================================================
import json
import os
import sys
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path
from xml.dom import minidom

KIT = "ihp-sg13g2"
PCELL_LIBRARY = "SG13_dev"
DBU_UM = 0.001
GRID_NM = 5

MOS_MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
CAP_MODEL = "cap_cmim"

# Unmatched logic is marked by a text on Exchange0.label (190/1), which no DRC or
# LVS deck of the kit and no Magic GDS input layer reads. TEXT (63/0) is not used,
# because LVS reads its well and substrate labels and Magic reads it as LVS text.
LOGIC_LAYER = ("Exchange0", "label")
LOGIC_TEXT  = "logic"


class KitError(RuntimeError):
    pass


def um(nm):
    return nm * DBU_UM


def nm(value_um):
    return int(round(value_um / DBU_UM))


def snap_up(value_nm, grid=GRID_NM):
    return -(-int(value_nm) // grid) * grid


@dataclass
class Tech:
    kit: str
    root: Path
    layers: dict = field(default_factory=dict)
    params: dict = field(default_factory=dict)

    @property
    def klayout_python(self):
        return self.root / "libs.tech" / "klayout" / "python"

    @property
    def models(self):
        return self.root / "libs.tech" / "ngspice" / "models"

    @property
    def osdi(self):
        return self.root / "libs.tech" / "ngspice" / "osdi"

    def layer(self, name, purpose="drawing"):
        key = f"{name}.{purpose}"
        if key not in self.layers:
            raise KitError(f"layer {key} is not in the kit's layer table")
        return self.layers[key]

    def rule(self, name):
        """A design-manual rule value in nm."""
        if name not in self.params:
            raise KitError(f"rule {name} is not in the kit's techParams")
        return nm(float(self.params[name]))

    def limit_um(self, name):
        """A PCell limit such as nmos_minW, in um."""
        return self.value(name) * 1e6

    def value(self, name):
        """A PCell table entry such as cmim_maxC or cmim_caspec, in SI units."""
        if name not in self.params:
            raise KitError(f"parameter {name} is not in the kit's techParams")
        try:
            return spice_number(self.params[name])
        except ValueError:
            raise KitError(f"parameter {name}={self.params[name]!r} in the kit's techParams is not a number") from None

    def pcell_library(self):
        load_pcells(self)
        import klayout.db as db
        library = db.Library.library_by_name(PCELL_LIBRARY)
        if library is None:
            raise KitError(f"PCell library {PCELL_LIBRARY} did not register from {self.klayout_python}")
        return library


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    text = str(text).strip()
    if text and text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def pdk_root():
    value = os.environ.get("PDK_ROOT")
    if not value:
        raise KitError("PDK_ROOT is not set; it must point at the folder that holds ihp-sg13g2")
    path = Path(value)
    if not path.is_dir():
        raise KitError(f"PDK_ROOT={path} is not a folder")
    return path


@lru_cache(maxsize=None)
def get_tech(kit=KIT):
    if kit != KIT:
        raise KitError(f"kit {kit!r} is not supported; matchcells draws on {KIT} only")
    root = pdk_root() / kit
    table = root / "libs.tech" / "klayout" / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"
    layer_file = root / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    for path in (root, table, layer_file):
        if not path.exists():
            raise KitError(f"kit file missing: {path}")

    with open(table) as handle:
        params = json.load(handle)["techParams"]

    layers = {}
    document = minidom.parse(str(layer_file))
    for entry in document.getElementsByTagName("properties"):
        names = entry.getElementsByTagName("name")
        sources = entry.getElementsByTagName("source")
        if not names or not sources or names[0].firstChild is None:
            continue
        layer, datatype = sources[0].firstChild.nodeValue.split("@")[0].split("/")
        layers[names[0].firstChild.nodeValue] = (int(layer), int(datatype))

    return Tech(kit=kit, root=root, layers=layers, params=params)


_loaded = set()


def load_pcells(tech):
    if tech.kit in _loaded:
        return
    base = tech.klayout_python
    api = base / "pycell4klayout-api" / "source" / "python"
    for path in (base, api):
        if not path.is_dir():
            raise KitError(f"kit folder missing: {path}")
        if str(path) not in sys.path:
            sys.path.insert(0, str(path))

    # The kit writes preprocessed PCell modules under fixed names in the temporary
    # folder and deletes them again, so parallel builds race; give each import its own.
    import contextlib
    import io
    import tempfile
    saved = tempfile.tempdir
    with tempfile.TemporaryDirectory(prefix="matchcells-pcells-") as private:
        tempfile.tempdir = private
        try:
            with contextlib.redirect_stdout(io.StringIO()):
                import sg13g2_pycell_lib  # noqa: F401
        finally:
            tempfile.tempdir = saved
    _loaded.add(tech.kit)
