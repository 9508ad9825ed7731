# ---------------------------------------------------------------------------
# junctions.py   Junction areas of extracted transistors against the drawing
# ---------------------------------------------------------------------------

import collections
import math

# The kit's generator centres the diffusion contacts 0.145 um from the gate and extends the diffusion
# 0.29 um beyond an end gate. A strip between two gates is thus 0.29 um wide and shared by two
# fingers, so a finger's terminal holds 0.145 W or 0.29 W of area and W + 0.29 or 2 (W + 0.29) of
# perimeter (Magic counts the gate edges). Shared by width, every finger on a node holds the node's
# mean, which lies within those bounds over the widths on the node.
STRIP_UM = 0.29
AREA_PER_WIDTH_UM = (0.5 * STRIP_UM, STRIP_UM)

# Magic and the extraction script write 5 to 6 significant digits
TOLERANCE = 1e-3

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}

Transistor = collections.namedtuple("Transistor", "name drain source model width count ad as_ pd ps")


def spice_number(text):
    """Value of a SPICE number such as 0.145, 2.7427k or 3e-3."""
    if text and text[-1].lower() in SUFFIXES and text[:-1]:
        value = float(text[:-1]) * SUFFIXES[text[-1].lower()]
    else:
        value = float(text)
    if not math.isfinite(value):
        raise ValueError(f"not a finite number: {text!r}")
    return value


def read_transistors(path):
    """Every MOS transistor of an extracted netlist, as instances of a kit fet subcircuit.

    A missing file, a transistor without w, ad, as, pd or ps, a value that is not a number, or a
    netlist without any transistor raises an error.
    """
    with open(path) as stream:
        text = stream.read()

    # continuation lines
    statements = []
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("+") and statements:
            statements[-1] = (statements[-1][0], statements[-1][1] + " " + line[1:])
        else:
            statements.append((number, line))

    transistors = []
    for number, line in statements:
        words = line.split()
        if not words or words[0][0] not in "Xx" or not any("fet" in word for word in words[1:]):
            continue
        if len(words) < 6 or "fet" not in words[5]:
            raise ValueError(f"{path}:{number}: transistor line without four nodes and a model")
        params = {}
        for word in words[6:]:
            key, equals, value = word.partition("=")
            if equals:
                params[key.lower()] = value
        try:
            values = {key: spice_number(params[key]) for key in ("w", "ad", "as", "pd", "ps")}
            count = spice_number(params.get("m", "1"))
        except KeyError as error:
            raise ValueError(f"{path}:{number}: transistor without {error.args[0]}") from None
        except ValueError as error:
            raise ValueError(f"{path}:{number}: {error}") from None
        if values["w"] <= 0 or count < 1:
            raise ValueError(f"{path}:{number}: width or count out of place")
        transistors.append(Transistor(words[0], words[1], words[3], words[5], values["w"], count,
                                      values["ad"], values["as"], values["pd"], values["ps"]))
    if not transistors:
        raise ValueError(f"{path}: no transistor")
    return transistors


def diffusion(model):
    """n or p diffusion of a kit fet, from its model name."""
    return "p" if "pfet" in model else "n"


def terminals(transistor):
    """Drain and source of a transistor as (node, diffusion, area, perimeter) per finger."""
    kind = diffusion(transistor.model)
    return [(transistor.drain, kind, transistor.ad, transistor.pd),
            (transistor.source, kind, transistor.as_, transistor.ps)]


def node_totals(transistors):
    """Junction area, perimeter and width of every node and diffusion, summed over all fingers."""
    totals = collections.defaultdict(lambda: [0.0, 0.0, 0.0])
    for transistor in transistors:
        for node, kind, area, perimeter in terminals(transistor):
            total = totals[(node, kind)]
            total[0] += area * transistor.count
            total[1] += perimeter * transistor.count
            total[2] += transistor.width * transistor.count
    return {key: tuple(value) for key, value in totals.items()}


def junction_violations(transistors):
    """One message for every drain or source whose area or perimeter per finger lies outside what
    the drawing allows; an empty list when every terminal fits."""
    widths = collections.defaultdict(list)
    for transistor in transistors:
        for node, kind, _, _ in terminals(transistor):
            widths[(node, kind)].append(transistor.width)

    low_area, high_area = AREA_PER_WIDTH_UM
    messages = []
    for transistor in transistors:
        width = transistor.width
        for (node, kind, area, perimeter), label in zip(terminals(transistor), ("drain", "source")):
            low_perimeter = 1 + STRIP_UM / max(widths[(node, kind)])
            high_perimeter = 2 * (1 + STRIP_UM / min(widths[(node, kind)]))
            checks = [("area", area / width, low_area, high_area),
                      ("perimeter", perimeter / width, low_perimeter, high_perimeter)]
            for quantity, ratio, low, high in checks:
                if not low * (1 - TOLERANCE) <= ratio <= high * (1 + TOLERANCE):
                    messages.append(f"{transistor.name} {label} {node}: {quantity} per width "
                                    f"{ratio:.4g} um outside {low:.4g} to {high:.4g} um")
    return messages
