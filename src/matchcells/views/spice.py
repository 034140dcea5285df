# ============================================================================
# spice.py                SPICE subcircuit writer
# ============================================================================
GENERATED = "* Written by matchcells ({generator}); rebuild with make views, do not edit."


def mos_line(name, drain, gate, source, bulk, model, w_um, l_um, fingers):
    return f"X{name} {drain} {gate} {source} {bulk} {model} w={w_um:g}u l={l_um:g}u ng={fingers}"


def subcircuit(name, ports, lines, generator):
    text = [GENERATED.format(generator=generator), f".subckt {name} {' '.join(ports)}"]
    text += lines
    text += [f".ends {name}", ""]
    return "\n".join(text)


def read_ports(text):
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            return words[2:]
    raise ValueError("no .subckt line in the netlist")
