# ============================================================================
# switches.py             switch devices and their half-width dummies
# ============================================================================
from matchcells.checks.layout import CENTROID_LIMIT_NM, SUPPLIES, Line, bbox, centroid, is_dummy, is_shorted


def _barred(name):
    return len(name) > 1 and name.endswith("B") and not name.startswith("$")


def opposite_phase(main_gate, dummy_gate):
    """True if a dummy gated by dummy_gate can take the phase opposite to main_gate.

    It must be another net and no supply. Where either net is named in the X and XB
    style, the two must be each other's complement by name.
    """
    if dummy_gate == main_gate or dummy_gate in SUPPLIES:
        return False
    if dummy_gate == main_gate + "B" or main_gate == dummy_gate + "B":
        return True
    return not (_barred(main_gate) or _barred(dummy_gate))


def _devices(units, places, label):
    """Units of one kind, length, ring, label and diffusion island joined into devices."""
    found = {}
    for unit in units:
        found.setdefault((unit.kind, unit.size[1], places.get(id(unit)), label(unit), unit.island), []).append(unit)
    return list(found.values())


def _width_nm(device):
    return sum(int(round(unit.size[0] * 1000)) for unit in device)


def switches(units, places):
    """Switches as (main device, dummy devices), and the shorted devices that belong to none.

    A shorted device joins the nearest device along its row, in its own ring, that has
    the shorted net as one end.
    """
    mos = [unit for unit in units if unit.kind != "cap" and not is_dummy(unit)]
    shorted = _devices([unit for unit in mos if is_shorted(unit)], places, lambda unit: unit.key)
    through = _devices([unit for unit in mos if len(unit.key[1]) == 2], places, lambda unit: unit.key[1])

    attached = {}
    strays = []
    for dummy in shorted:
        net = next(iter(dummy[0].key[1]))
        box = bbox(dummy)
        x = centroid(dummy)[0]
        near = [index for index, main in enumerate(through)
                if main[0].kind == dummy[0].kind and places.get(id(main[0])) == places.get(id(dummy[0]))
                and net in main[0].key[1] and bbox(main).bottom < box.top and box.bottom < bbox(main).top]
        if not near:
            strays.append(dummy)
            continue
        nearest = min(near, key=lambda index: (abs(centroid(through[index])[0] - x), index))
        attached.setdefault(nearest, []).append(dummy)
    return [(through[index], attached[index]) for index in sorted(attached)], strays


def _device_text(device, dbu, net_text):
    unit = device[0]
    x, y = centroid(device)
    return (f"{unit.kind} W={_width_nm(device) / 1000:g} L={unit.size[1]:g} {net_text} "
            f"at ({float(x) * dbu:g}, {float(y) * dbu:g})")


def check_switch(main, dummies, dbu):
    """One line on a switch: a half-width dummy of the opposite phase on each side."""
    gates = sorted({unit.key[0] for unit in main})
    ends = sorted(main[0].key[1])
    width = _width_nm(main)
    length = main[0].size[1]
    axis = centroid(main)[0]

    found = []
    faults = []
    if len(gates) > 1:
        faults.append(f"fingers on {len(gates)} gate nets")
    sides = []
    for net in ends:
        on_net = [dummy for dummy in dummies if net in dummy[0].key[1]]
        if not on_net:
            faults.append(f"no dummy on {net}")
        elif len(on_net) > 1:
            faults.append(f"{len(on_net)} dummies on {net}")
        for dummy in on_net:
            gate = dummy[0].key[0]
            side = "left" if centroid(dummy)[0] < axis else "right"
            sides.append(side)
            found.append(f"{gate}/{net} W={_width_nm(dummy) / 1000:g} {side}")
            if 2 * _width_nm(dummy) != width:
                faults.append(f"dummy on {net} W={_width_nm(dummy) / 1000:g} is not half of W={width / 1000:g}")
            if dummy[0].size[1] != length:
                faults.append(f"dummy on {net} L={dummy[0].size[1]:g} is not the main L={length:g}")
            if len(gates) == 1 and not opposite_phase(gates[0], gate):
                reason = "the main device's own phase" if gate == gates[0] else f"not the complement of {gates[0]}"
                faults.append(f"dummy on {net} gate {gate} is {reason}")
    if len(sides) == 2 and sides[0] == sides[1]:
        faults.append(f"both dummies {sides[0]} of the main device")

    text = _device_text(main, dbu, f"{','.join(gates)}/{','.join(ends)}") + ": "
    text += f"dummies {', '.join(found)}" if found else "no dummies"
    if all(any(net in dummy[0].key[1] for dummy in dummies) for net in ends):
        offset = abs(centroid([unit for dummy in dummies for unit in dummy])[0] - axis) * dbu * 1000
        text += f", centroid offset {float(offset):.1f} nm (limit {CENTROID_LIMIT_NM} nm)"
        if offset > CENTROID_LIMIT_NM:
            faults.append("dummies off the main device's axis")
    if faults:
        text += ": " + ", ".join(faults)
    return Line("switch", text, not faults)


def stray_line(device, dbu):
    unit = device[0]
    text = _device_text(device, dbu, f"{unit.key[0]}/{next(iter(unit.key[1]))}")
    return Line("switch", f"{text}: source and drain shorted, in no switch", False)
