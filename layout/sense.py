"""Draws jervale_sense, the StrongARM sense amplifier with its output latch."""

import re
import sys
from collections import defaultdict, namedtuple
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
import precharge  # noqa: E402
from tech import (BOUNDARY, CONTACT, DIFF, FLAVOURS, IMPLANT_ENCLOSURE, LI, LICON, LVTN, LVTN_ENCLOSURE, MCON, MET1,
                  MET2, NPC, NSDM, NWELL, POLY, POLY_ENDCAP, PSDM, VIA, Drawing, snap, tap, write_tile)

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / "jervale_sense.spice"

# The input pair is a 2 x 2 quad with a dummy at each end of its rows, 6.7 um across, so the tile
# spans two column pitches.
WIDTH = 7.2
CENTRE = WIDTH / 2

# Rows from the bottom up. A chain is one diffusion strip, written as nets between gates, a gate as
# (device, gate net). "DUMMY" is a gate with source, drain and gate on VSS, which LVS drops.
# A device split into fingers appears once a finger, and every finger gets W / fingers.
FINGERS = {"XMIL": 2, "XMIR": 2, "XMR5": 2}
# A tap within a row. The output NMOS row sits between two n-well bands, so in a row of tiles no
# other substrate tap is within the 15 um that latch-up allows (Magic's LU.2).
ROW_TAP = ["TAP"]
ROWS = [
    [["Q", ("XMQP2", "QIB", "up"), "VDD", ("XMAP2", "QIB", "up"), "QI"],
     ["QIB", ("XMBP2", "QI", "up"), "VDD"]],
    [["Q", ("XMQN1", "QIB"), "QQ", ("XMQN2", "OUTL"), "VSS"], ROW_TAP,
     ["QI", ("XMAN1", "QIB"), "QA", ("XMAN2", "OUTL"), "VSS", ("XMBN2", "OUTR"), "QB", ("XMBN1", "QI"), "QIB"],
     ["VSS", ("XMCN", "OUTR"), "VSS"]],
    [["Q", ("XMQP1", "OUTL"), "VDD"], ["QI", ("XMAP1", "OUTL"), "VDD", ("XMBP1", "OUTR"), "QIB"],
     ["VDD", ("XMCP", "OUTR"), "VDD"]],
    [["DL", ("XMR3", "SAE"), "VDD", ("XMR1", "SAE"), "OUTL", ("XMPL", "OUTR", "up"), "VDD", ("XMR5", "SAE"), "TAIL",
      ("XMR5", "SAE"), "VDD", ("XMPR", "OUTL", "up"), "OUTR", ("XMR2", "SAE"), "VDD", ("XMR4", "SAE"), "DR"]],
    [["OUTL", ("XMNL", "OUTR"), "DL"], ["TAIL", ("XMT", "SAE"), "VSS"], ["DR", ("XMNR", "OUTL"), "OUTR"]],
    [["VSS", ("DUMMY", "VSS"), "VSS"], ["DR", ("XMIR", "VREF", "up"), "TAIL", ("XMIL", "RBL"), "DL"],
     ["VSS", ("DUMMY", "VSS"), "VSS"]],
    [["VSS", ("DUMMY", "VSS"), "VSS"], ["DL", ("XMIL", "RBL"), "TAIL", ("XMIR", "VREF"), "DR"],
     ["VSS", ("DUMMY", "VSS"), "VSS"]],
]
DUMMY = (1.25, 1.0, "nfet_01v8")

# met2 trunks: fixed by the tile above, and mirrored pairs about the centre line, which keep the
# two halves of the amplifier alike
FIXED = {"RBL": precharge.RBL_X, "VDD": precharge.VDD_X, "VSS": precharge.VSS_X}
MIRRORED = {"DL": 3.3, "OUTL": 2.9, "QI": 1.0}
PARTNER = {"DL": "DR", "OUTL": "OUTR", "QI": "QIB"}
for left, right in list(PARTNER.items()):
    PARTNER[right] = left
    MIRRORED[right] = snap(WIDTH - MIRRORED[left])
# Q leaves at the bottom edge, clear of the RBL, VDD and VSS lines at the top of a tile stacked
# under this one, whether the stacked tile sits straight under it or one pitch aside.
MIRRORED["Q"] = 1.4
BOTTOM = {"Q"}
# VSS gets a second line mirroring its fixed one, so that the trunks between them see alike
# neighbours, and other trunks keep out of that band.
SHIELD = ("VSS", snap(WIDTH - FIXED["VSS"]))
BAND = 1.4
# SAE gets mirrored lines too, so that each of its stubs crosses the band whole. TAIL runs from
# the pair up to its reset row, where a second line left SAE no room, so it has one.
TWIN = {"SAE"}
# VREF keeps to the far side from RBL. Beside RBL's line, 2.3 fF of coupling carried the fall of
# every bitline reading 0 into the reference of all 16 amplifiers.
APART = {"VREF": snap(WIDTH - 0.3)}
# Lines edge to edge, so that a row of tiles joins by abutment: the net's own level on one side
# (gate levels below the row, diffusion levels above) of one row, counted from the bottom.
ACROSS = {"VSS": ("diff", 4), "VDD": ("diff", 2), "SAE": ("gate", 3), "VREF": ("gate", 5)}
# DL ballast, met2 below DL's lowest via. The latch alone leans toward reading 1 by about 10 mV,
# and this much more line on DL brings the nominal offset near zero at every corner.
BALLAST = {"DL": 6.0}
SHAPE = {}

# spacing of the drawing, um
END_REGION = 0.29
INNER_REGION = 0.42
CHAIN_GAP = 0.27
TAP_SIDE = 0.41
LEVEL = 0.40
GATE_PAD_OFFSET = 0.36  # poly contact centre below the diffusion, clear of the lowest diffusion contact's li
STUB_HALF = (0.16, 0.13)  # met1 stub beyond mcon and via, x and y
TRUNK_SPACE = 0.40
TRUNK_GRID = [snap(0.3 + 0.1 * k) for k in range(67)]
SIDE_MARGIN = 0.32  # a row gets taps only where their implant stays this far inside the sides
TOP_MARGIN = 0.1


DEVICE = re.compile(r"^(XM\w+)((?:\s+\w+){4})\s+sky130_fd_pr__(\w+)\s+(.*)$")
NUMBER = r"(\d+(?:\.\d+)?)"


def schematic_sizes(path=SCHEMATIC):
    """W, L and flavour of each MOSFET in the schematic; stops on a line it cannot read"""
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.upper().startswith("XM"):
            continue
        match = DEVICE.match(line.split("$")[0].rstrip())
        pairs = [(key.lower(), re.fullmatch(NUMBER, value)) for key, value in re.findall(r"(\w+)=(\S*)", match.group(4))] if match else []
        sizes = dict(pairs)
        if not match or len(sizes) < len(pairs) or not (sizes.get("w") and sizes.get("l")) or match.group(1) in found:
            raise SystemExit(f"{path}:{number}: cannot read the size of this device: {line}")
        w, l = float(sizes["w"].group(1)), float(sizes["l"].group(1))
        if not (0 < w < 100 and 0 < l < 100) or match.group(3) not in FLAVOURS:
            raise SystemExit(f"{path}:{number}: size or flavour out of range: {line}")
        found[match.group(1)] = (w, l, match.group(3))
    drawn = {item[0] for row in ROWS for chain in row for item in chain if isinstance(item, tuple)} - {"DUMMY"}
    if set(found) != drawn:
        raise SystemExit(f"{path}: devices not drawn {sorted(set(found) - drawn)}, "
                         f"drawn but missing {sorted(drawn - set(found))}")
    return found


SIZES = schematic_sizes()


def gate_size(device):
    if device == "DUMMY":
        return DUMMY
    w, l, flavour = SIZES[device]
    return w / FINGERS.get(device, 1), l, flavour


def region_width(chain, index):
    """Source or drain region; beside a short gate contacted above the row it is a little longer,
    so that the gate's rising li clears the contact's li"""
    if index in (0, len(chain) - 1):
        return END_REGION
    short = [item for item in (chain[index - 1], chain[index + 1])
             if item[2:] == ("up",) and gate_size(item[0])[1] < 0.35]
    return 0.43 if short else INNER_REGION


def chain_size(chain):
    """Width of the diffusion strip, its gate lengths and its common W and flavour"""
    if chain == ROW_TAP:
        return TAP_SIDE, TAP_SIDE, None
    gates = [gate_size(item[0]) for item in chain if isinstance(item, tuple)]
    widths, flavours = {g[0] for g in gates}, {g[2] for g in gates}
    assert len(widths) == 1 and len(flavours) == 1, f"chain {chain} mixes widths or flavours"
    length = sum(region_width(chain, index) for index, item in enumerate(chain) if isinstance(item, str))
    length += sum(g[1] for g in gates)
    return length, widths.pop(), flavours.pop()


def contact_rows(w):
    count = max(1, int((w - 0.12 - CONTACT) / 0.34 + 1e-9) + 1)
    return [w / 2 + 0.34 * (k - (count - 1) / 2) for k in range(count)]


Terminal = namedtuple("Terminal", "net x y side")


def place_row(row):
    """x positions of a row's chains and taps; symmetric rows stay symmetric about the centre"""
    sizes = [chain_size(chain) for chain in row]
    total = sum(s[0] for s in sizes) + CHAIN_GAP * (len(row) - 1)
    x = CENTRE - total / 2
    starts = []
    for size in sizes:
        starts.append(x)
        x += size[0] + CHAIN_GAP
    left, right = starts[0], starts[-1] + sizes[-1][0]
    room = TAP_SIDE + CHAIN_GAP + IMPLANT_ENCLOSURE
    taps = []
    if left - room >= SIDE_MARGIN and right + room <= WIDTH - SIDE_MARGIN:
        taps = [left - CHAIN_GAP - TAP_SIDE / 2, right + CHAIN_GAP + TAP_SIDE / 2]
    return starts, sizes, taps


def draw_row(d, row, bottom, pmos, internal):
    """Diffusion, gates, implants and contacts of one row; returns its terminals and its top"""
    starts, sizes, taps = place_row(row)
    terminals, pads = [], []
    top = bottom + max(s[1] for s in sizes)
    pad_y = bottom - GATE_PAD_OFFSET
    for chain, start, (length, w, flavour) in zip(row, starts, sizes):
        if chain == ROW_TAP:
            tap(d, start + TAP_SIDE / 2, bottom + TAP_SIDE / 2, "ntap" if pmos else "ptap")
            terminals.append(Terminal("VDD" if pmos else "VSS", start + TAP_SIDE / 2, bottom + TAP_SIDE / 2 - 0.165, "diff"))
            continue
        d.box(DIFF, start, bottom, start + length, bottom + w)
        implant, threshold = FLAVOURS[flavour]
        x = start
        for index, item in enumerate(chain):
            if isinstance(item, tuple):
                device, net = item[:2]
                l = gate_size(device)[1]
                centre = x + l / 2
                half = max(l, CONTACT + 0.1) / 2
                if item[2:] == ("up",):
                    up_y = bottom + w + GATE_PAD_OFFSET
                    d.box(POLY, x, bottom - POLY_ENDCAP, x + l, up_y)
                    d.box(POLY, centre - half, up_y - 0.165, centre + half, up_y + 0.165)
                    d.square(LICON, centre, up_y, CONTACT)
                    d.box(NPC, centre - 0.185, up_y - 0.185, centre + 0.185, up_y + 0.185)
                    terminals.append(Terminal(net, centre, up_y - 0.165, "up"))
                else:
                    d.box(POLY, x, pad_y, x + l, bottom + w + POLY_ENDCAP)
                    d.box(POLY, centre - half, pad_y - 0.165, centre + half, pad_y + 0.165)
                    d.square(LICON, centre, pad_y, CONTACT)
                    pads.append(centre)
                    terminals.append(Terminal(net, centre, pad_y + 0.165, "gate"))
                if threshold:
                    d.box(threshold, x - LVTN_ENCLOSURE, bottom - LVTN_ENCLOSURE, x + l + LVTN_ENCLOSURE,
                          bottom + w + LVTN_ENCLOSURE)
                x += l
                continue
            region = region_width(chain, index)
            centre = x + region / 2
            if item not in internal:
                rows = contact_rows(w)
                for y in rows:
                    d.square(LICON, centre, bottom + y, CONTACT)
                terminals.append(Terminal(item, centre, bottom + rows[0] - 0.165, "diff"))
            x += region
    implant = PSDM if pmos else NSDM
    left, right = starts[0], starts[-1] + sizes[-1][0]
    # An implant this close to the side would stand under its spacing from the neighbour's, so it runs to the edge.
    low, high = left - IMPLANT_ENCLOSURE, right + IMPLANT_ENCLOSURE
    low, high = (0 if low < 0.19 else low), (WIDTH if high > WIDTH - 0.19 else high)
    implant_area = db.Region(db.DBox(low, bottom - IMPLANT_ENCLOSURE, high, top + IMPLANT_ENCLOSURE).to_itype(d.layout.dbu))
    for chain, start in zip(row, starts):
        if chain == ROW_TAP:
            inner = TAP_SIDE / 2 + IMPLANT_ENCLOSURE
            centre = start + TAP_SIDE / 2
            implant_area -= db.Region(db.DBox(centre - inner, bottom - IMPLANT_ENCLOSURE, centre + inner,
                                              top + IMPLANT_ENCLOSURE).to_itype(d.layout.dbu))
    d.cell.shapes(d.layout.layer(*implant)).insert(implant_area)
    for x in taps:
        tap(d, x, bottom + TAP_SIDE / 2, "ntap" if pmos else "ptap")
        terminals.append(Terminal("VDD" if pmos else "VSS", x, bottom + TAP_SIDE / 2 - 0.165, "diff"))
    if pads:
        d.box(NPC, min(pads) - 0.185, pad_y - 0.185, max(pads) + 0.185, pad_y + 0.185)
    return terminals, top, pad_y


def internal_nets():
    """Nets that join two gates of one chain and nothing else need no contact."""
    count = defaultdict(int)
    for row in ROWS:
        for chain in [chain for chain in row if chain != ROW_TAP]:
            for index, item in enumerate(chain):
                if isinstance(item, str):
                    count[item] += 1
                else:
                    count[item[1]] += 1
    return {net for net, n in count.items() if n == 1}


def span(net, xs, trunk):
    points = list(xs) + list(trunk or [])
    return min(points) - STUB_HALF[0], max(points) + STUB_HALF[0]


def pack_levels(groups, trunks, alone=(), flip=False):
    """Nets of one row side into met1 levels; nets whose trunk is known share a level where they fit."""
    levels, done = [], set()
    for net, xs in sorted(groups.items(), key=lambda item: (item[0] not in trunks or item[0] in alone, item[0])):
        if net in done:
            continue
        if net not in trunks or net in alone:
            levels.append({"nets": [net], "spans": [], "shared": False})
            continue
        group = [net] + ([PARTNER[net]] if PARTNER.get(net) in groups else [])
        done.update(group)
        if flip:
            group.reverse()
        spans = [span(one, groups[one], trunks[one]) for one in group]
        if len(spans) == 2 and not apart(spans[0], [spans[1]]):
            levels.append({"nets": [group[0]], "spans": [spans[0]], "shared": True, "split": 1})
            levels.append({"nets": [group[1]], "spans": [spans[1]], "shared": True, "split": 2})
            continue
        for level in levels:
            if level["shared"] and all(apart(one, level["spans"]) for one in spans):
                level["nets"] += group
                level["spans"] += spans
                break
        else:
            levels.append({"nets": group, "spans": spans, "shared": True})

    # A pair that crosses takes two levels. They go nearest the row with another net between
    # them, and neighbouring rows take them in turn, so that both halves see alike neighbours.
    firsts = [level for level in levels if level.get("split") == 1]
    seconds = [level for level in levels if level.get("split") == 2]
    rest = [level for level in levels if "split" not in level]
    rest.sort(key=lambda level: level["shared"])
    ordered = []
    for first, second in zip(firsts, seconds):
        ordered += [first] + ([rest.pop(0)] if rest else []) + [second]
    return ordered + rest


def apart(one, others):
    return all(one[1] + 0.14 <= other[0] or one[0] >= other[1] + 0.14 for other in others)


def draw_sense(layout, name="jervale_sense"):
    cell = layout.create_cell(name)
    d = Drawing(layout, cell)
    internal = internal_nets()

    # trunks of the fixed and mirrored nets are known before the rows are stacked
    known = {net: [x] for net, x in {**FIXED, **MIRRORED}.items()}
    known[SHIELD[0]].append(SHIELD[1])

    # rows, bottom up, each with its gate levels below and its diffusion levels above
    pmos_rows = [all(FLAVOURS[chain_size(c)[2]][0] == PSDM for c in row if c != ROW_TAP) for row in ROWS]
    y = 0.3
    stubs = []  # (net, y, xs)
    across = {}
    rising = []
    wells = []  # (bottom, top) of each run of PMOS rows
    for number, row in enumerate(ROWS):
        # a first drawing, thrown away, gives the gate levels and so the row's bottom
        probe = db.Layout()
        probe_cell = probe.create_cell("probe")
        terminals, _, _ = draw_row(Drawing(probe, probe_cell), row, 0.0, pmos_rows[number], internal)
        gates = defaultdict(list)
        for t in terminals:
            if t.side == "gate" and t.net not in internal:
                gates[t.net].append(t.x)
        alone = {net for net, place in ACROSS.items() if place == ("gate", number)}
        for net in alone:
            gates.setdefault(net, [])
        gate_levels = pack_levels(gates, known, alone, flip=number % 2 == 1)
        # The two inputs never take neighbouring levels: a VSS level runs between them, because
        # RBL swings by a volt before SAE and every femtofarad to VREF moves the reference.
        # Gates of the row below that rise to a level here take the levels furthest from this
        # row where their li would pass close by another net's gate contact.
        pads = [t for t in terminals if t.side == "gate"]
        if any(abs(t.x - pad.x) < 0.34 and t.net != pad.net for t in rising for pad in pads):
            gate_levels.sort(key=lambda level: any(t.net in level["nets"] for t in rising))
        nets = {net for level in gate_levels for net in level["nets"]}
        if {"RBL", "VREF", "VSS"} <= nets:
            order = {"RBL": 0, "VSS": 1, "VREF": 2}
            gate_levels.sort(key=lambda level: min((order.get(net, 3) for net in level["nets"]), default=3))
        lowest_pad = y + max(LEVEL * (len(gate_levels) - 1), 0.02)  # li of a lone gate contact reaches 0.08 lower
        bottom = lowest_pad + GATE_PAD_OFFSET if gate_levels else y - 0.1
        terminals, top, pad_y = draw_row(d, row, bottom, pmos_rows[number], internal)
        for k, level in enumerate(gate_levels):
            level_y = pad_y - LEVEL * k
            for net in level["nets"]:
                xs = [t.x for t in terminals if t.side == "gate" and t.net == net]
                for x in xs:
                    d.box(LI, x - 0.085, min(level_y - 0.085, pad_y - 0.165), x + 0.085, pad_y + 0.165)
                # gates of the row below whose contact is above their diffusion
                for t in [t for t in rising if t.net == net]:
                    d.box(LI, t.x - 0.085, t.y, t.x + 0.085, level_y + 0.085)
                    near = [x for x in xs if abs(x - t.x) < 0.36]
                    if near:
                        # too close for a contact of its own: li joins it to its neighbour's
                        d.box(LI, min(t.x, near[0]) - 0.085, level_y - 0.085, max(t.x, near[0]) + 0.085, level_y + 0.085)
                    else:
                        xs = xs + [t.x]
                    rising.remove(t)
                stubs.append((net, level_y, xs))
                if ACROSS.get(net) == ("gate", number):
                    across[net] = level_y
        rising += [t for t in terminals if t.side == "up"]
        diffs = defaultdict(list)
        for t in terminals:
            if t.side == "diff":
                diffs[t.net].append(t)
        alone = {net for net, place in ACROSS.items() if place == ("diff", number)}
        diff_levels = pack_levels({net: [t.x for t in ts] for net, ts in diffs.items()}, known, alone, flip=number % 2 == 1)
        # The line across the tile goes furthest from the row, next to the row above's gate levels.
        diff_levels.sort(key=lambda level: bool(alone & set(level["nets"])))
        for k, level in enumerate(diff_levels):
            level_y = top + LEVEL * k
            for net in level["nets"]:
                for t in diffs[net]:
                    d.box(LI, t.x - 0.085, t.y, t.x + 0.085, level_y + 0.085)
                stubs.append((net, level_y, [t.x for t in diffs[net]]))
                if ACROSS.get(net) == ("diff", number):
                    across[net] = level_y
        if pmos_rows[number]:
            if number and pmos_rows[number - 1]:
                wells[-1] = (wells[-1][0], top + 0.18)
            else:
                wells.append((bottom - 0.18, max(top + 0.18, bottom - 0.18 + 0.84)))
        y = top + LEVEL * (len(diff_levels) - 1) + LEVEL
    height = snap(y - LEVEL + 0.13 + TOP_MARGIN)
    for low, high in wells:
        d.box(NWELL, 0, low, WIDTH, high)

    # trunks: one met2 line a net, placed where it meets no other
    levels_of = defaultdict(list)
    for net, level_y, xs in stubs:
        levels_of[net].append((level_y, xs))
    trunks = {}
    for net in MIRRORED:
        if len(levels_of[net]) > 1:
            ys = [level_y for level_y, _ in levels_of[net]]
            trunks[net] = [(MIRRORED[net], min(ys), max(ys))]
    reach = [t for net in ("DL", "OUTL") for t in trunks.get(net, [])]
    reach = min(t[1] for t in reach), max(t[2] for t in reach)
    for net in FIXED:
        low = min(level_y for level_y, _ in levels_of[net])
        trunks[net] = [(FIXED[net], low, height)]
    net, x = SHIELD
    ys = [level_y for level_y, _ in levels_of[net]]
    trunks[net] = [(FIXED[net], min(ys + [reach[0]]), height), (x, reach[0], reach[1])]

    def free(x, low, high):
        inside = low - 0.46 < reach[1] and reach[0] - 0.46 < high
        return (abs(x - CENTRE) >= BAND - 1e-6 or not inside) and all(
            abs(x - other[0]) >= TRUNK_SPACE - 1e-6 or low - 0.46 >= other[2] or other[1] - 0.46 >= high
            for lines in trunks.values() for other in lines)

    loose = [net for net in levels_of if net not in trunks and len(levels_of[net]) > 1]
    loose.sort(key=lambda net: (net not in TWIN, -(max(l[0] for l in levels_of[net]) - min(l[0] for l in levels_of[net]))))
    for net in loose:
        ys = [level_y for level_y, _ in levels_of[net]]
        low, high = min(ys), max(ys)

        def cost(x):
            return sum(max(0, min(xs) - x, x - max(xs)) for _, xs in levels_of[net] if xs)

        if net in APART:
            choices = [APART[net]] if free(APART[net], low, high) else []
        elif net in TWIN:
            choices = [x for x in TRUNK_GRID if x < CENTRE and free(x, low, high) and free(snap(WIDTH - x), low, high)]
        else:
            choices = [x for x in TRUNK_GRID if x <= WIDTH - 0.3 and free(x, low, high)]
        if not choices:
            raise SystemExit(f"no room for the trunk of {net} from {low:.2f} to {high:.2f}: {trunks}")
        x = min(choices, key=cost)
        trunks[net] = [(x, low, high)] + ([(snap(WIDTH - x), low, high)] if net in TWIN else [])

    for net in BOTTOM:
        x, low, high = trunks[net][0]
        trunks[net][0] = (x, 0, high)
    for net, length in BALLAST.items():
        x, low, high = trunks[net][0]
        trunks[net][0] = (x, snap(low - length), high)

    # met1 stubs with their mcon and via, met2 trunks
    for net, level_y, xs in stubs:
        lines = [t[0] for t in trunks.get(net, []) if t[1] - 1e-6 <= level_y <= t[2] + 1e-6]
        low, high = span(net, xs, lines)
        if across.get(net) == level_y:
            low, high = 0, WIDTH
        d.box(MET1, low, level_y - STUB_HALF[1], high, level_y + STUB_HALF[1])
        for x in xs:
            d.square(MCON, x, level_y, CONTACT)
        for x in lines:
            d.square(VIA, x, level_y, 0.15)
            d.box(MET2, x - 0.13, level_y - 0.16, x + 0.13, level_y + 0.16)
    # Vias of one trunk on neighbouring levels would leave a notch narrower than met2 spacing.
    vias = defaultdict(list)
    for net, level_y, _ in stubs:
        for x, low, high in trunks.get(net, []):
            if low - 1e-6 <= level_y <= high + 1e-6:
                vias[x, net].append(level_y)
    for (x, _), ys in vias.items():
        ys.sort()
        for lower, upper in zip(ys, ys[1:]):
            if upper - lower < LEVEL + 0.1:
                d.box(MET2, x - 0.13, lower, x + 0.13, upper)
    for lines in trunks.values():
        for x, low, high in lines:
            d.box(MET2, x - 0.07, low, x + 0.07, high)

    # ports
    for net in FIXED:
        d.label("met2", net, FIXED[net], height - 0.1)
    for net in BOTTOM:
        d.label("met2", net, trunks[net][0][0], 0.1)
    if rising:
        raise SystemExit(f"no level above for the gates of {sorted({t.net for t in rising})}")
    missing = set(ACROSS) - set(across)
    if missing:
        raise SystemExit(f"no edge-to-edge line for {sorted(missing)}")
    for net, level_y in across.items():
        d.label("met1", net, 0.1, level_y)
    d.box(BOUNDARY, 0, 0, WIDTH, height)
    SHAPE.update(height=height, trunks=trunks, stubs=stubs, across=across)
    return cell


def sense(layout):
    """Draws the tile into layout and returns its cell."""
    return draw_sense(layout)



def main():
    write_tile(sense, 300)


if __name__ == "__main__":
    main()
