#!/usr/bin/env python3
# ==============================================================================
# ycore.py  Layout of the timing core, placed and routed with gdstk
# ==============================================================================

import json
import math
import os
import statistics
import subprocess
from pathlib import Path

import gdstk

ROOT  = Path(__file__).resolve().parent.parent
SPICE = ROOT / "spice" / "ycore.spice"
CELLS = ROOT / "build" / "layout" / "cells"
GDS   = ROOT / "build" / "gds" / "ycore.gds"
KIT   = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# Stage row and its loads, left to right; None is a dummy stage
STAGES = [None, "xring1", "xring2", "xring3", "xdelay", None]

# Passive row above the stage loads; others follow in netlist order
PASSIVES = ["xmirror.xrin", "xmirror.xcn", "xrsn", "xcsn", "xcsp", "xrsp"]

# Logic rows, left to right; each square-up chain sits under its source
LOGIC = ["xmirror", "xsqdin", "xxnor", "xsqclk", "xsqdly"]

# Mirror array: every finger of this size, in netlist order
UNIT       = (0.5, 10.0)
ARRAY_ROWS = 2

# Pins along the bottom edge, in port order
PORT_PITCH = 6.0

# These nets run in wide straps down the left edge, beside the rail ends
EDGE  = ["vss", "vdda"]
STRAP = 1.2

# Inner nets labelled for probing
PROBES = ["gate", "o1", "o2", "o3", "ddly", "din_b", "vbn", "vbp"]

# o3 takes the lowest track of a channel it shares with rx_clk, the shield
# the next one, and rx_clk the highest
SHIELD = ("o3", "vss", "rx_clk")

# Spines of these nets keep APART from each other's. gate falls at every data
# edge just as the delay stage starts on vbn3.
APART  = 10.0                   # um
PAIRS  = {"o3": "rx_clk", "rx_clk": "o3", "vbn3": "gate", "gate": "vbn3"}

# Ring and delay nodes keep a free track on either side
SPACED = ["o1", "o2", "o3", "ddly"]

# Bias line spines keep CLEAR from those of other nets, PITCH among themselves
QUIET  = ["vbn", "vbp", "vbn3", "vbp3", "vbns", "vbps"]
CLEAR  = 2.0                    # um

# Resistors fold into an even number of segments, so both heads are at the
# bottom; segments are about this long, at the PCell's poly space
SEGMENT = 25.0
SPACE   = 0.18

# ------------------------------------------------------------------------------
# Rules and layers
# ------------------------------------------------------------------------------
PITCH   = 0.50                  # Metal2 to Metal4 line pitch
WIDE    = 0.20                  # Metal2 to Metal4 line width
END     = 0.145                 # line end past a via centre
GAP     = 0.30                  # between device extents in a row
MARGIN  = 0.60                  # channel edge to row
CONTACT = 0.45                  # gate contact above the active
RAIL    = -0.90                 # rail centre, below the active
FOOT    = 1.50                  # row origin above the channel below

ACTIV, POLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA   = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
TEXT  = {2: (10, 25), 3: (30, 25)}
PIN   = (10, 2)

KIND   = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "cap_cmim": "cmim", "rhigh": "rhigh"}
SUPPLY = {"nmos": "vss", "pmos": "vdda"}


def um(value):
    """A SPICE length such as 0.50u, in um."""
    scale = {"u": 1.0, "n": 1e-3}
    if value[-1] in scale:
        return float(value[:-1]) * scale[value[-1]]
    return float(value) * 1e6


def snap(value):
    return round(value / 0.005) * 0.005


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------
class Device:
    def __init__(self, name, kind, nets, params):
        self.name, self.kind, self.nets, self.params = name, kind, nets, params
        self.w, self.l = um(params["w"]), um(params["l"])
        self.ng = int(params.get("ng", 1))

    def dummy(self, name):
        """A copy with every terminal on its rail."""
        rail = SUPPLY.get(self.kind, "vss")
        return Device(name, self.kind, [rail] * len(self.nets), self.params)


def read_subckts(path, found):
    lines = []
    for line in path.read_text().lower().splitlines():
        if line.startswith("+"):
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)
    current = None
    for line in lines:
        words = line.split()
        if words[0] == ".include":
            read_subckts(path.parent / words[1].strip("\"'"), found)
        elif words[0] == ".subckt":
            current = found[words[1]] = {"ports": words[2:], "parts": []}
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0].startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            current["parts"].append((words[0], nodes[-1], nodes[:-1], params))
    return found


def flatten(subckts, cell, nets, path):
    """Kit devices under cell; inner nets are named owner_net, as extracted."""
    for name, model, nodes, params in subckts[cell]["parts"]:
        mapped = [nets.get(node, path.replace(".", "_") + "_" + node if path else node)
                  for node in nodes]
        child = f"{path}.{name}" if path else name
        if model in subckts:
            yield from flatten(subckts, model, dict(zip(subckts[model]["ports"], mapped)), child)
        elif model in KIND:
            yield Device(child, KIND[model], mapped, params)


# ------------------------------------------------------------------------------
# Device cells
# ------------------------------------------------------------------------------
def pcell(device):
    """Cell name and PCell parameters of a device."""
    if device.kind in ("nmos", "pmos"):
        params = {"w": f"{device.w:g}u", "l": f"{device.l:g}u", "ng": str(device.ng)}
    elif device.kind == "cmim":
        params = {"w": f"{device.w:g}u", "l": f"{device.l:g}u"}
    else:
        # Extraction counts each bend as 2 w + ps of length, so the segments
        # are shortened by that much to keep the body's length.
        segments = 2 * max(1, round(device.l / (2 * SEGMENT)))
        length = snap((device.l - (segments - 1) * (2 * device.w + SPACE)) / segments)
        params = {"w": f"{device.w:g}u", "l": f"{length:g}u", "b": str(segments - 1),
                  "ps": f"{SPACE:g}u"}
    name = device.kind + "_" + "_".join(f"{key}{value}" for key, value in params.items())
    return name.replace(".", "p").replace("-", "m"), params


def build_cells(devices):
    CELLS.mkdir(parents=True, exist_ok=True)
    wanted = {pcell(device)[0]: [pcell(device)[0], device.kind, pcell(device)[1]]
              for device in devices}
    missing = [entry for name, entry in wanted.items() if not (CELLS / f"{name}.gds").exists()]
    if missing:
        requests = CELLS / "requests.json"
        requests.write_text(json.dumps(missing, indent=1))
        env = dict(os.environ, KLAYOUT_PATH=str(KIT / "libs.tech" / "klayout"))
        subprocess.run(["klayout", "-zz", "-rd", f"requests={requests}", "-rd", f"folder={CELLS}",
                        "-r", str(Path(__file__).with_name("pcells.py"))], check=True, env=env)
    cells = {}
    for name in wanted:
        library = gdstk.read_gds(str(CELLS / f"{name}.gds"))
        cells[name] = next(cell for cell in library.top_level() if cell.name == name)
    return cells


def boxes(cell, layer):
    found = set()
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.add((round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
    return sorted(found)


# ------------------------------------------------------------------------------
# Parts: a placed cell with its extra shapes and pins
# ------------------------------------------------------------------------------
class Part:
    def __init__(self, device, cell):
        self.device, self.cell = device, cell
        self.shapes = []    # (layer, x0, y0, x1, y1)
        self.pins = []      # (x, y, net, kind): m1 via up, m4 stub down
        self.drops = []     # (x0, x1, y) Metal1 down to the rail
        self.x = self.y = 0.0
        (self.left, self.bottom), (self.right, self.top) = cell.bounding_box()

    def add(self, layer, x0, y0, x1, y1):
        self.shapes.append((layer, x0, y0, x1, y1))
        self.left, self.right = min(self.left, x0), max(self.right, x1)
        self.bottom, self.top = min(self.bottom, y0), max(self.top, y1)

    def pad(self, layer, x, y, size):
        self.add(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def mos_part(device, cell):
    """Gate contacts above the active, source and drain vias beside the gate."""
    part = Part(device, cell)
    drain, gate, source, bulk = device.nets
    rail = SUPPLY[device.kind]
    assert bulk == rail, f"{device.name}: bulk on {bulk}"
    contact = max(box[3] for box in boxes(cell, ACTIV)) + CONTACT
    centres = []
    for x0, y0, x1, y1 in boxes(cell, POLY):
        centre, half = (x0 + x1) / 2, min(x1 - x0, 0.30) / 2
        part.add(POLY, centre - half, y1 - 0.05, centre + half, contact)
        part.pad(POLY, centre, contact, 0.30)
        part.pad(CONT, centre, contact, 0.16)
        part.pins.append((centre, contact, gate, "m1"))
        centres.append(centre)
    strips = boxes(cell, METAL[1])
    for index, (x0, y0, x1, y1) in enumerate(strips):
        net = drain if index % 2 else source
        if net == rail:
            part.drops.append((x0, x1, y0))
            continue
        centre, middle = (x0 + x1) / 2, (y0 + y1) / 2
        x = centre
        if index == 0:
            x = min(centre, centres[0] - PITCH)
        if index == len(strips) - 1:
            x = max(centre, centres[-1] + PITCH)
        part.add(METAL[1], min(x, centre) - 0.15, middle - 0.15, max(x, centre) + 0.15, middle + 0.15)
        part.pins.append((x, middle, net, "m1"))
    return part


def cap_part(device, cell):
    """Both plates reach Metal4 below the bottom edge; the top plate on a TopMetal1 strap."""
    part = Part(device, cell)
    plus, minus = device.nets
    x_plus, y_plus = snap(device.w / 2), -1.20
    part.add(METAL[6], x_plus - 0.82, y_plus - 0.65, x_plus + 0.82, 1.0)
    part.pad(VIA[5], x_plus, y_plus, 0.42)
    part.pad(METAL[5], x_plus, y_plus, 0.64)
    part.pad(VIA[4], x_plus, y_plus, 0.19)
    part.pins.append((x_plus, y_plus, plus, "m4"))
    part.pad(VIA[4], 0.5, -0.35, 0.19)
    part.pins.append((0.5, -0.35, minus, "m4"))
    return part


def resistor_part(device, cell):
    """Both heads of a folded resistor sit at its bottom; each gets a via stack."""
    part = Part(device, cell)
    heads = sorted(boxes(cell, METAL[1]))
    assert len(heads) == 2 and abs(heads[0][1] - heads[1][1]) < 0.1, f"{device.name}: heads"
    for (x0, y0, x1, y1), net in zip(heads, device.nets[:2]):
        x, y = snap((x0 + x1) / 2), snap((y0 + y1) / 2)
        for level in (1, 2, 3):
            part.pad(VIA[level], x, y, 0.19)
        for level in (2, 3):
            part.pad(METAL[level], x, y, 0.40)
        part.pins.append((x, y, net, "m4"))
    return part


def make_part(device, cells):
    cell = cells[pcell(device)[0]]
    maker = {"nmos": mos_part, "pmos": mos_part, "cmim": cap_part, "rhigh": resistor_part}
    return maker[device.kind](device, cell)


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------
class Row:
    def __init__(self, kind, parts):
        self.kind, self.parts = kind, parts
        self.pins = []      # placed (x, y, net, kind)
        self.y = 0.0

    def pack(self, x=0.0, gap=GAP):
        for part in self.parts:
            part.x = x - part.left
            x = part.x + part.right + gap

    def extent(self):
        return (min(part.x + part.left for part in self.parts),
                max(part.x + part.right for part in self.parts))


def floorplan(devices, cells, ports):
    by_name = {device.name: device for device in devices}
    owner = {device.name: device.name.split(".")[0] for device in devices}
    placed = set()

    def take(device):
        placed.add(device.name)
        return make_part(device, cells)

    # stages, one slot each at a common pitch
    stage_cell = next(name for name in STAGES if name)
    template = [device for device in devices if owner[device.name] == stage_cell]
    slots = []
    for index, stage in enumerate(STAGES):
        members = ([device for device in devices if owner[device.name] == stage] if stage else
                   [device.dummy(f"dummy{index}.{device.name.split('.')[-1]}") for device in template])
        slots.append({kind: [take(device) for device in members if device.kind == kind]
                      for kind in ("pmos", "nmos", "cmim")})
    width = max(sum(part.right - part.left + GAP for part in slot[kind])
                for slot in slots for kind in slot)
    pitch = math.ceil(width + 1.0)
    rows = {kind: Row(kind, []) for kind in ("pmos", "nmos")}
    loads = Row("passive", [])
    for index, slot in enumerate(slots):
        for kind, row in rows.items():
            Row(kind, slot[kind]).pack(index * pitch)
            row.parts += slot[kind]
        for part in slot["cmim"]:
            part.x = index * pitch + (pitch - part.right - part.left) / 2
        loads.parts += slot["cmim"]
    rest = [device.name for device in devices if device.kind in ("cmim", "rhigh")
            and device.name not in placed and device.name not in PASSIVES]
    passive = Row("passive", [take(by_name[name]) for name in PASSIVES + rest])
    passive.pack(1.0, 1.0)

    # mirror array, a dummy finger at each end of every row
    array = []
    for kind in ("nmos", "pmos"):
        fingers = [device for device in devices if device.kind == kind
                   and owner[device.name] == "xmirror" and (device.w / device.ng, device.l) == UNIT]
        size = math.ceil(len(fingers) / ARRAY_ROWS)
        for start in range(0, len(fingers), size):
            group = fingers[start:start + size]
            ends = [group[0].dummy(f"dummy_{kind}{start}a"), group[0].dummy(f"dummy_{kind}{start}b")]
            parts = [take(ends[0])] + [take(device) for device in group] + [take(ends[1])]
            row = Row(kind, parts)
            row.pack()
            array.append(row)

    # logic, each block's NMOS under its PMOS from a common left edge, so that
    # a block's inner nets stay local and out of the long tracks
    logic = {kind: Row(kind, []) for kind in ("nmos", "pmos")}
    x = 0.0
    for name in LOGIC:
        block = {kind: Row(kind, [take(device) for device in devices if owner[device.name] == name
                                  and device.kind == kind and device.name not in placed])
                 for kind in logic}
        for kind, row in block.items():
            if row.parts:
                row.pack(x)
                logic[kind].parts += row.parts
        x = max(row.extent()[1] for row in block.values() if row.parts) + 2 * GAP

    left = sorted(device.name for device in devices if device.name not in placed)
    if left:
        raise SystemExit(f"ycore.py: devices with no place: {', '.join(left)}")

    # bottom up, the pins first
    pins = Row("pins", [])
    pins.pins = [(2.0 + index * PORT_PITCH, 0.0, port, "m2") for index, port in enumerate(ports)]
    return [pins, *array, logic["nmos"], logic["pmos"], rows["nmos"], rows["pmos"], loads, passive]


# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------
def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def line(cell, level, x0, y0, x1, y1):
    """A Metal2 to Metal4 line with via endcaps."""
    if x0 == x1:
        rect(cell, METAL[level], x0 - WIDE / 2, min(y0, y1) - END, x0 + WIDE / 2, max(y0, y1) + END)
    else:
        rect(cell, METAL[level], min(x0, x1) - END, y0 - WIDE / 2, max(x0, x1) + END, y0 + WIDE / 2)


# ------------------------------------------------------------------------------
# Channels
# ------------------------------------------------------------------------------
# Device rows route up on Metal2 stubs into the channel above them, passive
# rows down on Metal4 stubs into the channel below. A channel gives each of
# its nets one Metal3 track, and a net in several channels gets one Metal4
# spine that joins its tracks.

def collect(rows):
    """Each channel's pins, still relative to their rows, and its nets in track order."""
    for row in rows:
        row.pins += [(part.x + x, y, net, kind) for part in row.parts for x, y, net, kind in part.pins]
        if row.kind in SUPPLY:
            row.pins.append((row.extent()[0] - 0.6, RAIL, SUPPLY[row.kind], "m1"))
    channels = []
    for index, row in enumerate(rows[:-1]):
        above = rows[index + 1]
        pins = [(*pin, index) for pin in row.pins if row.kind != "passive"]
        pins += [(*pin, index + 1) for pin in above.pins if above.kind == "passive"]
        nets = sorted({pin[2] for pin in pins})
        low, shield, high = SHIELD
        if low in nets and high in nets:
            nets = [low, shield] + [net for net in nets if net not in SHIELD] + [high]
        channels.append({"pins": pins, "nets": nets})
    return channels


def stack(rows, channels):
    """Rows and tracks bottom up; returns the height."""
    y = 0.0
    for index, row in enumerate(rows):
        if row.kind in SUPPLY:
            row.y = y + FOOT
            y = row.y + max(part.top for part in row.parts) + MARGIN
        elif row.kind == "passive":
            row.y = y + max(-part.bottom for part in row.parts) + MARGIN
            y = row.y + max(part.top for part in row.parts)
        for part in row.parts:
            part.y = row.y
        if index < len(channels):
            channel = channels[index]
            slot, channel["tracks"] = 0, {}
            for net in channel["nets"]:
                slot += net in SPACED
                channel["tracks"][net] = y + MARGIN + slot * PITCH
                slot += 1 + (net in SPACED)
            y += 2 * MARGIN + (slot - 1) * PITCH
    for channel in channels:
        channel["pins"] = [(x, rows[index].y + y, net, kind) for x, y, net, kind, index in channel["pins"]]
    return y


def place_spines(channels):
    """Spine x and y span of each net in more than one channel."""
    obstacles = [(x, channel["tracks"][net], y) for channel in channels
                 for x, y, net, kind in channel["pins"] if kind == "m4"]
    spread = {}
    for index, channel in enumerate(channels):
        for net in channel["nets"]:
            spread.setdefault(net, []).append(index)
    spines = {}
    for net in sorted(spread, key=lambda net: (net not in EDGE, -len(spread[net]), net)):
        if len(spread[net]) < 2:
            continue
        low = min(channels[index]["tracks"][net] for index in spread[net])
        high = max(channels[index]["tracks"][net] for index in spread[net])
        if net in EDGE:
            spines[net] = (-2.0 - EDGE.index(net) * (STRAP + 0.4), low, high)
            continue

        # nearest free column to the middle of the net's pins, right of the straps
        xs = [pin[0] for index in spread[net] for pin in channels[index]["pins"] if pin[2] == net]
        want = snap(statistics.median(xs))
        apart = PAIRS.get(net)
        for step in range(4000):
            x = want + (step + 1) // 2 * PITCH / 2 * (1 if step % 2 else -1)
            clash = x <= 0 or (apart in spines and abs(x - spines[apart][0]) < APART)
            clash |= any(abs(x - other) < (CLEAR if (net in QUIET) != (name in QUIET) else PITCH)
                         and y0 < high + 0.5 and y1 > low - 0.5
                         for name, (other, y0, y1) in spines.items())
            clash |= any(abs(x - ox) < PITCH and min(y0, y1) < high + 0.5 and max(y0, y1) > low - 0.5
                         for ox, y0, y1 in obstacles)
            if not clash:
                spines[net] = (x, low, high)
                break
        else:
            raise SystemExit(f"ycore.py: no free column for the spine of {net}")
    return spines


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------
def draw_rows(top, rows):
    for row in rows:
        for part in row.parts:
            top.add(gdstk.Reference(part.cell, (snap(part.x), snap(part.y))))
            for layer, x0, y0, x1, y1 in part.shapes:
                rect(top, layer, part.x + x0, part.y + y0, part.x + x1, part.y + y1)
            for x0, x1, y0 in part.drops:
                rect(top, METAL[1], part.x + x0, row.y + RAIL, part.x + x1, part.y + y0 + 0.05)
        if row.kind not in SUPPLY:
            continue

        # rail on a continuous tap, in the row's own well
        left, right = row.extent()
        left -= 0.9
        rect(top, ACTIV, left, row.y + RAIL - 0.15, right, row.y + RAIL + 0.15)
        rect(top, METAL[1], left, row.y + RAIL - 0.15, right, row.y + RAIL + 0.15)
        for step in range(int((right - left - 0.46) / 0.6) + 1):
            square(top, CONT, left + 0.23 + step * 0.6, row.y + RAIL, 0.16)
        if row.kind == "nmos":
            rect(top, PSD, left - 0.1, row.y + RAIL - 0.25, right + 0.1, row.y + RAIL + 0.25)
        else:
            active = max(part.y + box[3] for part in row.parts for box in boxes(part.cell, ACTIV))
            rect(top, NWELL, left - 0.4, row.y + RAIL - 0.55, right + 0.5, active + 0.5)


def draw_routes(top, channels, spines, height):
    """Stubs, tracks and spines; returns each track as (net, x0, x1, y)."""
    spans = []
    for channel in channels:
        ends = {}
        for x, y, net, kind in channel["pins"]:
            track = channel["tracks"][net]
            if kind == "m1":
                square(top, METAL[1], x, y, 0.30)
                square(top, VIA[1], x, y, 0.19)
            if kind == "m4":
                line(top, 4, x, y, x, track)
                square(top, VIA[3], x, track, 0.19)
            else:
                line(top, 2, x, y, x, track)
                square(top, VIA[2], x, track, 0.19)
            ends.setdefault(net, []).append(x)
        for net, track in channel["tracks"].items():
            xs = ends.get(net, []) + ([spines[net][0]] if net in spines else [])
            if net == SHIELD[1] and SHIELD[0] in ends and SHIELD[2] in ends:
                xs += ends[SHIELD[0]] + ends[SHIELD[2]]
                xs += [spines[other][0] for other in (SHIELD[0], SHIELD[2]) if other in spines]
            x0, x1 = min(xs), max(max(xs), min(xs) + 0.6)
            line(top, 3, x0, track, x1, track)
            spans.append((net, x0, x1, track))
    for net, (x, low, high) in spines.items():
        line(top, 4, x, low, x, high)
        if net in EDGE:
            rect(top, METAL[4], x - STRAP / 2, 0.0, x + STRAP / 2, height)
        for channel in channels:
            if net in channel["tracks"]:
                square(top, VIA[3], x, channel["tracks"][net], 0.19)
    return spans


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main():
    subckts = read_subckts(SPICE, {})
    devices = list(flatten(subckts, "ycore", {}, ""))
    cells = build_cells(devices)
    rows = floorplan(devices, cells, subckts["ycore"]["ports"])
    channels = collect(rows)
    height = stack(rows, channels)
    spines = place_spines(channels)

    library = gdstk.Library("ycore", unit=1e-6, precision=1e-9)
    for cell in cells.values():
        library.add(cell)
    top = library.new_cell("ycore")
    draw_rows(top, rows)
    spans = draw_routes(top, channels, spines, height)

    # ports on their pins, probed nets on a track
    for x, y, net, kind in rows[0].pins:
        top.add(gdstk.Label(net, (x, y + 0.1), layer=TEXT[2][0], texttype=TEXT[2][1]))
        rect(top, PIN, x - WIDE / 2, y - END, x + WIDE / 2, y + 0.3)
    for net in PROBES:
        x0, x1, track = next(span[1:] for span in spans if span[0] == net)
        top.add(gdstk.Label(net, (snap((x0 + x1) / 2), track), layer=TEXT[3][0], texttype=TEXT[3][1]))

    GDS.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(GDS))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"ycore: {len(devices)} devices, {x1 - x0:.1f} x {y1 - y0:.1f} um, {GDS.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
