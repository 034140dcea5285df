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


def read_nets(text):
    """Net names on the device and instance lines of the first subcircuit."""
    return set(_nodes(_first_body(text)))


def read_instances(text):
    """(instance, subcircuit) of every X line of the first subcircuit, in capitals."""
    found = []
    for words in _first_body(text):
        if words[0][0].upper() == "X":
            end = next((index for index, word in enumerate(words) if "=" in word), len(words))
            found.append((words[0].upper(), words[end - 1].upper()))
    return found


def read_bodies(text):
    """{subcircuit: (ports, nets)} of every subcircuit in the text, names in capitals."""
    found = {}
    chunk = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            chunk = [line]
        elif chunk:
            chunk.append(line)
            if words and words[0].lower().startswith(".ends"):
                body = "\n".join(chunk)
                name = chunk[0].split()[1].upper()
                found[name] = ({port.upper() for port in read_ports(body)}, {net.upper() for net in read_nets(body)})
                chunk = []
    return found


def _first_body(text):
    lines, inside, current = [], False, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        card = words[0].lower()
        if not inside:
            inside = card == ".subckt"
            continue
        if card.startswith("+"):
            if current is not None:
                current += [word for word in [words[0][1:], *words[1:]] if word]
            continue
        if card.startswith(".ends"):
            break
        if card == ".subckt":
            raise ValueError("a .subckt inside the first subcircuit")
        current = None
        if not card.startswith("."):
            current = words
            lines.append(current)
    else:
        raise ValueError("the first subcircuit has no .ends" if inside else "no .subckt line in the netlist")
    return lines


def _nodes(lines):
    nets = []
    for words in lines:
        letter = words[0][0].upper()

        # nodes run up to the model or subcircuit name, which stands before the parameters
        if letter in "XMQ":
            end = next((index for index, word in enumerate(words) if "=" in word), len(words))
            nodes = words[1:end - 1]
        elif letter in "EG":
            nodes = words[1:5]
        else:
            nodes = words[1:3]
        nets += nodes
    return nets
