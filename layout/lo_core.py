import math
import os
import re

import pya

schematic = globals().get("schematic", "circuit/lo_core.sp")
output = globals().get("output", "build/layout/lo_core.gds")
picture = globals().get("picture", "")

LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
          "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
          "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0)}
SUPPLIES = ("VDD", "VSS")
KIT_MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}

# wiring grid in um
WIRE = 0.26
VIA = 0.19
CUT = 0.16
TRACK = 0.5
COLUMN = 1.0
GAP = 0.3

# row section, measured from the bottom of the active area
RAIL = (-1.64, -0.84)
TAP = (-1.44, -1.04)
OUTER_BAR = (-0.56, -0.30)
INNER_BAR = (0.30, 0.56)
POLY_BAR = (0.76, 1.12)
ROW_BASE = 2.0


# schematic

def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.e]+)([fpnum]?)", text.lower())
    return float(match[1]) * scale.get(match[2], 1.0)


def read_subcircuits(path):
    found, current = {}, None
    for raw in open(path):
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt":
            current = found.setdefault(words[1], {"ports": words[2:], "elements": []})
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None and words[0][0] in "xX":
            nodes = [word for word in words[1:] if "=" not in word]
            values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            current["elements"].append((words[0], nodes[:-1], nodes[-1], values))
    return found


def flatten(subcircuits, name, nets, prefix=""):
    part = subcircuits[name]
    mapping = dict(zip(part["ports"], nets))
    net = lambda node: mapping.get(node, prefix + node)
    devices = []
    for instance, nodes, model, values in part["elements"]:
        if model in KIT_MODELS:
            drain, gate, source, body = map(net, nodes)
            devices.append({"name": prefix + instance, "kind": KIT_MODELS[model], "d": drain, "g": gate, "s": source,
                            "b": body, "w": number(values["w"]) * 1e6, "l": number(values["l"]) * 1e6,
                            "ng": int(values.get("ng", "1"))})
        elif model in subcircuits:
            devices += flatten(subcircuits, model, [net(node) for node in nodes], f"{prefix}{instance}_")
    return devices


# drawing

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
layer_index = {key: layout.layer(*pair) for key, pair in LAYERS.items()}
label_index = {key: layout.layer(LAYERS[key][0], 25) for key in ("metal1", "metal2", "metal3", "metal4", "metal5")}
device_cells = {}


def device_cell(device):
    """the kit's PCell, with its source and drain strips, gate fingers, width and height"""
    key = (device["kind"], round(device["w"], 4), round(device["l"], 4), device["ng"])
    if key not in device_cells:
        parameters = {"w": f"{device['w']:.4g}u", "l": f"{device['l']:.4g}u", "ng": str(device["ng"])}
        cell = layout.create_cell(device["kind"], "SG13_dev", parameters)
        shapes = lambda layer: sorted({(box.left, box.bottom, box.right, box.top) for box in
                                       (shape.dbbox() for shape in cell.shapes(layer_index[layer]).each())})
        active = shapes("activ")
        device_cells[key] = {"cell": cell, "strips": sorted({box[0] for box in shapes("metal1")}),
                             "fingers": [(box[0], box[2]) for box in shapes("poly")],
                             "width": max(box[2] for box in active), "height": max(box[3] for box in active)}
    return device_cells[key]


class Canvas:
    def __init__(self, cell, trans=None):
        self.cell = cell
        self.trans = trans or pya.DCplxTrans()

    def box(self, layer, left, bottom, right, top):
        self.cell.shapes(layer_index[layer]).insert(self.trans * pya.DBox(left, bottom, right, top))

    def place(self, child, x, y):
        self.cell.insert(pya.DCellInstArray(child.cell_index(), self.trans * pya.DCplxTrans(x, y)))

    def point(self, x, y):
        return self.trans * pya.DPoint(x, y)


def via_count(width):
    return max(1, int((width - 0.1 + 0.22) / (VIA + 0.22)))


def via(canvas, layer, x, y, width=WIRE, height=WIRE):
    columns, rows = via_count(width), via_count(height)
    for column in range(columns):
        for row in range(rows):
            cx = x + (column - (columns - 1) / 2) * (VIA + 0.22)
            cy = y + (row - (rows - 1) / 2) * (VIA + 0.22)
            canvas.box(layer, cx - VIA / 2, cy - VIA / 2, cx + VIA / 2, cy + VIA / 2)
    return columns * rows


def stack(canvas, x, y, top):
    """vias from metal1 up to metal number top, on square pads"""
    for level in range(1, top):
        via(canvas, f"via{level}", x, y)
        canvas.box(f"metal{level + 1}", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    canvas.box("metal1", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def first_column(x, offset):
    return offset + math.ceil((x - offset) / COLUMN - 1e-9) * COLUMN


def plan(device, left, offset):
    """terminal sides and via columns of one transistor placed at left"""
    outer = "d" if device["d"] in SUPPLIES and device["s"] not in SUPPLIES else "s"
    inner = "s" if outer == "d" else "d"
    if device[inner] in SUPPLIES or device["g"] in SUPPLIES:
        raise ValueError(f"{device['name']}: supply on an inner terminal")
    wanted = ["g", inner] + ([] if device[outer] in SUPPLIES else [outer])
    if offset == 0.0:
        # the top row puts its gate last, so that no gate stub runs beside one of the bottom row
        wanted = wanted[1:] + wanted[:1]
    column = first_column(left + 0.15, offset)
    columns = {key: column + n * COLUMN for n, key in enumerate(wanted)}
    right = max(left + device_cell(device)["width"], max(columns.values()) + 0.15)
    return {"device": device, "left": left, "right": right, "outer": outer, "inner": inner, "columns": columns}


def draw_device(canvas, placed):
    """one transistor with its channel side up; returns its via points"""
    device, left, right, columns = placed["device"], placed["left"], placed["right"], placed["columns"]
    outer, inner = placed["outer"], placed["inner"]
    pcell = device_cell(device)
    height = pcell["height"]
    canvas.place(pcell["cell"], left, 0)
    if device["kind"] == "pmos":
        canvas.box("psd", left - 0.18, -0.3, right + 0.18, height + 0.3)

    strips = [left + x for x in pcell["strips"]]
    outer_strips = strips[0::2] if outer == "s" else strips[1::2]
    inner_strips = strips[1::2] if outer == "s" else strips[0::2]
    points = []

    # outer terminal
    if device[outer] in SUPPLIES:
        for x in outer_strips:
            canvas.box("metal1", x, RAIL[1] - 0.01, x + CUT, 0.1)
    else:
        for x in outer_strips:
            canvas.box("metal1", x, OUTER_BAR[0], x + CUT, 0.1)
        canvas.box("metal1", left, OUTER_BAR[0], right, OUTER_BAR[1])
        y = sum(OUTER_BAR) / 2
        via(canvas, "via1", columns[outer], y)
        points.append((device[outer], columns[outer], y))

    # inner terminal
    for x in inner_strips:
        canvas.box("metal1", x, height - 0.1, x + CUT, height + INNER_BAR[1])
    canvas.box("metal1", left, height + INNER_BAR[0], right, height + INNER_BAR[1])
    y = height + sum(INNER_BAR) / 2
    via(canvas, "via1", columns[inner], y)
    points.append((device[inner], columns[inner], y))

    # gate
    for start, end in pcell["fingers"]:
        canvas.box("poly", left + start, height + 0.1, left + end, height + POLY_BAR[0] + 0.01)
    canvas.box("poly", left, height + POLY_BAR[0], right, height + POLY_BAR[1])
    x, y = columns["g"], height + sum(POLY_BAR) / 2
    canvas.box("cont", x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)
    canvas.box("metal1", x - 0.15, y - 0.16, x + 0.15, y + 0.16)
    via(canvas, "via1", x, y)
    points.append((device["g"], x, y))
    return points


def draw_rail(canvas, width, well, row_top):
    canvas.box("metal1", 0, RAIL[0], width, RAIL[1])
    canvas.box("activ", 0.3, TAP[0], width - 0.3, TAP[1])
    if well:
        canvas.box("nwell", 0, RAIL[0] - 0.31, width, row_top)
    else:
        canvas.box("psd", 0.27, TAP[0] - 0.03, width - 0.27, TAP[1] + 0.03)
    x = 0.4
    while x + CUT <= width - 0.4:
        canvas.box("cont", x, sum(TAP) / 2 - CUT / 2, x + CUT, sum(TAP) / 2 + CUT / 2)
        x += 0.4


def pack(spans, gap=GAP):
    """left-edge assignment of spans {net: (left, right)} to shared tracks"""
    ends, tracks = [], {}
    for net, (left, right) in sorted(spans.items(), key=lambda item: (item[1][0], item[0])):
        for index, end in enumerate(ends):
            if end + gap <= left:
                ends[index], tracks[net] = right, index
                break
        else:
            tracks[net] = len(ends)
            ends.append(right)
    return tracks, len(ends)


def arrange(groups, width=0):
    """device places in two facing rows, centred in a cell at least width wide; each group is a
    (bottom, top) pair of device lists whose two rows start together"""
    def rows_from(start):
        rows, left = [[], []], start
        for group in groups:
            ends = []
            for row, devices, offset in ((rows[0], group[0], 0.5), (rows[1], group[1], 0.0)):
                place = left
                for device in devices:
                    row.append(plan(device, place, offset))
                    place = row[-1]["right"] + GAP
                ends.append(place)
            left = max(ends)
        return rows

    rows = rows_from(0.6)
    natural = math.ceil(max(placed["right"] for row in rows for placed in row) + 0.6)
    if width > natural:
        rows = rows_from(0.6 + (width - natural) // 2)
    spans = {}
    for placed in rows[0] + rows[1]:
        for key, x in placed["columns"].items():
            left, right = spans.get(placed["device"][key], (x, x))
            spans[placed["device"][key]] = (min(left, x), max(right, x))
    return {"rows": rows, "width": max(width, natural), "spans": spans}


def row_cell(name, arranged, reach=None, widths=None, shielded=False):
    """two facing rows of transistors over a channel of metal3 tracks; reach {net: [x]} extends a track,
    and shielded puts the wide tracks between grounded ones"""
    reach, widths = reach or {}, widths or {}
    cell = layout.create_cell(name)
    rows, width = arranged["rows"], arranged["width"]

    # tracks
    spans = dict(arranged["spans"])
    for net, places in reach.items():
        left, right = spans.get(net, (places[0], places[0]))
        spans[net] = (min(left, *places) - 0.3, max(right, *places) + 0.3)
    spans = {net: (left - 0.15, max(right + 0.15, left + 0.45)) for net, (left, right) in spans.items()}
    tracks, count = pack({net: span for net, span in spans.items() if net not in widths})
    row_height = lambda row: max((device_cell(placed["device"])["height"] for placed in row), default=0) + POLY_BAR[1]
    bottom_height, top_height = row_height(rows[0]), row_height(rows[1])
    y = ROW_BASE + bottom_height + 0.65
    track_y = {}
    for index in range(count):
        track_y.update({net: y for net, assigned in tracks.items() if assigned == index})
        y += TRACK
    wide = [net for net in widths if net in spans]
    shields = []
    # wide tracks keep a track's width of space on each side, which keeps their coupling low. shielded
    # groups get a grounded track of the same width at each end, so that every track has two neighbours.
    for net in ["ground"] * shielded + wide + ["ground"] * shielded:
        size = widths.get(net, widths[wide[0]])
        y += size / 2 + 0.5 - WIRE / 2
        if net == "ground":
            shields.append((y, size))
        else:
            track_y[net] = y
        y += size / 2 + 0.5 + WIRE / 2 + 0.24
    base = y - TRACK + 0.65 + top_height
    height = base + ROW_BASE

    # rows and rails
    bottom_canvas = Canvas(cell, pya.DCplxTrans(0, ROW_BASE))
    top_canvas = Canvas(cell, pya.DCplxTrans(1, 0, True, 0, base))
    points = []
    for canvas, row in ((bottom_canvas, rows[0]), (top_canvas, rows[1])):
        for placed in row:
            points += [(net, canvas.point(x, y)) for net, x, y in draw_device(canvas, placed)]
    draw_rail(bottom_canvas, width, any(placed["device"]["kind"] == "pmos" for placed in rows[0]), bottom_height + 0.4)
    draw_rail(top_canvas, width, any(placed["device"]["kind"] == "pmos" for placed in rows[1]), top_height + 0.4)

    # stubs and tracks
    canvas = Canvas(cell)
    for net, point in points:
        y, half = track_y[net], widths.get(net, WIRE) / 2
        end = y
        if shielded and net in wide:
            # a stub crosses the whole group, so that every net's stubs pass the same tracks
            end = max(track_y[other] for other in wide) if point.y < y else min(track_y[other] for other in wide)
        canvas.box("metal2", point.x - WIRE / 2, min(point.y, end - half + 0.12) - 0.145,
                   point.x + WIRE / 2, max(point.y, end + half - 0.12) + 0.145)
        via(canvas, "via2", point.x, y, WIRE, 2 * half)
    for net, (left, right) in spans.items():
        half = widths.get(net, WIRE) / 2
        canvas.box("metal3", left, track_y[net] - half, right, track_y[net] + half)
    return {"cell": cell, "width": width, "height": height,
            "tracks": {net: (track_y[net], *spans[net]) for net in spans}, "shields": shields,
            "rails": (ROW_BASE + sum(RAIL) / 2, base - sum(RAIL) / 2)}


# top cell

subcircuits = read_subcircuits(schematic)
core = subcircuits["lo_core"]
instances = {name.lower(): (nodes, model) for name, nodes, model, _ in core["elements"]}


def by_instance(devices):
    """(nmos, pmos) groups, one for each subcircuit instance that holds transistors"""
    groups = {}
    for device in devices:
        group = groups.setdefault(device["name"].rsplit("_", 1)[0], ([], []))
        group[device["kind"] == "pmos"].append(device)
    return list(groups.values())


# stage: a flip-flop row over its lo inverter row, which is mirrored onto the shared ground rail
flop_ports = subcircuits["ring_flop"]["ports"]
driver_ports = subcircuits["lo_driver"]["ports"]
assert driver_ports == ["IN", "LO", "TAP", "VDD", "VSS"]
stage_nets = dict(zip(driver_ports, ["Q", "LO", "TAP", "VDD", "VSS"]))
flop_devices = flatten(subcircuits, "ring_flop", flop_ports, "flop_")
driver_devices = flatten(subcircuits, "lo_driver", [stage_nets[port] for port in driver_ports], "driver_")
natural = max(arrange(by_instance(devices))["width"] for devices in (flop_devices, driver_devices))
pitch = 2 * math.ceil(max(natural, 20) / 2)
plans = {"flop": arrange(by_instance(flop_devices), pitch), "driver": arrange(by_instance(driver_devices), pitch)}

# metal4 columns into every stage, each near the middle of the nets that it joins
STAGE_COLUMNS = {"CLK": [("flop", "CLK")], "SETB": [("flop", "SETP")], "CLKB": [("flop", "CLKB")],
                 "Q": [("flop", "Q")], "X": [("flop", "X")], "SET": [("flop", "SETN")], "VSS": [("flop", "SETN")],
                 "VDD": [("flop", "SETP")], "LO": [("driver", "LO")], "TAP": [("driver", "TAP")],
                 "QD": [("flop", "Q"), ("driver", "Q")]}
columns = {}
for key, joined in STAGE_COLUMNS.items():
    ends = [end for part, net in joined for end in plans[part]["spans"][net]]
    x = math.floor((min(ends) + max(ends)) / 2) + 0.5
    # clock columns keep two pitches from every other column
    while any(abs(x - other) < (2.0 if "CLK" in key + other_key else 1.0) for other_key, other in columns.items()):
        x += 1.0
    columns[key] = x
reach = {"flop": {}, "driver": {}}
for key, joined in STAGE_COLUMNS.items():
    for part, net in joined:
        reach[part].setdefault(net, []).append(columns[key])
# the clock and preset tracks of the flip-flop lie apart from the others, which takes 2 fF per stage off clkb
flop = row_cell("flop", plans["flop"], reach["flop"], {"CLK": WIRE, "CLKB": WIRE, "SETP": WIRE, "SETN": WIRE})
driver = row_cell("driver", plans["driver"], reach["driver"], {"LO": 0.8})
stage_cell = layout.create_cell("stage")
stage_cell.insert(pya.DCellInstArray(driver["cell"].cell_index(), pya.DCplxTrans(1, 0, True, 0, driver["height"])))
flop_y = driver["height"] - driver["rails"][0] - flop["rails"][0]
Canvas(stage_cell).place(flop["cell"], 0, flop_y)
stage_height = flop_y + flop["height"]

# ring order along the row, folded so that no ring connection spans more than two stages. opposite
# phases sit at mirrored places, so a gradient along the row cancels in the third and fifth harmonics.
SLOTS = [0, 7, 1, 6, 2, 5, 3, 4]
slot_of = {k: slot for slot, k in enumerate(SLOTS)}
row_width = 8 * pitch
center = row_width / 2


def stage_net(k, port):
    """the core's net on a port of stage k"""
    flop_nodes, _ = instances[f"xstage{k}"]
    driver_nodes, _ = instances[f"xdriver{k}"]
    nets = dict(zip(flop_ports, flop_nodes))
    nets.update({stage_nets[port_]: node for port_, node in zip(driver_ports, driver_nodes)})
    return nets[port]


stage_column = lambda k, key: slot_of[k] * pitch + columns[key]

# switch array: phases interleaved along each row, the top row mirrored
bottom_units = ["xap1", "xan1", "xbp1", "xbn1", "xbp2", "xcp1", "xcn1"]
top_units = ["xap2", "xan2", "xbp3", "xbn2", "xbn3", "xcp2", "xcn2"]
units = {}
for k in range(8):
    nodes, model = instances[f"xmixer{k}"]
    for device in flatten(subcircuits, model, nodes, f"xmixer{k}_"):
        units[device["name"]] = device
assert len(units) == 8 * (len(bottom_units) + len(top_units))
array_bottom = [units[f"xmixer{SLOTS[slot]}_{unit}"] for unit in bottom_units for slot in range(8)]
array_top = [units[f"xmixer{SLOTS[slot]}_{unit}"] for unit in top_units for slot in range(8)][::-1]
lo_nets = [stage_net(k, "LO") for k in range(8)]
lo_columns = [stage_column(k, "LO") for k in range(8)]
array_nets = sorted({device[key] for device in units.values() for key in "dgs"} - set(SUPPLIES))
array_ports = [net for net in array_nets if net in core["ports"]]
port_columns = {}
for n, net in enumerate(array_ports):
    x = math.floor(row_width * (n + 0.5) / len(array_ports)) + 0.5
    while any(abs(x - other) < 1.0 for other in lo_columns + list(port_columns.values())):
        x += 1.0
    port_columns[net] = x
# lo tracks from the bottom up. no track lies beside the phase before or after it, which switches against
# it, and opposite phases lie at mirrored heights. every track runs the whole common span.
LO_ORDER = [0, 2, 5, 7, 3, 1, 6, 4]
array_plan = arrange([(array_bottom, array_top)], row_width)
lo_ends = [end for net in lo_nets for end in array_plan["spans"][net]] + lo_columns
array_reach = {net: [x, min(lo_ends), max(lo_ends)] for net, x in zip(lo_nets, lo_columns)}
array_reach.update({net: [x] for net, x in port_columns.items()})
array = row_cell("switch_array", array_plan, array_reach, {lo_nets[k]: 0.8 for k in LO_ORDER}, True)

# control: the clock bus and the retimer in a row over the band, the dividers and the detector in a row above
drawn_elsewhere = {f"x{kind}{k}" for kind in ("stage", "driver", "mixer") for k in range(8)}
groups = [name for name, _, model, _ in core["elements"] if name.lower() not in drawn_elsewhere and model in subcircuits]
bus = next(name for name in groups if instances[name.lower()][1] == "clock_bus")
retimer = next(name for name in groups if instances[name.lower()][1] == "preset_retimer")
# blocks on the set line sit left, over stage 0, and those on the inverted set line right
others = [name for name in groups if name not in (bus, retimer)]
inverted = [name for name in others if "SETB" in instances[name.lower()][0]]
control_groups = {"near": [retimer, bus], "far": [name for name in others if name not in inverted] + inverted}
control_devices = {}
for row, names in control_groups.items():
    control_devices[row] = []
    for name in names:
        nodes, model = instances[name.lower()]
        control_devices[row] += flatten(subcircuits, model, nodes, f"{name}_")
outside = {net for name in drawn_elsewhere for net in instances[name][0]} | set(core["ports"])
row_nets = {row: {device[key] for device in devices for key in "dgs"} - set(SUPPLIES)
            for row, devices in control_devices.items()}
control_ports = sorted((row_nets["near"] | row_nets["far"]) & outside)
control_plans = {row: arrange(by_instance(devices)) for row, devices in control_devices.items()}
# trees as (root x, net, stage port)
TREES = [(center + columns[net] - pitch / 2, net, port) for net, port in (("SETB", "SETP"), ("CLK", "CLK"), ("CLKB", "CLKB"))]
links = [("SET", k, "SETN") for k in range(8) if stage_net(k, "SETN") != "VSS"]
links += [(f"TAP{k}", k, "TAP") for k in range(8) if stage_net(k, "TAP") in control_ports]

# floorplan
top = layout.create_cell("lo_core")
canvas = Canvas(top)
stage_y = array["height"] + 2.0
band_y = stage_y + stage_height + 1.0
canvas.place(array["cell"], 0, 0)
for k in range(8):
    canvas.place(stage_cell, slot_of[k] * pitch, stage_y)


def stage_track(net, part="flop"):
    if part == "flop":
        return stage_y + flop_y + flop["tracks"][net][0]
    return stage_y + driver["height"] - driver["tracks"][net][0]


stage_rails = {"VSS": stage_y + flop_y + flop["rails"][0], "VDD": stage_y + flop_y + flop["rails"][1],
               "VDD_driver": stage_y + driver["height"] - driver["rails"][1]}
stage_rail = lambda side: stage_rails[side]
verticals = []


def clear(x, bottom, upper, width=WIRE):
    end = max(0.145, width / 2)
    return all(other[0] >= x + width / 2 + 0.21 or x - width / 2 >= other[2] + 0.21 or
               other[1] >= upper + end + 0.21 or bottom - end >= other[3] + 0.21 for other in verticals)


def vertical(x, bottom, upper, width=WIRE):
    end = max(0.145, width / 2)
    if not clear(x, bottom, upper, width):
        raise ValueError(f"metal4 at {x} from {bottom} to {upper} touches another column")
    canvas.box("metal4", x - width / 2, bottom - end, x + width / 2, upper + end)
    verticals.append((x - width / 2, bottom - end, x + width / 2, upper + end))


# ring connections, padded to one length
spans = {}
for k in range(8):
    spans[k] = sorted([stage_column(k, "Q"), stage_column((k + 1) % 8, "X")])
    assert stage_net(k, "Q") == stage_net((k + 1) % 8, "X")
longest = max(right - left for left, right in spans.values())
for k, (left, right) in spans.items():
    right = min(row_width - 0.5, left + longest)
    spans[k] = (right - longest, right)
ring_lanes, ring_count = pack(spans, 1.5)

# band lanes from the bottom up, 2.4 um apart to keep their coupling low: the ring connections on metal3,
# then the trees on metal5 with their leaves lowest and the links on metal3 half-way between them
tree_names = [f"{net}{level}" for level in (3, 2, 1) for net in ("CLK", "CLKB", "SETB")]
link_names = [name for name, _, _ in links]
tree_y = 0.6 + 2.4 * ring_count
lanes, lane_layers = {}, {}
for names, start, layer in (([f"ring{n}" for n in range(ring_count)], 0.6, 3), (tree_names, tree_y, 5),
                            (link_names, tree_y + 1.2, 3)):
    lanes.update({name: band_y + start + 2.4 * n for n, name in enumerate(names)})
    lane_layers.update(dict.fromkeys(names, layer))
control_y = math.ceil(max(lanes.values()) + 1.5)


def lane(name, one, other):
    canvas.box(f"metal{lane_layers[name]}", min(one, other) - 0.15, lanes[name] - WIRE / 2,
               max(one, other) + 0.15, lanes[name] + WIRE / 2)


def drop(x, lane_name, y, joined=True):
    """metal4 between a lane and a metal3 track at y"""
    vertical(x, min(y, lanes[lane_name]), max(y, lanes[lane_name]))
    via(canvas, "via4" if lane_layers[lane_name] == 5 else "via3", x, lanes[lane_name])
    if joined:
        via(canvas, "via3", x, y)


# clock and preset trees below their roots, every leaf one path long
for root, net, leaf in TREES:
    lane(f"{net}1", root - 2 * pitch, root + 2 * pitch)
    for side in (-2, 2):
        x = root + side * pitch
        vertical(x, lanes[f"{net}2"], lanes[f"{net}1"])
        via(canvas, "via4", x, lanes[f"{net}1"])
        via(canvas, "via4", x, lanes[f"{net}2"])
        lane(f"{net}2", x - pitch, x + pitch)
        for branch in (-1, 1):
            xx = x + branch * pitch
            vertical(xx, lanes[f"{net}3"], lanes[f"{net}2"])
            via(canvas, "via4", xx, lanes[f"{net}2"])
            via(canvas, "via4", xx, lanes[f"{net}3"])
            lane(f"{net}3", xx - pitch / 2, xx + pitch / 2)
            for twig in (-0.5, 0.5):
                k = SLOTS[int((xx + twig * pitch) // pitch)]
                # an idle leaf stays drawn, unjoined, so that every branch loads its tree alike
                drop(xx + twig * pitch, f"{net}3", stage_track(leaf), stage_net(k, leaf) == net)

# ring connections. every drop reaches the top ring lane, and ground lines run between the lanes, so that
# the eight q nets carry equal wire and no q couples to the next one, which switches against it. 1 fF
# more on one q net moves its lo edges by about 0.2 ps.
ring_top = lanes[f"ring{ring_count - 1}"]
shields = [band_y + 1.2 * (2 * n - 1) + 0.6 for n in range(ring_count + 1)]
for k in range(8):
    name = f"ring{ring_lanes[k]}"
    lane(name, *spans[k])
    for x, y in ((stage_column(k, "Q"), stage_track("Q")), (stage_column((k + 1) % 8, "X"), stage_track("X"))):
        vertical(x, y, ring_top)
        via(canvas, "via3", x, lanes[name])
        via(canvas, "via3", x, y)

# flip-flop output down to its lo inverter
for k in range(8):
    x = stage_column(k, "QD")
    vertical(x, stage_track("Q", "driver"), stage_track("Q"))
    via(canvas, "via3", x, stage_track("Q", "driver"))
    via(canvas, "via3", x, stage_track("Q"))

# preset pairs: set lines where the schematic has them, rails elsewhere
for k in range(8):
    for port, rail_net in (("SETN", "VSS"), ("SETP", "VDD")):
        if stage_net(k, port) == rail_net:
            x, y = stage_column(k, rail_net), stage_rail(rail_net)
            stack(canvas, x, y, 4)
            vertical(x, min(y, stage_track(port)), max(y, stage_track(port)))
            via(canvas, "via3", x, stage_track(port))

# lo routes, straight down into the switch array
lo_end = min(array["tracks"][net][0] for net in lo_nets) - 0.8
routes = []
for k, net in enumerate(lo_nets):
    x, driver_y, array_y = stage_column(k, "LO"), stage_track("LO", "driver"), array["tracks"][net][0]
    vertical(x, lo_end, driver_y, 0.8)
    vias = via(canvas, "via3", x, driver_y, 0.8, 0.8), via(canvas, "via3", x, array_y, 0.8, 0.8)
    routes.append((net, driver_y - lo_end, driver_y - array_y, vias))

# tap columns alike in every stage up to the tree lanes, so that every q net couples alike to its tap
for k in range(8):
    if (f"TAP{k}", k, "TAP") not in links:
        x, y = stage_column(k, "TAP"), stage_track("TAP", "driver")
        vertical(x, y, band_y + tree_y - 1.2)
        via(canvas, "via3", x, y)

# control columns: tree roots and links rise into the rows over them, ports to the top edge
spaced = ["CLK", "CLKB"] + [stage_net(k, port) for k in range(8) for port in ("SETN", "SETP")]
spaced = [net for net in dict.fromkeys(spaced) if net not in SUPPLIES]
bus_places = [placed["left"] for row in control_plans["near"]["rows"] for placed in row
              if placed["device"]["name"].startswith(bus + "_")]
roots = [root for root, _, _ in TREES]
control_x = {"near": round(sum(roots) / len(roots) - (min(bus_places) + max(bus_places)) / 2),
             "far": round(center - control_plans["far"]["width"] / 2)}
span_middle = lambda row, net: control_x[row] + math.floor(sum(control_plans[row]["spans"][net]) / 2) + 0.5
control_columns = [(root, net, lanes[f"{net}1"], "via4") for root, net, _ in TREES]
taken = list(roots)


def free_x(x, bottom):
    while any(abs(x - other) < 1.0 for other in taken) or not clear(x, bottom, control_y + 1.0):
        x += 1.0
    taken.append(x)
    return x


for name, k, port in links:
    net, part = stage_net(k, port), "flop" if port == "SETN" else "driver"
    stage_x, track_y = stage_column(k, "SET" if port == "SETN" else "TAP"), stage_track(port, part)
    if clear(stage_x, track_y, control_y + 1.0) and all(abs(stage_x - other) >= 1.0 for other in taken):
        # straight up from the stage
        taken.append(stage_x)
        control_columns.append((stage_x, net, track_y, "via3"))
    else:
        row = "near" if net in row_nets["near"] else "far"
        x = free_x(span_middle(row, net), lanes[name])
        lane(name, stage_x, x)
        drop(stage_x, name, track_y)
        control_columns.append((x, net, lanes[name], "via3"))


def far_tracks(x0):
    """length of the far row's clock and set tracks with the row at x0, and its distance from the middle"""
    ends = [(x, *control_plans["far"]["spans"][net]) for x, net, _, _ in control_columns
            if net in row_nets["far"] and net in spaced]
    middle = abs(x0 + control_plans["far"]["width"] / 2 - center)
    return sum(max(x, x0 + right) - min(x, x0 + left) for x, left, right in ends), middle


# the far row slides to where its set lines are shortest
control_x["far"] = min(range(-10, int(row_width - control_plans["far"]["width"]) + 11), key=far_tracks)


def joined_rows(x, net):
    """the rows that a column at x joins on net: those over it, else the nearest"""
    rows = [row for row in ("near", "far") if net in row_nets[row]]
    distance = lambda row: max(control_x[row] - x, x - control_x[row] - control_plans[row]["width"], 0)
    return [row for row in rows if distance(row) < 2.0] or [min(rows, key=distance)]


# rows that share a net and no column get one of their own
joined = {net for x, net, _, _ in control_columns if len(joined_rows(x, net)) == 2}
for net in sorted(row_nets["near"] & row_nets["far"] - joined):
    control_columns.append((free_x(span_middle("near", net), control_y), net, None, None))
ports = [(free_x(span_middle(row, net), control_y), net, row) for row in ("near", "far")
         for net in sorted(row_nets[row] & set(core["ports"]))]


# control rows, each track reaching its columns. clock and set lines longer than 20 um get tracks of
# their own. spacing the short ones too only lengthens the retimer's stubs.
def long_track(row, net, places):
    ends = [*places, *control_plans[row]["spans"][net]]
    return max(ends) - min(ends) > 20


control, control_top = {}, control_y
for row in ("near", "far"):
    reach = {}
    for x, net, _, _ in control_columns:
        if row in joined_rows(x, net):
            reach.setdefault(net, []).append(x - control_x[row])
    for x, net, owner in ports:
        if owner == row:
            reach.setdefault(net, []).append(x - control_x[row])
    widths = {net: WIRE for net in spaced if net in reach and long_track(row, net, reach[net])}
    control[row] = row_cell(f"control_{row}", control_plans[row], reach, widths)
    control[row]["y"] = control_top
    canvas.place(control[row]["cell"], control_x[row], control_top)
    control_top += control[row]["height"] + 1.0
height = control_top - 1.0
control_track = lambda row, net: control[row]["y"] + control[row]["tracks"][net][0]
for x, net, bottom, bottom_via in control_columns:
    tracks = [control_track(row, net) for row in joined_rows(x, net)]
    vertical(x, min(tracks) if bottom is None else bottom, max(tracks))
    if bottom_via:
        via(canvas, bottom_via, x, bottom)
    for y in tracks:
        via(canvas, "via3", x, y)

# ports on metal4 at the edges
labels = []
for x, net, row in ports:
    vertical(x, control_track(row, net), height - 0.3)
    via(canvas, "via3", x, control_track(row, net))
    labels.append(("metal4", net, x, height - 0.3))
for net, x in port_columns.items():
    vertical(x, 0.3, array["tracks"][net][0])
    via(canvas, "via3", x, array["tracks"][net][0])
    labels.append(("metal4", net, x, 0.3))

# supply straps on metal2 at both sides
rows = [(control_x[row], control_x[row] + control[row]["width"], control[row]) for row in ("near", "far")]
left = min([0] + [start for start, _, _ in rows]) - 4.0
right = max([row_width] + [end for _, end, _ in rows]) + 4.0
rails = [(0, row_width, array["rails"][0], "VSS"), (0, row_width, array["rails"][1], "VSS"),
         (0, row_width, stage_rail("VSS"), "VSS"), (0, row_width, stage_rail("VDD"), "VDD"),
         (0, row_width, stage_rail("VDD_driver"), "VDD")]
for start, end, cell in rows:
    rails += [(start, end, cell["y"] + cell["rails"][0], "VSS"), (start, end, cell["y"] + cell["rails"][1], "VDD")]
for start, end, y, net in rails:
    x = left + 1.0 if net == "VSS" else right - 1.0
    canvas.box("metal1", min(start, x - 1.0), y - 0.4, max(end, x + 1.0), y + 0.4)
    via(canvas, "via1", x, y, 1.8, 0.7)
# ground lines of the ring band and the grounded end tracks of the switch array, tied to the ground strap
lo_right = max(array["tracks"][net][2] for net in lo_nets)
for y, width in array["shields"]:
    canvas.box("metal3", left + 0.1, y - width / 2, lo_right, y + width / 2)
    canvas.box("metal3", left + 0.1, y - 0.3, left + 1.9, y + 0.3)
    via(canvas, "via2", left + 1.0, y, 1.8, 0.5)
for y in shields:
    canvas.box("metal3", left + 0.1, y - WIRE / 2, row_width, y + WIRE / 2)
    canvas.box("metal3", left + 0.1, y - 0.3, left + 1.9, y + 0.3)
    via(canvas, "via2", left + 1.0, y, 1.8, 0.5)
for net, x in (("VSS", left + 1.0), ("VDD", right - 1.0)):
    canvas.box("metal2", x - 1.0, 0.3, x + 1.0, height - 0.3)
    labels.append(("metal2", net, x, height - 1.0))
for layer, net, x, y in labels:
    top.shapes(label_index[layer]).insert(pya.DText(net, x, y))

# output
os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
layout.write(output)

# lo route resistance from the kit's sheet and via resistances
itf = open(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf")).read()
sheet = float(re.search(r"CONDUCTOR Metal4\s+\{[^}]*RPSQ=([0-9.]+)", itf)[1])
per_via = float(re.search(r"VIA Via3\s+\{[^}]*RPV=([0-9.]+)", itf)[1])
box = top.dbbox()
print(f"lo_core: {box.width():.1f} x {box.height():.1f} um, {box.area() / 1e6:.4f} mm2")
for net, length, reach, (upper, lower) in routes:
    whole = sheet * length / 0.8 + per_via / upper + per_via / lower
    resistance = sheet * reach / 0.8 + per_via / upper + per_via / lower
    print(f"{net}: metal4 0.8 um wide, {length:.2f} um long, {upper} + {lower} via3, {whole:.2f} ohm; "
          f"{resistance:.2f} ohm from the driver's track to the switch track")

# picture
if picture:
    view = pya.LayoutView()
    view.load_layout(output, "sg13g2")
    view.max_hier()
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.zoom_fit()
    view.save_image(picture, 1200, 600)
