"""Draws rt_core and rt_startup into build/layout/ with klayout.db (make gds).

Every device, tap, resistor, MIM and isolated p-well is drawn here; the device sizes come from
the cells' netlists in circuit/. Rows of unit strips carry the matching: the mirror and cascode
units in common-centroid rows with dummies, the m1 pairs in one strip with dummies, m6a and m6b
side by side, and the NMOS whose bulk is not VSS in p-well holes of one deep n-well. The small
power-down switches share the follower sink's row, and the start-up's clamp and kick its sense row.
"""

import os
import sys

import klayout.db as db

LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "polyres": (66, 13), "licon": (66, 44), "npc": (95, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "rpm": (86, 20),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "met3_label": (70, 5),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
}

SD = 0.29            # source/drain stripe, one licon column
GAP = 0.8            # between the strips and taps of a row
TAP = 0.41
RAIL = -1.41         # bottom of the tap rail under each row
CUT = 0.36           # licon and mcon pitch
PITCH = 0.6          # met2 tracks
TRUNK_PITCH = 1.0    # met3 trunks

# follower fingers: a shorter row would make the isolated row longer than the mirror rows
MF_FINGERS = 16

CORE_PORTS = ["VDD", "VSS", "VSENSE", "PBIAS", "PCAS", "SU", "NB", "PD", "PDB"]
STARTUP_PORTS = ["VDD", "VSS", "SU", "NB", "PD"]


def snap(value):
    return int(round(value * 200)) * 5


class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, x1, y1, x2, y2):
        shape = db.Box(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(shape)

    def region(self, layer, region):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(region)

    def column(self, layer, x, y1, y2, size=0.17):
        # centred cuts, each at least 0.06 inside the span
        count = max(1, int((y2 - y1 - 0.12 - size) / CUT + 1e-6) + 1)
        start = snap((y1 + y2) / 2 - ((count - 1) * CUT + size) / 2) / 1000
        for index in range(count):
            y = start + index * CUT
            self.box(layer, x - size / 2, y, x + size / 2, y + size)
        return start, start + (count - 1) * CUT + size


# devices
# Every device is drawn from y = 0 up and returns its pins as (direction, x, y, net):
# gates leave upward to the tracks above the row, diffusions downward to those below.

def strip(canvas, x, kind, w, l, terms):
    # terms alternate diffusion and gate nets; None is an uncontacted series node
    pins = []
    gates = (len(terms) - 1) // 2
    width = gates * l + (gates + 1) * SD
    canvas.box("diff", x, 0, x + width, w)
    canvas.box("psdm" if kind == "p" else "nsdm", x - 0.125, -0.125, x + width + 0.125, w + 0.125)
    canvas.box("npc", x, w + 0.135, x + width, w + 0.505)
    cursor = x
    for index, net in enumerate(terms):
        if index % 2 == 0:
            if net is not None:
                centre = cursor + SD / 2
                low, high = canvas.column("licon", centre, 0, w)
                canvas.column("mcon", centre, 0, w)
                canvas.box("li", centre - 0.085, low - 0.08, centre + 0.085, high + 0.08)
                canvas.box("met1", centre - 0.115, low - 0.06, centre + 0.115, high + 0.06)
                pins.append(("down", centre, low - 0.06, net))
            cursor += SD
        else:
            centre = cursor + l / 2
            # gate contacts sit 0.235 um off the diffusion, the p+ rule, in both kinds
            canvas.box("poly", cursor, -0.13, cursor + l, w + 0.485)
            canvas.box("licon", centre - 0.085, w + 0.235, centre + 0.085, w + 0.405)
            canvas.box("mcon", centre - 0.085, w + 0.235, centre + 0.085, w + 0.405)
            canvas.box("li", centre - 0.185, w + 0.235, centre + 0.185, w + 0.405)
            canvas.box("met1", centre - 0.13, w + 0.175, centre + 0.13, w + 0.465)
            pins.append(("up", centre, w + 0.465, net))
            cursor += l
    return width, pins


def tap(canvas, x, height, kind, net):
    centre = x + TAP / 2
    canvas.box("tap", x, RAIL, x + TAP, height)
    canvas.box("psdm" if kind == "p" else "nsdm", x - 0.125, RAIL - 0.125, x + TAP + 0.125, height + 0.125)
    low, high = canvas.column("licon", centre, 0, height)
    canvas.column("mcon", centre, 0, height)
    canvas.box("li", centre - 0.085, low - 0.08, centre + 0.085, high + 0.08)
    canvas.box("met1", centre - 0.115, low - 0.06, centre + 0.115, high + 0.06)
    return TAP, [("down", centre, low - 0.06, net)]


def rail(canvas, left, right, kind):
    # joins the end taps under a row; latch-up counts only contacted taps, so it carries licon
    middle = RAIL + TAP / 2
    canvas.box("tap", left, RAIL, right, RAIL + TAP)
    canvas.box("psdm" if kind == "p" else "nsdm", left - 0.125, RAIL - 0.125, right + 0.125, RAIL + TAP + 0.125)
    canvas.box("li", left + 0.12, middle - 0.085, right - 0.12, middle + 0.085)
    x = left + TAP + 0.5
    while x < right - TAP - 0.5:
        canvas.box("licon", x, middle - 0.085, x + 0.17, middle + 0.085)
        x += 2.0


def resistor(canvas, x, w, l, bottom, top):
    # res_high_po along y with the kit's 2 um contact heads
    if w != 0.35:
        sys.exit(f"layout/core.py: res_high_po is drawn 0.35 um wide only, not {w}")
    centre = x + 0.635
    length = l + 4.16
    canvas.box("poly", centre - 0.175, 0, centre + 0.175, length)
    canvas.box("polyres", centre - 0.175, 2.08, centre + 0.175, 2.08 + l)
    canvas.box("rpm", centre - 0.635, -0.2, centre + 0.635, length + 0.2)
    canvas.box("psdm", centre - 0.285, -0.11, centre + 0.285, length + 0.11)
    canvas.box("npc", centre - 0.27, -0.095, centre + 0.27, length + 0.095)
    for y in (0, length - 2.16):
        canvas.box("licon", centre - 0.095, y + 0.08, centre + 0.095, y + 2.08)
        canvas.box("li", centre - 0.175, y, centre + 0.175, y + 2.16)
        canvas.column("mcon", centre, y, y + 2.16)
        canvas.box("met1", centre - 0.13, y + 0.025, centre + 0.13, y + 2.135)
    return 1.27, [("down", centre, 0.025, bottom), ("up", centre, length - 0.025, top)]


def mim(canvas, x, y, w, l):
    canvas.box("met3", x - 0.2, y - 0.2, x + w + 0.2, y + l + 0.2)
    canvas.box("capm", x, y, x + w, y + l)
    canvas.box("met4", x + 0.2, y + 0.2, x + w - 0.2, y + l - 0.2)
    for i in range(int(w - 1.0) + 1):
        for j in range(int(l - 1.0) + 1):
            canvas.box("via3", x + 0.5 + i, y + 0.5 + j, x + 0.7 + i, y + 0.7 + j)


# rows

def place(canvas, items, height):
    pins, spans = [], []
    x = 0
    for item in items:
        kind = item[0]
        if kind == "strip":
            width, new = strip(canvas, x, *item[1:])
        elif kind == "tap":
            width, new = tap(canvas, x, height, *item[1:])
        elif kind == "res":
            width, new = resistor(canvas, x + 0.7, *item[1:])
            width += 1.4
        spans.append((x, x + width))
        pins += new
        x += width + GAP
    taps = [item for item in items if item[0] == "tap"]
    if len(taps) > 1:
        rail(canvas, spans[0][0], spans[-1][1], taps[0][1])
    return pins, spans


def row_height(items):
    return max([item[2] for item in items if item[0] == "strip"] or [1.0])


def plain_row(canvas, items, well):
    height = row_height(items)
    pins, spans = place(canvas, items, height)
    if well == "n":
        canvas.box("nwell", -0.6, RAIL - 0.6, spans[-1][1] + 0.6, height + 0.6)
    return pins


def isolated_row(canvas, holes):
    # p-well holes in one deep n-well, split by n-well bars with VDD taps
    height = max(row_height(items) for items in holes)
    pins = tap(canvas, 0, height, "n", "VDD")[1]
    x = TAP + 0.7
    wells = db.Region()
    for index, items in enumerate(holes):
        hole = canvas.layout.create_cell(f"{canvas.cell.name}_hole{index}")
        hole_pins, spans = place(Canvas(canvas.layout, hole), items, height)
        canvas.cell.insert(db.CellInstArray(hole.cell_index(), db.Trans(snap(x + 0.6), 0)))
        pins += [(d, px + x + 0.6, py, net) for d, px, py, net in hole_pins]
        right = x + 0.6 + spans[-1][1] + 0.6
        wells.insert(db.Box(snap(x), snap(RAIL - 0.6), snap(right), snap(height + 0.6)))
        pins += tap(canvas, right + 0.7, height, "n", "VDD")[1]
        x = right + 0.7 + TAP + 0.7
    deep = wells.bbox().enlarged(snap(1.5), snap(1.5))
    canvas.region("dnwell", db.Region(deep))
    canvas.region("nwell", db.Region(deep.enlarged(snap(0.5), snap(0.5))) - wells)
    return pins


# wires: met1 stubs to met2 tracks along each row, tracks to met3 trunks left of the rows

def stub(canvas, x, y, track, direction):
    end = track + 0.16 if direction == "up" else track - 0.16
    canvas.box("met1", x - 0.13, y, x + 0.13, end)
    canvas.box("via", x - 0.075, track - 0.075, x + 0.075, track + 0.075)


def track(canvas, left, right, y, trunk=None):
    if trunk is not None:
        canvas.box("via2", trunk - 0.1, y - 0.1, trunk + 0.1, y + 0.1)
        left = trunk - 0.04
    canvas.box("met2", left - 0.16, y - 0.16, right + 0.16, y + 0.16)


def wired_nets(pins, direction, trunks):
    nets = [net for d, _, _, net in pins if d == direction]
    return [net for net in dict.fromkeys(nets) if net in trunks or nets.count(net) > 1]


def assemble(layout, top, rows, ports, capacitor):
    canvas = Canvas(layout, top)

    # trunks: ports, then every net that leaves its own set of tracks
    seen = {}
    for index, (_, pins) in enumerate(rows):
        for direction, _, _, net in pins:
            seen.setdefault(net, set()).add((index, direction))
    names = list(ports)
    if capacitor:
        # the bottom plate is strapped to the first trunk
        names.remove(capacitor[2])
        names.insert(0, capacitor[2])
    names += sorted(net for net, places in seen.items() if len(places) > 1 and net not in ports)
    trunks = {net: -2.0 - index * TRUNK_PITCH for index, net in enumerate(names)}
    ends = {net: [] for net in names}

    # rows from the top down, each between its gate and diffusion tracks
    y = 0.0
    starts = []
    for cell, pins in rows:
        starts.append(y)
        up, down = wired_nets(pins, "up", trunks), wired_nets(pins, "down", trunks)
        tracks = {(net, "up"): y - index * PITCH for index, net in enumerate(reversed(up))}
        y -= len(up) * PITCH + 0.6
        box = cell.dbbox()
        shift = y - box.top
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(0, snap(shift))))
        y = box.bottom + shift - 0.8
        tracks.update({(net, "down"): y - index * PITCH for index, net in enumerate(down)})
        y -= len(down) * PITCH + 0.6

        for (net, direction), ty in tracks.items():
            xs = [px for d, px, _, n in pins if n == net and d == direction]
            track(canvas, min(xs), max(xs), ty, trunks.get(net))
            if net in trunks:
                ends[net].append(ty)
        for direction, px, py, net in pins:
            if (net, direction) in tracks:
                stub(canvas, px, py + shift, tracks[(net, direction)], direction)

    # MIM over the rows from its starting row down
    if capacitor:
        width, length, low, high, first_row = capacitor
        cap_x, cap_top = 1.5, starts[first_row]
        mim(canvas, cap_x, cap_top - length, width, length)
        strap_y = cap_top - length / 2
        canvas.box("met3", trunks[low] - 0.2, strap_y - 1.0, cap_x, strap_y + 1.0)
        ends[low].append(strap_y)
        via_y = cap_top - 1.0
        x = trunks[high]
        canvas.box("via3", x - 0.1, via_y - 0.1, x + 0.1, via_y + 0.1)
        canvas.box("met4", x - 0.3, via_y - 0.4, cap_x + 1.2, via_y + 0.4)
        ends[high].append(via_y)

    for net, ys in ends.items():
        x = trunks[net]
        # a port on one track alone still needs met3's minimum area of 0.24 um2
        low, high = min(ys) - 0.2, max(max(ys) + 0.2, min(ys) + 0.6)
        canvas.box("met3", x - 0.2, low, x + 0.2, high)
        if net in ports:
            label = db.Text(net, db.Trans(snap(x), snap((min(ys) + max(ys)) / 2)))
            top.shapes(layout.layer(*LAYERS["met3_label"])).insert(label)

    top.flatten(True)


def build(name, rows, ports, capacitor=None):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    drawn = []
    for index, segments in enumerate(rows):
        # a row holds one or more segments side by side, each with its own well
        cell = layout.create_cell(f"row{index}")
        pins, x = [], None
        for part, (well, content) in enumerate(segments):
            piece = layout.create_cell(f"row{index}_{part}")
            canvas = Canvas(layout, piece)
            new = isolated_row(canvas, content) if well == "iso" else plain_row(canvas, content, well)
            box = piece.dbbox()
            offset = 0 if x is None else x - box.left
            cell.insert(db.CellInstArray(piece.cell_index(), db.Trans(snap(offset), 0)))
            pins += [(d, px + offset, py, net) for d, px, py, net in new]
            x = box.right + offset + 2.0
        drawn.append((cell, pins))
    assemble(layout, top, drawn, ports, capacitor)
    return layout


# netlists

def read_netlist(cell):
    # name -> (nets, model, parameters)
    devices = {}
    with open(os.path.join("circuit", f"{cell}.spice")) as handle:
        for line in handle:
            words = line.split("$")[0].split()
            if not words or not words[0].lower().startswith("x"):
                continue
            nets = [word for word in words[1:] if "=" not in word]
            parameters = dict(word.split("=") for word in words[1:] if "=" in word)
            devices[words[0]] = (nets[:-1], nets[-1], {k: float(v) for k, v in parameters.items()})
    return devices


def size(devices, name):
    parameters = devices[name][2]
    return parameters["w"], parameters["l"]


def chain(devices, names, kind, per_strip):
    # series devices in netlist order, folded into strips
    w, l = size(devices, names[0])
    strips = []
    for start in range(0, len(names), per_strip):
        group = names[start:start + per_strip]
        terms = [devices[group[0]][0][0]]
        for index, name in enumerate(group):
            _, gate, source, _ = devices[name][0]
            terms += [gate, source if index == len(group) - 1 else None]
        strips.append(("strip", kind, w, l, terms))
    return strips


def fingers(source, gate, drain, count):
    terms = [source]
    for index in range(count):
        terms += [gate, drain if index % 2 == 0 else source]
    return terms


def mirror_units(gate, source_of, drain_of, w, l):
    # every unit on its own diffusion, so that each sees the same edges
    items = []
    for unit in "dOOOMOOOMOOOd":
        items.append(("strip", "p", w, l, [source_of[unit], "VDD" if unit == "d" else gate, drain_of[unit]]))
    return items


# rt_core placement

def core():
    devices = read_netlist("rt_core")
    names = list(devices)

    # mirror row and cascode row in the same order
    mirror = mirror_units("PBIAS", {"d": "VDD", "M": "VDD", "O": "VDD"},
                          {"d": "VDD", "M": "nsrc", "O": "nout"}, *size(devices, "xmp0a"))
    cascode = mirror_units("PCAS", {"d": "VDD", "M": "nsrc", "O": "nout"},
                           {"d": "VDD", "M": "NB", "O": "VSENSE"}, *size(devices, "xmc0a"))
    bias = ("strip", "p", *size(devices, "xmpc"), ["PCAS", "PCAS", "VDD"])
    # the triode pair and the SU resistor sit beside the cascodes
    triode = [("tap", "p", "VSS"), *chain(devices, ["xm6a", "xm6b"], "n", 2),
              ("res", *size(devices, "xrsu"), "VSENSE", "SU"), ("tap", "p", "VSS")]
    rows = [[("n", [("tap", "n", "VDD"), *mirror, bias, ("tap", "n", "VDD")])],
            [("n", [("tap", "n", "VDD"), *cascode, ("tap", "n", "VDD")]), ("p", triode)]]

    # m1 pairs in one strip with a dummy at each end
    tops = [name for name in names if name.startswith("xm1") and name.endswith("t")]
    pairs = ["VSS", "VSS", "VSS"]
    for index in range(len(tops)):
        pairs += ["natt", None, "natt", "nx" if index % 2 == 0 else "VSS"]
    pairs += ["VSS", "VSS"]
    rows.append([("p", [("tap", "p", "VSS"), ("strip", "n", *size(devices, tops[0]), pairs), ("tap", "p", "VSS")])])

    # follower sink and cascode bias sink
    strips = []
    for prefix in ("xms", "xmcs"):
        stack = [name for name in names if name[:-1] == prefix]
        strips += chain(devices, stack, "n", 4)
    follower, *cascode_sink = strips

    # power-down switches beside the follower sink
    pull_downs = ("strip", "n", *size(devices, "xmpdb"), ["NB", "PD", "VSS", "PD", "SU"])
    pull_up = [("tap", "n", "VDD"), *chain(devices, ["xmpdp"], "p", 1), ("tap", "n", "VDD")]
    rows.append([("p", [("tap", "p", "VSS"), follower, pull_downs, ("tap", "p", "VSS")]), ("n", pull_up)])
    for item in cascode_sink:
        rows.append([("p", [("tap", "p", "VSS"), item, ("tap", "p", "VSS")])])

    # isolated wells, each tapped to its bulk net
    m2_w, m2_l = size(devices, "xm2")
    m2c_w, m2c_l = size(devices, "xm2c")
    mf_w, mf_l = size(devices, "xmf")
    holes = [
        ("natt", ("strip", "n", m2_w / 4, m2_l, fingers("natt", "SU", "nd", 4))),
        ("nd", ("strip", "n", m2c_w / 20, m2c_l, fingers("nd", "SU", "NB", 20))),
        ("nx", ("strip", "n", *size(devices, "xm3a"), fingers("nx", "VSENSE", "VSENSE", 4))),
        ("PBIAS", ("strip", "n", mf_w / MF_FINGERS, mf_l, fingers("PBIAS", "NB", "VDD", MF_FINGERS))),
    ]
    rows.append([("iso", [[("tap", "p", bulk), item, ("tap", "p", bulk)] for bulk, item in holes])])

    # the MIM lies over the sinks and wells, away from the mirror
    return rows, (*size(devices, "xcnb"), "VSS", "NB", 3)


# rt_startup placement

def startup():
    devices = read_netlist("rt_startup")
    pull_up = [("tap", "n", "VDD"), *chain(devices, ["xmpa", "xmpb", "xmpc"], "p", 3), ("tap", "n", "VDD")]
    sense = [("tap", "p", "VSS")]
    for name in ("xmsn", "xmcl", "xmj", "xmk"):
        sense += chain(devices, [name], "n", 1)
    sense.append(("tap", "p", "VSS"))
    return [[("n", pull_up)], [("p", sense)]], None


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else "build/layout"
    os.makedirs(folder, exist_ok=True)
    for name, ports, plan in (("rt_startup", STARTUP_PORTS, startup), ("rt_core", CORE_PORTS, core)):
        rows, capacitor = plan()
        # written under a name of this process and then renamed, so that two make targets that
        # draw at once never leave a cell half written for the other's runs
        path = os.path.join(folder, f"{name}.gds")
        partial = os.path.join(folder, f".{name}.{os.getpid()}.gds")
        build(name, rows, ports, capacitor).write(partial)
        os.replace(partial, path)


if __name__ == "__main__":
    main()
