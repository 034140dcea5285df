# ============================================================================
# cell.py                 Cell base and parameter checks
# ============================================================================
import math
import os
from pathlib import Path

import klayout.db as db

from matchcells.tech import GRID_NM, get_tech, nm
from matchcells.views import lef as lef_view
from matchcells.views import spice
from matchcells.views.gds import Canvas


# parameter checks
def check_number(name, value, minimum=None, maximum=None):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{name}={value!r} is not a number")
    if not math.isfinite(value):
        raise ValueError(f"{name}={value!r} is not a finite number")
    if minimum is not None and value < minimum:
        raise ValueError(f"{name}={value} is under its minimum {minimum}")
    if maximum is not None and value > maximum:
        raise ValueError(f"{name}={value} is over its maximum {maximum}")
    return value


def check_integer(name, value, minimum=None, maximum=None):
    if isinstance(value, bool) or not isinstance(value, int):
        raise ValueError(f"{name}={value!r} is not an integer")
    return check_number(name, value, minimum, maximum)


def show_um(value_um):
    """A length in um to the nm, without trailing zeros."""
    return f"{value_um:.3f}".rstrip("0").rstrip(".")


def name_tag(value_um):
    """A length in um as written in cell names, exact to the nm (1p115 for 1.115)."""
    return show_um(value_um).replace(".", "p")


def check_length(name, value_um, minimum_um, grid_nm=GRID_NM, maximum_um=None, bound="the kit minimum",
                 maximum_bound="the kit maximum"):
    """A length in um: at least minimum_um and on the grid; returns nm."""
    check_number(name, value_um)
    if value_um < minimum_um - 1e-9:
        raise ValueError(f"{name}={value_um}u is under {bound} {show_um(minimum_um)}u")
    if maximum_um is not None and value_um > maximum_um + 1e-9:
        raise ValueError(f"{name}={value_um}u is over {maximum_bound} {show_um(maximum_um)}u")
    value_nm = value_um * 1000
    if abs(value_nm - round(value_nm / grid_nm) * grid_nm) > 1e-6:
        raise ValueError(f"{name}={value_um}u is off the {grid_nm} nm grid")
    return int(round(value_nm))


def check_finger_width(name, value_um, minimum_um, maximum_um=None):
    """Kit PCells draw fingers under 0.3 um without contacts unless they sit on 10 nm."""
    value_nm = check_length(name, value_um, minimum_um, maximum_um=maximum_um)
    if value_nm < 300 and value_nm % 10:
        raise ValueError(f"{name}={value_um}u is under 0.3u and not a multiple of 10 nm")
    return value_nm


def check_choice(name, value, choices):
    if not isinstance(value, str) or value not in choices:
        raise ValueError(f"{name}={value!r} is not one of {sorted(choices)}")
    return value


def check_kit(kit):
    if not isinstance(kit, str):
        raise ValueError(f"kit={kit!r} is not a kit name")
    return get_tech(kit)


# views
class Cell:
    """A primitive or block: one description, every view."""

    generator = "matchcells"
    drawn = True
    lef_cover = False

    @property
    def name(self):
        raise NotImplementedError

    @property
    def ports(self):
        raise NotImplementedError

    def devices(self):
        raise NotImplementedError

    def draw(self, canvas):
        """Draw into canvas.top and return {port: (metal, box)}."""
        raise NotImplementedError

    @property
    def tech(self):
        return get_tech(getattr(self, "kit", "ihp-sg13g2"))

    def netlist(self):
        return spice.subcircuit(self.name, self.ports, self.devices(), self.generator)

    def layout(self):
        canvas = Canvas(self.tech, self.name)
        pins = self.draw(canvas)

        # drawing to the origin
        bounds = canvas.top.bbox()
        if bounds.empty():
            raise RuntimeError(f"{self.name}: nothing was drawn")
        corner = bounds.p1
        object.__setattr__(self, "_origin", (corner.x, corner.y))
        if corner.x % GRID_NM or corner.y % GRID_NM:
            raise RuntimeError(f"{self.name}: the drawing's lower left corner ({corner.x}, {corner.y}) nm "
                               f"is off the {GRID_NM} nm grid")
        if corner.x or corner.y:
            shift = db.Trans(-corner.x, -corner.y)
            canvas.top.transform(shift)
            pins = {port: (metal, box.transformed(shift)) for port, (metal, box) in pins.items()}

        # pins
        missing = [port for port in self.ports if port not in pins]
        if missing:
            raise RuntimeError(f"{self.name}: ports {missing} were not drawn")
        for port, (metal, box) in pins.items():
            canvas.label(metal, box, port)
        object.__setattr__(self, "_pins", pins)
        return canvas

    def lef(self, canvas=None):
        canvas = canvas or self.layout()
        return lef_view.abstract(canvas, self._pins, self.generator, cover=self.lef_cover)

    def write(self, build):
        """Write gds/, netlist/ and lef/ under build.

        The three views are first written to part files beside their targets, which
        they replace only when all three are complete. A failure before that point
        (a folder in place of a view included) removes the part files, leaves every
        earlier view as it was and raises the original error. A failure among the
        replacements leaves the views replaced before it new and the rest as they
        were. No view is ever deleted.
        """
        build = Path(build)
        netlist = self.netlist()
        canvas = self.layout()
        lef = self.lef(canvas)
        targets = [build / "gds" / f"{self.name}.gds", build / "netlist" / f"{self.name}.spice",
                   build / "lef" / f"{self.name}.lef"]
        staged = [target.with_name(f".part-{target.name}") for target in targets]
        try:
            for target in targets:
                target.parent.mkdir(parents=True, exist_ok=True)
                if target.is_dir():
                    raise IsADirectoryError(f"{target} is a folder and cannot take a view")
            canvas.write(staged[0])
            staged[1].write_text(netlist)
            staged[2].write_text(lef)
            for part, target in zip(staged, targets):
                os.replace(part, target)
        except BaseException as error:
            # A part file that cannot be removed is noted on the error instead of
            # raised, because the cleanup must neither stop early nor hide the cause.
            for part in staged:
                try:
                    part.unlink(missing_ok=True)
                except OSError as cleanup:
                    error.add_note(f"{part} was left behind ({cleanup.strerror or cleanup})")
            raise
        return build


def snap(value_nm):
    return int(round(value_nm / GRID_NM)) * GRID_NM


__all__ = ["Cell", "check_number", "check_integer", "check_length", "check_finger_width",
           "check_choice", "check_kit", "name_tag", "nm", "show_um", "snap"]
