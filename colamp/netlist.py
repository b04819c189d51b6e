import re
from pathlib import Path

from colamp import ColampError

CELL = "colamp_integrator"
SC_CELL = "colamp_sccaps"
NUMBER = re.compile(r"^([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?$", re.IGNORECASE)
SCALE = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
         "g": 1e9, "t": 1e12}

# Nets that join each plate of C1 and C2 in their own range. In the low range the range switches
# join c2t to the bus and c2b to out, so every coupling across that pair adds to C2.
C1_PLATES = ({"bus"}, {"out"})
C2_PLATES = ({"bus", "c2t"}, {"out", "c2b"})

# OTA2's inverting input and the SC output, pins of the SC amplifier's capacitors
SUMMING = "inn"
SC_OUTPUT = "out"


class NetlistError(ColampError):
    pass


def spice_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SCALE[match.group(2).lower() if match.group(2) else None]


def _lines(text):
    """Lines of a SPICE file with continuations joined and comments dropped."""
    joined = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line.strip())
    return joined


def _across(nodes, plates):
    first, second = plates
    a, b = nodes
    return (a in first and b in second) or (a in second and b in first)


def subcircuit(path, cell):
    """Pins and element lines of one subcircuit of a SPICE file, each line as its words."""
    try:
        text = Path(path).read_text(encoding="ascii", errors="strict")
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"{path}: cannot read the netlist ({error})") from None

    pins, body, inside = None, [], False
    for line in _lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            pins = [word for word in words[2:] if "=" not in word]
            inside = True
            continue
        if inside and words[0].lower() == ".ends":
            break
        if inside:
            body.append(words)
    else:
        if not inside:
            raise NetlistError(f"{path}: no subcircuit {cell}")
        raise NetlistError(f"{path}: {cell} has no .ends")
    return pins, body


def capacitors(path, body, area_f_per_um2, edge_f_per_um):
    """(name, nodes, farads) of every capacitor of a subcircuit's lines.

    MIM units count at the given area and edge density, plain capacitors at their value.
    """
    if area_f_per_um2 <= 0 or edge_f_per_um < 0:
        raise NetlistError("the MIM area density must be positive and its edge density not negative")
    found = []
    for words in body:
        name = words[0].lower()
        if name.startswith("x") and len(words) >= 4 and words[3] == "cap_cmim":
            values = dict(word.split("=", 1) for word in words[4:] if "=" in word)
            if "w" not in values or "l" not in values:
                raise NetlistError(f"{path}: {words[0]} has no w or l")
            width = spice_number(values["w"]) * 1e6
            length = spice_number(values["l"]) * 1e6
            value = area_f_per_um2 * width * length + edge_f_per_um * 2 * (width + length)
        elif name.startswith("c") and len(words) >= 4:
            value = spice_number(words[3])
        else:
            continue
        found.append((words[0], (words[1], words[2]), value))
    return found


def integration_caps(path, area_f_per_um2, edge_f_per_um):
    """C1 and C2 of the integrator as the simulated netlist has them, in farads.

    MIM units count at the corner's area and edge density. Capacitors that extraction adds
    between the plates count too, so an extracted core is held to its own capacitance.
    """
    _, body = subcircuit(path, CELL)
    c1 = c2 = 0.0
    units = 0
    for name, nodes, value in capacitors(path, body, area_f_per_um2, edge_f_per_um):
        if _across(nodes, C1_PLATES):
            c1 += value
            units += name.lower().startswith("x")
        elif _across(nodes, C2_PLATES):
            c2 += value
            units += name.lower().startswith("x")
    if c1 <= 0 or c2 <= 0 or units == 0:
        raise NetlistError(f"{path}: found no C1 or no C2 in {CELL}")
    return c1, c2


def summing_caps(path, area_f_per_um2, edge_f_per_um):
    """C4 and the capacitance on OTA2's summing node as the SC amplifier's netlist has them, in farads.

    Both nets are pins of the cell, so an extracted cell that renames its inner nets counts the
    same. C4 is every capacitor across the summing node and the output, extracted plate coupling
    included. The summing node's capacitance is every capacitor with one end on it, to any other
    net. OTA2's gate is a separate cell and is not in it.
    """
    pins, body = subcircuit(path, SC_CELL)
    if SUMMING not in pins or SC_OUTPUT not in pins:
        raise NetlistError(f"{path}: {SC_CELL} has no pin {SUMMING} or no pin {SC_OUTPUT}")
    feedback = summing = 0.0
    units = 0
    for name, nodes, value in capacitors(path, body, area_f_per_um2, edge_f_per_um):
        if SUMMING not in nodes or nodes[0] == nodes[1]:
            continue
        summing += value
        if _across(nodes, ({SUMMING}, {SC_OUTPUT})):
            feedback += value
            units += name.lower().startswith("x")
    if feedback <= 0 or units == 0:
        raise NetlistError(f"{path}: found no C4 in {SC_CELL}")
    return feedback, summing
