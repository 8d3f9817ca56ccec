import argparse
import re
from collections import defaultdict
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
SCHEMATICS = [ROOT / "spice/integrator.spice", ROOT / "spice/ota.spice"]
TOP = "integrator"

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "rpm": (86, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "lvtn": (125, 44),
}
CUTS = {"licon", "mcon", "via1", "via2", "via3"}

# row and channel pitches, um
GAP = 0.4
TRACK0 = 1.0
TRACK_PITCH = 0.5
TAP_REACH = 10.0
SPINE_PITCH = 1.0
PLATE_GAP = 2.0

# Magic counts met4 over a plate as wiring to the bottom plate, though the plate shields it, so the
# top plates are tied by a narrow strap rather than covered
STRAP = 2.0


# schematic

def read_subckts(paths):
    subckts = {}
    for path in paths:
        lines = []
        for raw in path.read_text().splitlines():
            line = raw.split("$")[0].strip().lower()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        current = None
        for line in lines:
            tokens = line.split()
            if tokens[0] == ".subckt":
                current = subckts[tokens[1]] = {"ports": [t for t in tokens[2:] if "=" not in t], "body": []}
            elif tokens[0] == ".ends":
                current = None
            elif current is not None and tokens[0][0] in "xmrc":
                current["body"].append(tokens)
    return subckts


def flatten(subckts, name, bindings, prefix, devices):
    for tokens in subckts[name]["body"]:
        pins = [t for t in tokens[1:] if "=" not in t]
        params = dict(t.split("=", 1) for t in tokens[1:] if "=" in t)
        cell, pins = pins[-1], pins[:-1]
        nets = [bindings.get(pin, prefix + pin) for pin in pins]
        if cell in subckts:
            inner = dict(zip(subckts[cell]["ports"], nets))
            flatten(subckts, cell, inner, prefix + tokens[0] + ".", devices)
        else:
            devices.append({"name": prefix + tokens[0], "model": cell, "nets": nets,
                            "params": {key: float(value) for key, value in params.items()}})


def read_schematic():
    subckts = read_subckts(SCHEMATICS)
    ports = subckts[TOP]["ports"]
    devices = []
    flatten(subckts, TOP, {port: port for port in ports}, "", devices)
    return ports, devices


# drawing

class Drawing:
    def __init__(self):
        self.shapes = defaultdict(list)
        self.labels = []

    def rect(self, layer, x0, y0, x1, y1):
        grid = 0.005
        box = [round(min(x0, x1) / grid) * grid, round(min(y0, y1) / grid) * grid,
               round(max(x0, x1) / grid) * grid, round(max(y0, y1) / grid) * grid]
        self.shapes[layer].append(tuple(round(v, 3) for v in box))

    def cut(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via1(self, x, y):
        self.cut("via1", x, y, 0.15)
        self.rect("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        self.rect("met2", x - 0.16, y - 0.15, x + 0.16, y + 0.15)

    def via2(self, x, y):
        self.cut("via2", x, y, 0.2)
        self.rect("met2", x - 0.185, y - 0.15, x + 0.185, y + 0.15)
        self.rect("met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def label(self, text, x, y, layer):
        number, _ = LAYERS[layer]
        self.labels.append(gdstk.Label(text, (x, y), layer=number, texttype=5))
        self.rect((layer, "pin"), x - 0.1, y - 0.1, x + 0.1, y + 0.1)

    def cell(self, name):
        cell = gdstk.Cell(name)
        for layer, boxes in self.shapes.items():
            if isinstance(layer, tuple):
                number, datatype = LAYERS[layer[0]][0], 16
            else:
                number, datatype = LAYERS[layer]
            rects = [gdstk.rectangle((b[0], b[1]), (b[2], b[3])) for b in sorted(set(boxes))]
            if layer in CUTS:
                polygons = rects
            else:
                polygons = gdstk.boolean(rects, [], "or", precision=1e-4)
            for polygon in polygons:
                polygon.layer, polygon.datatype = number, datatype
                cell.add(polygon)
        cell.add(*self.labels)
        return cell


def contact_centres(low, high, size, pitch, margin):
    span = high - low - 2 * margin
    count = max(1, int((span - size) / pitch + 1e-9) + 1)
    first = (low + high) / 2 - (count - 1) * pitch / 2
    return [first + k * pitch for k in range(count)]


# one mos island: top of diffusion on y = 0, gate contact above it, source left and drain right

def draw_mos(drawing, device, x0):
    params = device["params"]
    w, l = params["w"], params["l"]
    # the diffusion past the gate is ad / w and as / w, so the junctions are the schematic's
    source_end, drain_end = params.get("as", 0.29 * w) / w, params.get("ad", 0.29 * w) / w
    if min(source_end, drain_end) < 0.285:
        raise SystemExit(f"{device['name']}: ad and as leave no room for a contact")
    gate = x0 + source_end
    x1 = gate + l + drain_end
    drawing.rect("diff", x0, -w, x1, 0)
    drawing.rect("poly", gate, -w - 0.13, gate + l, 0.5)
    centre = gate + l / 2
    drawing.rect("poly", centre - 0.135, 0.17, centre + 0.135, 0.5)
    drawing.cut("licon", centre, 0.335, 0.17)
    drawing.rect("li", centre - 0.085, 0.15, centre + 0.085, 0.52)
    drawing.cut("mcon", centre, 0.335, 0.17)
    drawing.rect("met1", centre - 0.115, 0.19, centre + 0.115, 0.48)
    if "lvt" in device["model"]:
        drawing.rect("lvtn", gate - 0.18, -w - 0.18, gate + l + 0.18, 0.18)

    rows = contact_centres(-w, 0, 0.17, 0.36, 0.04)
    drain, gate_net, source = device["nets"][:3]
    for x in (gate - 0.14, gate + l + 0.14):
        for y in rows:
            drawing.cut("licon", x, y, 0.17)
            drawing.cut("mcon", x, y, 0.17)
        drawing.rect("li", x - 0.085, rows[0] - 0.175, x + 0.085, rows[-1] + 0.175)
    bottom = rows[0] - 0.145
    return x1, [(gate - 0.14, source, bottom), (centre, gate_net, 0.19), (gate + l + 0.14, drain, bottom)]


def draw_tap(drawing, x0):
    x1 = x0 + 0.41
    drawing.rect("tap", x0, -0.53, x1, 0)
    centre = (x0 + x1) / 2
    drawing.cut("licon", centre, -0.265, 0.17)
    drawing.cut("mcon", centre, -0.265, 0.17)
    drawing.rect("li", centre - 0.085, -0.44, centre + 0.085, -0.09)
    return x1, centre, -0.41


# placement: the matched input class in the middle, each side's mirrors beside it, shared bias outside

def size_key(device):
    return device["model"], device["params"]["w"], device["params"]["l"]


def matched_sides(members):
    sides = defaultdict(list)
    for device in members:
        sides[tuple(device["nets"][:3])].append(device)
    groups = sorted(sides.values(), key=len, reverse=True)
    if len(groups) >= 2 and len(groups[0]) == len(groups[1]) >= 2:
        return groups
    return None


def centre_row(groups):
    # the two matched sides go A B B A, the rest of the class follows
    first, second = list(groups[0]), list(groups[1])
    pattern = [first, second, second, first]
    ordered = [pattern[index % 4].pop(0) for index in range(2 * len(groups[0]))]
    for group in groups[2:]:
        ordered.extend(group)
    return ordered


def label_nets(devices, drains, blocked):
    # grow both sides a net at a time; a net both reach together is shared and stops the growth
    labels = {drains[0]: "a", drains[1]: "b"}
    frontier = list(drains)
    while frontier:
        found = {}
        for net in frontier:
            for device in devices:
                if net in device["nets"][:3]:
                    for other in device["nets"][:3]:
                        if other in labels or other in blocked:
                            continue
                        found[other] = labels[net] if found.get(other, labels[net]) == labels[net] else "common"
        labels.update(found)
        frontier = [net for net, label in found.items() if label != "common"]
    return labels


def chain(members, side, anchor, local, labels):
    # devices nearest the side's input drain go first, and each next one shares the most nets
    # with the last one placed
    depth = {}
    frontier, seen, step = set(anchor), set(anchor), 0
    while frontier:
        for net in frontier:
            depth[net] = step
        frontier = {other for d in side if set(d["nets"][:3]) & frontier for other in d["nets"][:3]
                    if other in local and other not in seen and labels.get(other) != "common"}
        seen |= frontier
        step += 1
    left = list(members)
    placed = []
    last = set(anchor)
    while left:
        def score(device):
            nets = set(device["nets"][:3]) & local
            return -min((depth.get(net, 1e9) for net in nets), default=1e9), len(nets & last)
        best = max(left, key=score)
        left.remove(best)
        placed.append(best)
        last = set(best["nets"][:3])
    return placed


def arrange(devices, ports):
    classes = defaultdict(list)
    for device in devices:
        classes[size_key(device)].append(device)
    centre, groups = [], None
    for members in classes.values():
        found = matched_sides(members)
        if found and all(group[0]["nets"][1] in ports for group in found[:2]):
            centre, groups = centre_row(found), found
            break
    rest = [device for device in devices if device not in centre]
    if not groups:
        return [("n", [d for d in rest if "nfet" in d["model"]]), ("p", [d for d in rest if "pfet" in d["model"]])]

    local = {net for device in devices for net in device["nets"][:3]} - set(ports)
    drains = groups[0][0]["nets"][0], groups[1][0]["nets"][0]
    labels = label_nets(rest, drains, set(ports))
    sides = {"a": [], "b": [], "common": []}
    for device in rest:
        found = {labels.get(net, "common") for net in device["nets"][:3] if net in local} - {"common"}
        sides[found.pop() if len(found) == 1 else "common"].append(device)

    segments = [("n", [d for d in sides["common"] if "nfet" in d["model"]]),
                ("p", [d for d in sides["common"] if "pfet" in d["model"]])]
    for side, drain in (("a", drains[0]), ("b", drains[1])):
        pmos = chain([d for d in sides[side] if "pfet" in d["model"]], sides[side], {drain}, local, labels)
        nmos = chain([d for d in sides[side] if "nfet" in d["model"]], sides[side], {drain}, local, labels)
        if side == "a":
            segments += [("n", nmos[::-1]), ("p", pmos[::-1]), ("n", centre)]
        else:
            segments += [("p", pmos), ("n", nmos)]
    merged = []
    for polarity, members in segments:
        if merged and merged[-1][0] == polarity:
            merged[-1][1].extend(members)
        elif members:
            merged.append((polarity, list(members)))
    return merged


def draw_row(drawing, devices, body_net, polarity, x, stubs):
    implant, tap_implant = ("nsdm", "psdm") if polarity == "n" else ("psdm", "nsdm")
    depth = max(device["params"]["w"] for device in devices)
    depth = max(depth, 0.53)
    slabs = []
    last_tap = None
    for device in devices + [None]:
        reach = x + (device["params"]["l"] + 0.6 if device else 0)
        if last_tap is None or device is None or reach - last_tap > TAP_REACH:
            x1, centre, bottom = draw_tap(drawing, x)
            stubs.append((centre, body_net, bottom))
            slabs.append((tap_implant, x, x1))
            last_tap, x = x1, x1 + GAP
        if device is None:
            break
        x1, starts = draw_mos(drawing, device, x)
        stubs.extend(starts)
        slabs.append((implant, x, x1))
        x = x1 + GAP
    for layer, left, right in slabs:
        drawing.rect(layer, left - GAP / 2, -depth - 0.125, right + GAP / 2, 0.125)
    left, right = slabs[0][1] - GAP / 2, slabs[-1][2] + GAP / 2
    drawing.rect("npc", left, 0.15, right, 0.52)
    if polarity == "p":
        drawing.rect("nwell", left - 0.3, -depth - 0.5, right + 0.3, 0.45)
    return x - GAP, depth


# tracks: one per net, shared by nets whose spans do not overlap

def assign_tracks(spans, shared):
    # local nets take the tracks nearest the devices, the shared ones run above them
    rows = []
    track = {}
    for net, (low, high) in sorted(spans.items(), key=lambda item: (item[0] in shared, item[1][1] - item[1][0])):
        for index, end in enumerate(rows):
            if low > end + 1.0:
                rows[index] = high
                track[net] = index
                break
        else:
            rows.append(high)
            track[net] = len(rows) - 1
    return track, len(rows)


def draw_unit(drawing, devices, ports, y0, spine_x, spine_reach):
    segments = arrange(devices, ports)
    stubs = []
    sub = Drawing()
    x, depth = 0.0, 0.0
    for polarity, members in segments:
        bodies = {d["nets"][3] for d in members}
        assert len(bodies) == 1, "one body net a polarity"
        x, segment_depth = draw_row(sub, members, bodies.pop(), polarity, x, stubs)
        depth = max(depth, segment_depth)
        x += 1.5
    width = x - 1.5

    spans = {}
    for sx, net, _ in stubs:
        low, high = spans.get(net, (sx, sx))
        spans[net] = (min(low, sx), max(high, sx))
    for net in spans:
        if net in spine_x:
            spans[net] = (spans[net][0], spine_x[net])
    track, count = assign_tracks(spans, spine_x)
    for net, (low, high) in spans.items():
        y = TRACK0 + track[net] * TRACK_PITCH
        sub.rect("met2", low - 0.2, y - 0.15, high + 0.2, y + 0.15)
        if net in spine_x:
            sub.via2(spine_x[net], y)
            spine_reach[net].append(y0 + y)
    for sx, net, bottom in stubs:
        y = TRACK0 + track[net] * TRACK_PITCH
        sub.rect("met1", sx - 0.115, bottom, sx + 0.115, y)
        sub.via1(sx, y)

    # same-net stubs too close for two pads are joined at the track
    placed = sorted(stubs)
    for (xa, net_a, _), (xb, net_b, _) in zip(placed, placed[1:]):
        if net_a == net_b and xb - xa < 0.45:
            y = TRACK0 + track[net_a] * TRACK_PITCH
            sub.rect("met1", xa, y - 0.16, xb, y + 0.16)

    for layer, boxes in sub.shapes.items():
        for b in boxes:
            drawing.rect(layer, b[0], b[1] + y0, b[2], b[3] + y0)
    top = TRACK0 + (count - 1) * TRACK_PITCH + 0.15
    return width, depth, top


def draw_resistor(drawing, x0, y, length, width):
    # body along x, heads 2.16 long past the body as the kit's generator draws them
    head = 2.16
    body = length - 0.16
    x1 = x0 + 2 * head + body
    drawing.rect("poly", x0, y - width / 2, x1, y + width / 2)
    drawing.rect("polyres", x0 + head - 0.08, y - width / 2, x1 - head + 0.08, y + width / 2)
    drawing.rect("rpm", x0 - 0.2, y - width / 2 - 0.2, x1 + 0.2, y + width / 2 + 0.2)
    drawing.rect("psdm", x0 - 0.11, y - width / 2 - 0.11, x1 + 0.11, y + width / 2 + 0.11)
    drawing.rect("npc", x0 - 0.095, y - width / 2 - 0.095, x1 + 0.095, y + width / 2 + 0.095)
    ends = []
    for inner, outer in ((x0 + head - 0.08, x0), (x1 - head + 0.08, x1)):
        low, high = min(inner, outer), max(inner, outer)
        slots = contact_centres(y - width / 2, y + width / 2, 0.19, 0.71, 0.08)
        start, stop = (outer + 0.08, inner) if outer < inner else (inner, outer - 0.08)
        for sy in slots:
            drawing.rect("licon", start, sy - 0.095, stop, sy + 0.095)
        drawing.rect("li", low, y - width / 2, high, y + width / 2)
        drawing.rect("met1", low + 0.02, y - width / 2 + 0.05, high - 0.02, y + width / 2 - 0.05)
        for cx in contact_centres(low, high, 0.17, 0.36, 0.08):
            for cy in contact_centres(y - width / 2, y + width / 2, 0.17, 0.36, 0.08):
                drawing.cut("mcon", cx, cy, 0.17)
        ends.append((low, high))
    return ends


def via_stack(drawing, x0, y0, x1, y1, top):
    # met1 up to top ("met2" .. "met4") over a box, cuts at 0.8 um pitch
    layers = ["met1", "met2", "met3", "met4"]
    cuts = {"met2": ("via1", 0.15), "met3": ("via2", 0.2), "met4": ("via3", 0.2)}
    drawing.rect("met1", x0, y0, x1, y1)
    for layer in layers[1:layers.index(top) + 1]:
        drawing.rect(layer, x0, y0, x1, y1)
        name, size = cuts[layer]
        for cx in contact_centres(x0, x1, size, 0.8, 0.2):
            for cy in contact_centres(y0, y1, size, 0.8, 0.2):
                drawing.cut(name, cx, cy, size)


def draw_mim(drawing, x0, y0, count, w, l):
    # columns go A B B A, so both sides share one centroid, and every plate of a column is one side's
    options = [c for c in range(4, count + 1, 4) if count % c == 0]
    if not options:
        raise SystemExit(f"{count} plates cannot fill whole A B B A columns")
    columns = min(options, key=lambda c: abs(c * (w + PLATE_GAP) - count // c * (l + PLATE_GAP)))
    rows = count // columns
    pattern = ["ABBA"[index % 4] for index in range(columns)]
    pitch_x, pitch_y = w + PLATE_GAP, l + PLATE_GAP
    drawing.rect("met3", x0 - 1.0, y0 - 1.0, x0 + columns * pitch_x - PLATE_GAP + 1.0,
                 y0 + rows * pitch_y - PLATE_GAP + 1.0)
    strips = []
    for column in range(columns):
        cx = x0 + column * pitch_x
        middle = cx + w / 2
        for row in range(rows):
            cy = y0 + row * pitch_y
            drawing.rect("capm", cx, cy, cx + w, cy + l)
            for vx in contact_centres(middle - STRAP / 2, middle + STRAP / 2, 0.2, 0.6, 0.4):
                for vy in contact_centres(cy, cy + l, 0.2, 0.6, 0.4):
                    drawing.cut("via3", vx, vy, 0.2)
        strips.append((pattern[column], middle - STRAP / 2, middle + STRAP / 2))
    top = y0 + rows * pitch_y - PLATE_GAP
    return strips, top


def build():
    ports, devices = read_schematic()
    units = defaultdict(list)
    resistors, plates = [], []
    for device in devices:
        if "fet" in device["model"]:
            units[device["name"].split(".")[0]].append(device)
        elif "res_high_po" in device["model"]:
            resistors.append(device)
        elif "cap_mim" in device["model"]:
            plates.append(device)
        else:
            raise SystemExit(f"no drawing for {device['model']}")

    tops = defaultdict(list)
    for plate in plates:
        tops[plate["nets"][0]].append(plate)
    sides = sorted(tops)
    if len(sides) != 2 or len(tops[sides[0]]) != len(tops[sides[1]]):
        raise SystemExit("expected two capacitor sides of equal plate count")
    bottoms = {plate["nets"][1] for plate in plates}
    if len(bottoms) != 1:
        raise SystemExit("expected one bottom-plate net")
    bottom = bottoms.pop()

    # shared nets run on met3 spines right of the units, the bottom-plate net last
    shared = defaultdict(set)
    for name, members in units.items():
        for device in members:
            for net in device["nets"]:
                shared[net].add(name)
    spines = [net for net in ports if net in shared and net != bottom]
    spines += [net for net in shared if len(shared[net]) > 1 and net not in spines and net != bottom]
    spines.append(bottom)

    # units, stacked; a first pass with far spines gives each unit's height
    drawing = Drawing()
    reach = defaultdict(list)
    far = {net: 1e6 for net in spines}
    y, widths, placements = 0.0, [], []
    for name in sorted(units):
        placements.append((name, y))
        width, depth, top = draw_unit(Drawing(), units[name], ports, 0.0, far, defaultdict(list))
        widths.append(width)
        y += top + depth + 2.5
    stack_top = y
    spine_x = {net: max(widths) + 2.0 + index * SPINE_PITCH for index, net in enumerate(spines)}
    for name, y0 in placements:
        draw_unit(drawing, units[name], ports, y0, spine_x, reach)

    # r_z, parallel segments a side, from the output spine to the plates
    links = {}
    for resistor in resistors:
        a, b = resistor["nets"][:2]
        cap, out = (a, b) if a in tops else (b, a)
        links.setdefault(cap, (out, []))[1].append(resistor)
    cap_a, cap_b = sides
    widths = {cap: float(re.search(r"_(\d+p\d+)$", links[cap][1][0]["model"]).group(1).replace("p", "."))
              for cap in sides}
    rz_x = spine_x[bottom] + 3.0
    rows = {}
    y = -5.0
    for cap in sides:
        rows[cap] = []
        for _ in links[cap][1]:
            y -= widths[cap] / 2
            rows[cap].append(y)
            y -= widths[cap] / 2 + 3.0
    rz_y = {cap: rows[cap][0] for cap in sides}
    rz_right = rz_x
    for cap in sides:
        out, segments = links[cap]
        width = widths[cap]
        for resistor, y in zip(segments, rows[cap]):
            (l0, l1), (r0, r1) = draw_resistor(drawing, rz_x, y, resistor["params"]["l"], width)
            drawing.rect("met2", spine_x[out] - 0.2, y - 0.5, l1, y + 0.5)
            via_stack(drawing, l0 + 0.1, y - 1.2, l1 - 0.1, y + 1.2, "met2")
            drawing.via2(spine_x[out], y)
            reach[out].append(y)
            via_stack(drawing, r0 + 0.1, y - 1.2, r1 - 0.1, y + 1.2, "met4")
            rz_right = max(rz_right, r1)
        if len(rows[cap]) > 1:
            drawing.rect("met4", r0 + 0.1, min(rows[cap]) - 1.2, r1 - 0.1, max(rows[cap]) + 1.2)

    # plates; a bus above ties the A columns and one below ties the B columns
    w, l = plates[0]["params"]["w"], plates[0]["params"]["l"]
    mim_x = rz_right + 6.0
    strips, array_top = draw_mim(drawing, mim_x, 0.0, len(plates), w, l)
    a_strips = [s for s in strips if s[0] == "A"]
    b_strips = [s for s in strips if s[0] == "B"]
    bus_a = (array_top + 2.0, array_top + 4.0)
    bus_b = (-4.0, -2.0)
    for side, x0, x1 in strips:
        if side == "A":
            low = rz_y[cap_a] - 1.0 if (x0, x1) == a_strips[0][1:] else 0.2
            drawing.rect("met4", x0, low, x1, bus_a[1])
        else:
            drawing.rect("met4", x0, bus_b[0], x1, array_top - 0.2)
    drawing.rect("met4", a_strips[0][1], bus_a[0], a_strips[-1][2], bus_a[1])
    drawing.rect("met4", b_strips[0][1], bus_b[0], b_strips[-1][2], bus_b[1])
    drawing.rect("met4", rz_right - 2.0, rz_y[cap_a] - 1.0, a_strips[0][2], rz_y[cap_a] + 1.0)
    drop = b_strips[0][1]
    drawing.rect("met4", drop, rz_y[cap_b] - 1.0, drop + STRAP, bus_b[1])
    drawing.rect("met4", rz_right - 2.0, rz_y[cap_b] - 1.0, drop + STRAP, rz_y[cap_b] + 1.0)

    # bottom plates to their spine on met3
    strap = stack_top / 2
    drawing.rect("met3", spine_x[bottom] - 0.2, strap - 1.0, mim_x, strap + 1.0)
    reach[bottom].append(strap)

    # spines and port labels
    for net, x in spine_x.items():
        high = max(reach[net]) + 1.0
        drawing.rect("met3", x - 0.2, min(reach[net]) - 0.2, x + 0.2, high)
        if net in ports:
            drawing.label(net, x, high - 0.3, "met3")
    missing = [port for port in ports if port not in spine_x]
    if missing:
        raise SystemExit(f"ports with no spine: {missing}")
    return drawing


def plot(cell, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    colours = [("nwell", "#d9d9d9"), ("diff", "#3a9e3a"), ("tap", "#2b6e2b"), ("poly", "#c0392b"),
               ("met1", "#2f6fd6"), ("met2", "#d69a2f"), ("met3", "#8e44ad"), ("capm", "#16a085"),
               ("met4", "#7f8c8d")]
    figure, axes = plt.subplots(figsize=(9, 4.5), dpi=110)
    for layer, colour in colours:
        number, datatype = LAYERS[layer]
        polygons = [p.points for p in cell.polygons if (p.layer, p.datatype) == (number, datatype)]
        axes.add_collection(PolyCollection(polygons, facecolors=colour, edgecolors="none", alpha=0.45,
                                           label=layer))
    (x0, y0), (x1, y1) = cell.bounding_box()
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.legend(loc="upper left", fontsize=7, ncol=3)
    figure.tight_layout()
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=str(ROOT / "build/gds/integrator.gds"))
    parser.add_argument("--plot")
    args = parser.parse_args()
    cell = build().cell(TOP)
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    library.add(cell)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.out)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"{args.out}: {x1 - x0:.1f} x {y1 - y0:.1f} um, {(x1 - x0) * (y1 - y0):.0f} um2")
    if args.plot:
        plot(cell, args.plot)


if __name__ == "__main__":
    main()
