"""The bit cell netlist: its six factor devices, and copies with their flavours set."""
import re
from pathlib import Path

CELL = "jervale_bitcell"
PORTS = ["WWL", "RWL", "WBL", "WBLB", "RBL", "VDD", "VSS"]
FACTORS = ["XMNL", "XMNR", "XMAL", "XMAR", "XMRD", "XMRA"]
HIGH = "sky130_fd_pr__nfet_01v8"
NOMINAL = "sky130_fd_pr__nfet_01v8_lvt"
FLAVOURS = {HIGH: 1, NOMINAL: 0}

_MODEL = re.compile(r"(?<![\w.])(sky130_fd_pr__nfet_01v8(?:_lvt)?)(?![\w.])", re.I)


class NetlistError(Exception):
    pass


def _logical_lines(text):
    """[joined text, physical line indices] for each card, comments dropped."""
    cards = []
    for index, line in enumerate(text.splitlines()):
        body = line.split("$")[0].rstrip()
        if not body.strip() or body.lstrip().startswith("*"):
            continue
        if body.lstrip().startswith("+"):
            if not cards:
                raise NetlistError(f"line {index + 1}: continuation with nothing to continue")
            cards[-1][0] += " " + body.lstrip()[1:]
            cards[-1][1].append(index)
        else:
            cards.append([body.strip(), [index]])
    return cards


def read(path):
    """Return (text, {device: (line index, model)}) for a bit cell netlist, or raise NetlistError."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such file")
    text = path.read_text()
    cards = _logical_lines(text)

    headers = [words for card, _ in cards if (words := card.split())[0].lower() == ".subckt"]
    if len(headers) != 1:
        raise NetlistError(f"{path}: {len(headers)} .subckt cards, expected exactly one")
    name, ports = headers[0][1], [word for word in headers[0][2:] if "=" not in word]
    if name.lower() != CELL or [port.upper() for port in ports] != PORTS:
        raise NetlistError(f"{path}: subcircuit is '{name} {' '.join(ports)}', expected '{CELL} {' '.join(PORTS)}'")
    if not any(card.split()[0].lower() == ".ends" for card, _ in cards):
        raise NetlistError(f"{path}: no .ends")

    found = {}
    lines = text.splitlines()
    for card, indices in cards:
        words = card.split()
        if words[0].upper() not in FACTORS:
            continue
        if words[0].upper() in found:
            raise NetlistError(f"{path}: device {words[0]} appears twice")
        models = [word for word in words[1:] if _MODEL.fullmatch(word)]
        if len(words) < 6 or len(models) != 1 or words[5] != models[0]:
            raise NetlistError(f"{path}: device {words[0]} is not an instance of {HIGH} or {NOMINAL}")
        index = next(index for index in indices if _MODEL.search(lines[index].split("$")[0]))
        found[words[0].upper()] = (index, models[0].lower())

    missing = [device for device in FACTORS if device not in found]
    if missing:
        raise NetlistError(f"{path}: factor device {', '.join(missing)} not found")
    return text, found


def assignment(devices):
    """Flavours (1 high threshold, 0 nominal) in factor order."""
    return tuple(FLAVOURS[devices[device][1]] for device in FACTORS)


def with_flavours(text, devices, flavours):
    """The netlist text with the six model names set, every other character unchanged."""
    if len(flavours) != len(FACTORS) or any(level not in (0, 1) for level in flavours):
        raise ValueError(f"flavours must be six 0 or 1 values, got {flavours}")
    lines = text.splitlines(keepends=True)
    for device, level in zip(FACTORS, flavours):
        index, _ = devices[device]
        model = HIGH if level else NOMINAL
        line, count = _MODEL.subn(model, lines[index], count=1)
        if count != 1:
            raise NetlistError(f"device {device}: model name not found on line {index + 1}")
        lines[index] = line
    return "".join(lines)


def describe(flavours):
    return " ".join(f"{device[1:]}={'hvt' if level else 'lvt'}" for device, level in zip(FACTORS, flavours))
