"""Draws hb_core from its schematic netlist with the kit's device generators in Magic.

Every transistor finger is a generated device with its own guard ring, placed in one row
in the order of the groups below; devices whose body is not VSS sit in deep n-well islands,
one per body net, where a device of many fingers is one generated row of shared fingers.
The replica and the follower-gate stack are two rows of shared fingers each, with a dummy
finger at every row end. Each pin is strapped up on metal2 to its net's metal3 track in a channel
above the row. The MIM units stand in arrays above the channel, and their plates drop on
metal4 straps through the gaps between unit columns to the same tracks. Tracks are packed
by the left-edge rule. Writes build/layout/hb_core.mag and hb_core.gds."""

import re
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "layout"
RC = Path("/opt/pdk") / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
UNIT = 200

PORTS = ("VDD VSS PD SSEN RAISE BOOST READY IM_P IM_N VDREF IB IB2 CODE10 CODE11 CODE12 "
         "CODE13 VSN VSNS VBFB VBIAS").split()

STRAP = 0.6          # pitch of strap columns, um
TRACK = 1.3          # pitch of metal3 tracks, wide against coupling between nets
M4_PITCH = 0.8       # pitch of metal4 straps in a gap between MIM columns


def u(value):
    return int(round(value * UNIT))


# netlist

def read_cells(path, cells):
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    name = None
    for raw in text.splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".include":
            read_cells(Path(path).parent / words[1], cells)
        elif words[0].lower() == ".subckt":
            name = words[1]
            cells[name] = {"ports": words[2:], "lines": []}
        elif words[0].lower() == ".ends":
            name = None
        elif name:
            cells[name]["lines"].append(words)
    return cells


def flatten(cells, cell, prefix="", nets=None):
    nets = nets or {p: p for p in cells[cell]["ports"]}
    devices = []
    for words in cells[cell]["lines"]:
        name = words[0]
        if name[0].lower() == "c":
            continue
        params = dict(w.split("=") for w in words if "=" in w)
        pins = [w for w in words[1:] if "=" not in w]
        model = pins[-1]
        local = [nets.get(p, prefix + p) for p in pins[:-1]]
        if model in cells:
            devices += flatten(cells, model, prefix + name + "_",
                               dict(zip(cells[model]["ports"], local)))
        else:
            devices.append({"name": prefix + name, "model": model.replace("sky130_fd_pr__", ""),
                            "nets": local, "w": float(params.get("w", 0)),
                            "l": float(params.get("l", 0)), "m": int(params.get("m", 1))})
    return devices


# magic

def magic(script, log):
    tcl = OUT / (log + ".tcl")
    tcl.write_text(script + "\nquit -noprompt\n")
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(RC), str(tcl)],
                         cwd=OUT, capture_output=True, text=True, timeout=1200)
    (OUT / (log + ".log")).write_text(run.stdout + run.stderr)
    if run.returncode:
        sys.exit("magic failed, see %s" % (OUT / (log + ".log")))
    return run.stdout


def layers_of(path):
    layers = defaultdict(list)
    layer = None
    for line in Path(path).read_text().splitlines():
        if line.startswith("<< "):
            layer = line[3:-3]
        elif line.startswith("rect ") and layer:
            layers[layer].append(tuple(int(v) for v in line.split()[1:5]))
    return layers


def extent(boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes),
            max(b[2] for b in boxes), max(b[3] for b in boxes))


def run_generators(holder, generators, pitch):
    """Places each kit generator in a holder cell, pitch um apart, and returns the generated
    cells' names in the same order."""
    lines = ["load %s -silent" % holder]
    for index, generator in enumerate(generators):
        lines += ["box %dum 0 %dum 0" % (index * pitch, index * pitch),
                  "magic::gencell sky130::sky130_fd_pr__" + generator]
    magic("\n".join(lines + ["save " + holder, "writeall force"]), holder)
    words = (OUT / (holder + ".mag")).read_text().split()
    names = {words[i + 2]: words[i + 1] for i, word in enumerate(words) if word == "use"}
    return [names[generator.split()[1]] for generator in generators]


def generate(keys):
    """One generated cell for each model and size; returns their names and pin places."""
    generators = []
    for index, (model, w, l) in enumerate(keys):
        if model.startswith("res"):
            # about thirty segments, where Magic's extracted length of the snake comes within
            # 0.3% of its drawn length, each on the 10 nm grid, or the snake leaves slivers
            segments = 32
            while segments > 2 and abs(l * 100 / segments - round(l * 100 / segments)) > 1e-6:
                segments -= 2
            generator = "%s_0p35 k%d w %g l %g nx %d snake 1" % (model, index, w, l / segments, segments)
        elif model.startswith("cap"):
            generator = "%s k%d w %g l %g" % (model, index, w, l)
        else:
            generator = "%s k%d w %g l %g nf 1 botc 0" % (model, index, w, l)
        generators.append(generator)
    names = run_generators("devices", generators, 60)
    cells = {}
    for index, key in enumerate(keys):
        cell = names[index]
        layers = layers_of(OUT / (cell + ".mag"))
        if key[0].startswith("cap"):
            m4 = layers["metal4"]
            x1, y1, x2, y2 = extent(layers["metal3"])
            strip = [b for b in m4 if b[0] > x2 - 120]
            cells[key] = {"cell": cell, "box": extent(layers["metal3"] + m4),
                          "top": extent([b for b in m4 if b not in strip]), "bottom": extent(strip)}
            continue
        if key[0].startswith("res"):
            ends = sorted(layers["xpolycontact"])
            cells[key] = {"cell": cell, "box": extent([b for v in layers.values() for b in v]),
                          "a": ends[0], "b": ends[-1], "ring": extent(layers["locali"])}
            continue
        metal = layers["metal1"]
        pad_bottom = min(b[1] for b in metal if b[0] < 0 < b[2])
        pads = [b for b in metal if b[1] >= pad_bottom]
        strips = [b for b in metal if b[1] < pad_bottom and (b[2] <= 0 or b[0] >= 0)]
        ring = extent(layers["locali"])
        cells[key] = {"cell": cell, "box": extent([b for v in layers.values() for b in v]),
                      "s": extent([b for b in strips if b[2] <= 0]),
                      "d": extent([b for b in strips if b[0] >= 0]),
                      "g": extent(pads), "ring": ring}
    return cells


def grow(box, dx, dy):
    return (box[0] - dx, box[1] - dy, box[2] + dx, box[3] + dy)


def generate_rows(devices):
    """One generated row of shared fingers for each device, gates contacted above only. Its box
    keeps the deep n-well's ring clear of the row's p-well."""
    if not devices:
        return {}
    generators = ["%s g%d w %g l %g nf %d botc 0" % (d["model"], index, d["w"], d["l"], d["m"])
                  for index, d in enumerate(devices)]
    names = run_generators("rows", generators, 300)
    rows = {}
    for index, d in enumerate(devices):
        cell = names[index]
        layers = layers_of(OUT / (cell + ".mag"))
        contacts = layers["polycont"]
        rows[d["row"]] = {
            "cell": cell, "ring": extent(layers["locali"]),
            "box": grow(extent(layers["pwell"]), u(2.6), u(1.2)),
            "diffusions": sorted({(b[0] + b[2]) // 2 for b in layers["ndiffc"]}),
            "pads": (min(b[1] for b in contacts) - 6, max(b[3] for b in contacts) + 6),
            "last_pad": max((b[0] + b[2]) // 2 for b in contacts)}
    return rows


# drawing

class Layout:
    def __init__(self):
        self.paint = defaultdict(list)
        self.uses = []
        self.labels = []

    def rect(self, layer, x1, y1, x2, y2):
        self.paint[layer].append((min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def via(self, kind, x, y):
        cut, low, high, size, margin = {
            "mcon": ("viali", "locali", "metal1", 34, 12),
            "via1": ("via1", "metal1", "metal2", 52, 12),
            "via2": ("via2", "metal2", "metal3", 56, 16),
            "via3": ("via3", "metal3", "metal4", 64, 16)}[kind]
        h = size // 2
        self.rect(cut, x - h, y - h, x + h, y + h)
        for layer in (low, high):
            self.rect(layer, x - h - margin, y - h - margin, x + h + margin, y + h + margin)

    def merge(self, other, dy):
        for layer, boxes in other.paint.items():
            self.paint[layer] += [(a, b + dy, c, d + dy) for a, b, c, d in boxes]
        for use in other.uses:
            cell, x, y, flip = use if len(use) == 4 else use + (1,)
            self.uses.append((cell, x, y + dy, flip))
        self.labels += other.labels

    def write(self, path):
        lines = ["magic", "tech sky130A", "magscale 1 2", "timestamp 0"]
        for index, use in enumerate(self.uses):
            cell, x, y, flip = use if len(use) == 4 else use + (1,)
            lines += ["use %s u%d" % (cell, index), "transform 1 0 %d 0 %d %d" % (x, flip, y),
                      "box 0 0 0 0"]
        for layer in sorted(self.paint):
            lines.append("<< %s >>" % layer)
            lines += ["rect %d %d %d %d" % b for b in self.paint[layer]]
        lines.append("<< labels >>")
        for number, (layer, box, text) in enumerate(self.labels, 1):
            lines += ["flabel %s s %d %d %d %d 0 FreeSans 200 0 0 0 %s" % ((layer,) + box + (text,)),
                      "port %d nsew" % number]
        Path(path).write_text("\n".join(lines + ["<< end >>"]) + "\n")


# placement and wiring

class Router:
    """Strap columns on metal2 (devices, below the channel) or metal4 (MIM, above it), each
    ending on its net's metal3 track."""

    def __init__(self, layout):
        self.layout = layout
        self.columns = []           # net, x, y of the strap's far end, layer

    def strap(self, net, x, y, layer="metal2"):
        self.columns.append((net, x, y, layer))

    def track_at(self, net):
        return self.bottom + u(0.6) + self.track_of[net] * u(TRACK)

    def tracks(self, bottom):
        self.bottom = bottom
        spans = defaultdict(list)
        for net, x, _, _ in self.columns:
            spans[net].append(x)
        ends = []
        self.track_of = {}
        for net in sorted(spans, key=lambda n: min(spans[n])):
            low, high = min(spans[net]), max(spans[net])
            for index, end in enumerate(ends):
                if end + u(1.0) < low:
                    ends[index] = high
                    break
            else:
                index = len(ends)
                ends.append(high)
            self.track_of[net] = index
            y = self.track_at(net)
            self.layout.rect("metal3", low - u(0.3), y - 44, high + u(0.3), y + 44)
        self.top = bottom + u(0.6) + len(ends) * u(TRACK)
        return self.top

    def finish(self):
        for net, x, y, layer in self.columns:
            if layer == "spine":
                continue
            track = self.track_at(net)
            width = 20 if layer == "metal2" else 30
            self.layout.rect(layer, x - width, min(y, track), x + width, max(y, track))
            self.layout.via("via2" if layer == "metal2" else "via3", x, track)

    def label(self, net):
        track = self.track_at(net)
        x = min(x for n, x, _, layer in self.columns if n == net and layer != "spine")
        self.layout.labels.append(("metal3", (x - u(0.3), track - 44, x - u(0.3) + 60, track + 44), net))


def place_mos(layout, router, info, net_of, x, y0=0):
    """One finger at x; returns its right edge."""
    box = info["box"]
    half = lambda b: (b[0] + b[2]) // 2
    sx, dx = half(info["s"]), half(info["d"])
    column_s = min(sx, -u(STRAP))
    column_d = max(dx, u(STRAP))
    ring = info["ring"]
    column_b = min(ring[0], column_s) - u(STRAP)
    left = min(box[0], column_b - u(0.3))
    origin = x - left
    layout.uses.append((info["cell"], origin, y0))

    # source and drain
    sy = y0 + (info["s"][1] + info["s"][3]) // 2
    for pin, strip, column, edge in (("s", sx, column_s, info["s"][0] + 12),
                                     ("d", dx, column_d, info["d"][2] - 12)):
        if strip != column:
            layout.rect("metal1", origin + edge, sy - 38, origin + column, sy + 38)
        layout.via("via1", origin + column, sy)
        router.strap(net_of[pin], origin + column, sy)

    # gate, from above its pad
    pad = info["g"]
    y = y0 + pad[3] + u(0.45)
    layout.rect("metal1", origin - 23, y0 + pad[1], origin + 23, y)
    layout.via("via1", origin, y)
    router.strap(net_of["g"], origin, y)

    # body, from the ring's lower left corner
    cx, cy = ring[0] + 48, y0 + ring[1] + 17
    layout.via("mcon", origin + cx, cy)
    layout.rect("metal1", origin + column_b, cy - 23, origin + cx, cy + 23)
    layout.via("via1", origin + column_b, cy)
    router.strap(net_of["b"], origin + column_b, cy)
    return origin + max(box[2], column_d + u(0.3))


def place_res(layout, router, info, net_of, x):
    """A snaked poly resistor with both ends at its foot, strapped up through its body."""
    ring = info["ring"]
    column_b = ring[0] - u(STRAP)
    origin = x - column_b + u(0.3)
    layout.uses.append((info["cell"], origin, 0))
    for pin in "ab":
        end = info[pin]
        cx, cy = origin + (end[0] + end[2]) // 2, (end[1] + end[3]) // 2
        layout.via("mcon", cx, cy)
        layout.via("via1", cx, cy)
        router.strap(net_of[pin], cx, cy)
    cx, cy = ring[0] + 48, ring[1] + 17
    layout.via("mcon", origin + cx, cy)
    layout.rect("metal1", origin + column_b, cy - 23, origin + cx, cy + 23)
    layout.via("via1", origin + column_b, cy)
    router.strap(net_of["body"], origin + column_b, cy)
    return origin + info["box"][2] + u(1.0)  # poly.9 wants 0.48 um from poly resistor to diffusion


def place_array(layout, router, columns, cells, x, bottom):
    """MIM units in columns standing on bottom, each column a list of (key, top net,
    bottom net) from the lowest up. Top plates leave to the left gap and bottom plates to the
    right gap on metal4, and drop to the channel. Returns the right edge."""
    gap_units = [0] * (len(columns) + 1)
    for index, column in enumerate(columns):
        gap_units[index] += len(column)
        gap_units[index + 1] += len(column)
    gaps = [u(1.2) + n * u(M4_PITCH) for n in gap_units]
    left = x
    for index, column in enumerate(columns):
        width = max(cells[key]["box"][2] - cells[key]["box"][0] for key, _, _ in column)
        centre = left + gaps[index] + width // 2
        y = bottom
        for row, (key, top_net, bottom_net) in enumerate(column):
            info = cells[key]
            box = info["box"]
            origin_y = y - box[1]
            layout.uses.append((info["cell"], centre, origin_y))

            # top plate to the left gap, at the row's own place from the right
            top = info["top"]
            xs = left + gaps[index] - u(0.6) - row * u(M4_PITCH)
            ys = origin_y + (top[1] + top[3]) // 2
            layout.rect("metal4", xs - 30, ys - 30, centre + top[0] + 60, ys + 30)
            router.strap(top_net, xs, ys, "metal4")

            # bottom plate to the right gap
            strip = info["bottom"]
            xb = centre + width // 2 + u(0.6) + row * u(M4_PITCH)
            yb = origin_y + (strip[1] + strip[3]) // 2 - u(1.0)
            layout.rect("metal4", centre + strip[2] - 60, yb - 30, xb + 30, yb + 30)
            router.strap(bottom_net, xb, yb, "metal4")
            y += box[3] - box[1] + u(2.0)
        left = centre + width // 2
    return left + gaps[-1]


def place_replica(layout, router, info, fingers, net_of, x):
    """The replica as two rows of fingers sharing the drain bus between them, source buses
    above and below, from x; returns the right edge. Each row ends in a dummy finger on
    either side whose gate and both diffusions are on the source net, so the edge fingers see
    the same neighbours as the inner ones. The generator contacts even fingers below and odd
    fingers above; the active gates meet on the upper bar and on a lower bar under the ring,
    clear of the left dummy's contact."""
    pitch = 96
    half = fingers // 2
    count = half + 2
    box = info["box"]
    origin = x - box[0] + u(1.2)
    rows = (0, box[3] * 2 + u(2.0) + 200)
    buses = {"VSN_low": (box[1] - 100 - 400, box[1] - 100),
             "d": (box[3] + 100, box[3] + 500),
             "VSN_high": (rows[1] + box[3] + 100, rows[1] + box[3] + 500)}
    diffusion = lambda k: origin + (k - count // 2) * pitch
    finger = lambda f: diffusion(f) + pitch // 2
    span = (diffusion(-1) - 60, diffusion(count) + 60)
    for name, (y1, y2) in buses.items():
        layout.rect("metal3", span[0], y1, span[1], y2)
    gate_x = diffusion(-1)
    right = origin + box[2]
    low_bar = (-780, -734)
    for row, y in enumerate(rows):
        flip = -1 if row else 1
        local = lambda v: y + flip * v
        rect = lambda layer, x1, v1, x2, v2: layout.rect(layer, x1, local(v1), x2, local(v2))
        layout.uses.append((info["cell"], origin, y, flip))
        source_bus = buses["VSN_low"] if row == 0 else buses["VSN_high"]
        source_v = flip * ((source_bus[0] + source_bus[1]) // 2 - y)
        drain_v = flip * ((buses["d"][0] + buses["d"][1]) // 2 - y)

        # diffusions: the outer two belong to the dummies
        for k in range(count + 1):
            drain = k % 2 == 0 and 0 < k < count
            via_v = 300 if drain else -300
            bus_v = drain_v if drain else source_v
            layout.via("via1", diffusion(k), local(via_v))
            rect("metal2", diffusion(k) - 20, via_v, diffusion(k) + 20, bus_v)
            layout.via("via2", diffusion(k), local(bus_v))
        for first in (0, count - 1):
            rect("metal1", diffusion(first), -338, diffusion(first + 1), -262)
            rect("metal2", diffusion(first) - 44, -262, diffusion(first + 1) + 44, source_v - 44)

        # active gates
        rect("metal1", gate_x - 23, 532, finger(count - 3) + 29, 578)
        rect("metal1", gate_x - 23, low_bar[0], finger(count - 2) + 29, low_bar[1])
        for f in range(2, count - 1, 2):
            rect("metal1", finger(f) - 23, low_bar[1], finger(f) + 23, -532)
        rect("metal1", gate_x - 23, low_bar[0], gate_x + 23, 578)
        layout.via("via1", gate_x, y)

        # dummy gates, lifted clear of the diffusion strips before the via
        for f, side in ((0, -1), (count - 1, 1)):
            rect("metal1", finger(f) - 29, side * 555, finger(f) + 29, side * 640)
            layout.via("via1", finger(f), local(side * 640))
            rect("metal2", finger(f) - 20, side * 640, finger(f) + 20, -338)

        ring_y = local(-(info["ring"][3] - 17))
        layout.via("mcon", origin + info["ring"][2] - 48, ring_y)
        layout.rect("metal1", origin + info["ring"][2] - 48, ring_y - 23, right + u(1.8), ring_y + 23)
        layout.via("via1", right + u(1.8), ring_y)
    top = buses["VSN_high"][1]
    layout.rect("metal2", gate_x - 20, rows[0], gate_x + 20, top + 200)
    router.strap(net_of["g"], gate_x, top + 200)
    layout.rect("metal2", right + u(1.8) - 20, rows[0] + box[1], right + u(1.8) + 20, top + 200)
    router.strap(net_of["b"], right + u(1.8), top + 200)
    d_y = (buses["d"][0] + buses["d"][1]) // 2
    layout.rect("metal3", span[1] - 100, buses["d"][0], right + u(0.6) + 60, buses["d"][1])
    layout.via("via2", right + u(0.6), d_y)
    router.strap(net_of["d"], right + u(0.6), d_y)
    for xs in (span[0] + u(2), (span[0] + span[1]) // 2, span[1] - u(2)):
        layout.rect("metal4", xs - 150, (buses["VSN_low"][0] + buses["VSN_low"][1]) // 2 - 50,
                    xs + 150, (buses["VSN_high"][0] + buses["VSN_high"][1]) // 2 + 50)
        for bus in ("VSN_low", "VSN_high"):
            for dx in (-80, 80):
                layout.via("via3", xs + dx, (buses[bus][0] + buses[bus][1]) // 2)
    vsn_x = diffusion(1)
    router.strap(net_of["s"], vsn_x, (buses["VSN_high"][0] + buses["VSN_high"][1]) // 2, "metal2")
    layout.via("via2", vsn_x, (buses["VSN_high"][0] + buses["VSN_high"][1]) // 2)
    return right + u(3.0), top


def place_fingers(layout, router, info, net_of, x):
    """A device of many equal fingers as one row of shared diffusions, sources to a metal3 bus
    below and drains to one above, gates joined by a bar over their upper contacts; returns
    the right edge. Its deep n-well then holds only the row, not a guard ring for each finger."""
    box = info["box"]
    diffusions = info["diffusions"]
    left = diffusions[0] - 100
    origin = x - box[0]
    sources = (box[1] - 500, box[1] - 100)
    drains = (box[3] + 100, box[3] + 500)
    source_y = sum(sources) // 2
    drain_y = sum(drains) // 2
    right = origin + box[2]
    layout.uses.append((info["cell"], origin, 0))
    for k, dx in enumerate(diffusions):
        drain = k % 2 == 1
        via_y, bus_y = (300, drain_y) if drain else (-300, source_y)
        layout.via("via1", origin + dx, via_y)
        layout.rect("metal2", origin + dx - 20, min(via_y, bus_y), origin + dx + 20, max(via_y, bus_y))
        layout.via("via2", origin + dx, bus_y)
    layout.rect("metal3", origin + diffusions[0] - 60, sources[0], right + u(1.4) + 60, sources[1])
    layout.rect("metal3", origin + diffusions[1] - 60, drains[0], right + u(0.6) + 60, drains[1])

    # gates, out past the first diffusion
    pad_low, pad_high = info["pads"]
    layout.rect("metal1", origin + left - 23, pad_low, origin + info["last_pad"] + 46, pad_high)
    layout.rect("metal1", origin + left - 23, pad_low, origin + left + 23, pad_high + 100)
    layout.via("via1", origin + left, pad_high + 73)
    router.strap(net_of["g"], origin + left, pad_high + 73)

    layout.via("via2", right + u(0.6), drain_y)
    router.strap(net_of["d"], right + u(0.6), drain_y)
    layout.via("via2", right + u(1.4), source_y)
    router.strap(net_of["s"], right + u(1.4), source_y)

    ring = info["ring"]
    cx, cy = origin + ring[2] - 48, ring[1] + 17
    layout.via("mcon", cx, cy)
    layout.rect("metal1", cx, cy - 23, right + u(2.2), cy + 23)
    layout.via("via1", right + u(2.2), cy)
    router.strap(net_of["b"], right + u(2.2), cy)
    return right + u(2.8)


def place_island(layout, router, library, group, x):
    """Devices whose body is their own net, in a deep n-well with its n-well ring on VDD."""
    start = x
    infos = []
    for d in group:
        info = library[d.get("row") or (d["model"], d["w"], d["l"])]
        nets = dict(zip("dgsb", d["nets"]))
        if d.get("row"):
            x = place_fingers(layout, router, info, nets, x) + u(0.4)
        else:
            x = place_mos(layout, router, info, nets, x) + u(0.4)
        infos.append(info)
    low = min(info["box"][1] for info in infos)
    high = max(info["box"][3] + u(0.6) for info in infos)
    well = (start + u(1.5), low - u(1.0), x + u(0.5), high + u(1.0))
    layout.rect("dnwell", *well)
    ring = (well[0] - u(0.4), well[1] - u(0.4), well[2] + u(0.4), well[3] + u(0.4))
    inner = (well[0] + u(1.03), well[1] + u(1.03), well[2] - u(1.03), well[3] - u(1.03))
    for box in ((ring[0], ring[1], ring[2], inner[1]), (ring[0], inner[3], ring[2], ring[3]),
                (ring[0], ring[1], inner[0], ring[3]), (inner[2], ring[1], ring[2], ring[3])):
        layout.rect("nwell", *box)
    tap_y = (ring[1] + inner[1]) // 2
    layout.rect("nsubdiff", inner[0], tap_y - 50, inner[2], tap_y + 50)
    layout.rect("nsubdiffcont", inner[0] + 20, tap_y - 17, inner[2] - 20, tap_y + 17)
    layout.rect("locali", inner[0] + 4, tap_y - 27, inner[2] - 4, tap_y + 27)
    layout.via("mcon", inner[0] + 60, tap_y)
    column = ring[0] - u(0.6)
    layout.rect("metal1", column, tap_y - 23, inner[0] + 60, tap_y + 23)
    layout.via("via1", column, tap_y)
    router.strap("VDD", column, tap_y)
    return ring[2] + u(3.5)


def order(mos):
    """Fingers in netlist order, except that the OTA's two input devices, two fingers each,
    stand as a common-centroid quad A B B A."""
    sense = [d for d in mos if "in_sense" in d["name"]]
    ref = [d for d in mos if "in_ref" in d["name"]]
    if len(sense) == 2 and len(ref) == 2:
        first = min(mos.index(sense[0]), mos.index(ref[0]))
        rest = [d for d in mos if d not in sense + ref]
        mos = rest[:first] + [sense[0], ref[0], ref[1], sense[1]] + rest[first:]
    return mos


def mim_columns(caps):
    """The regulator's Miller units in the middle column with its rail units on either side;
    every other capacitor in columns of three units."""
    units = []
    for c in caps:
        units += [((c["model"], c["w"], c["l"]), c["nets"][0], c["nets"][1], c["name"])] * c["m"]
    miller = [unit[:3] for unit in units if "miller" in unit[3]]
    rail = [unit[:3] for unit in units if "rail" in unit[3]]
    other = [unit[:3] for unit in units if "miller" not in unit[3] and "rail" not in unit[3]]
    columns = []
    if miller:
        # a ring of dummy units, both plates on VSS, round the regulator's units
        inner = [rail[:len(rail) // 2], miller, rail[len(rail) // 2:]]
        dummy = (rail[0][0], "VSS", "VSS")
        height = max(len(c) for c in inner) + 2
        columns = [[dummy] * height]
        columns += [[dummy] + c + [dummy] * (height - 1 - len(c)) for c in inner]
        columns += [[dummy] * height]
    while other:
        columns.append(other[:3])
        other = other[3:]
    return [c for c in columns if c]


BAND = 420.0         # width of a device row, um


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    for stale in OUT.glob("*.mag"):
        stale.unlink()
    cells = read_cells(ROOT / "cells" / "hb_core.spice", {})
    read_cells(ROOT / "cells" / "hb_outn.spice", cells)
    devices = flatten(cells, "hb_core")
    caps = [d for d in devices if d["model"].startswith("cap")]
    for c in caps:
        if max(c["w"], c["l"]) > 30:
            sys.exit("%s is %g x %g um; the kit's MIM generator draws at most 30 um, so the schematic "
                     "must write it as equal units" % (c["name"], c["w"], c["l"]))
    # finger arrays at the output device's density are drawn as two rows of shared fingers
    arrays = [d for d in devices if d["model"] == "nfet_01v8" and (d["w"], d["l"]) == (5, 0.15)
              and d["m"] >= 100 and d["nets"][3] == "VSS"]
    def own_body(d):
        return d["nets"][-1] != ("VDD" if d["model"].startswith("pfet") else "VSS")
    mos = []
    for d in devices:
        if "fet" in d["model"] and own_body(d) and d["m"] >= 4:
            mos.append(dict(d, row=("row", d["name"])))
        elif ("fet" in d["model"] or d["model"].startswith("res")) and d not in arrays:
            mos += [dict(d, name="%s_%d" % (d["name"], k)) for k in range(d["m"])]
    mos = order(mos)
    keys = sorted({(d["model"], d["w"], d["l"]) for d in mos + caps if not d.get("row")})
    library = generate(keys)
    library.update(generate_rows([d for d in mos if d.get("row")]))

    # elements of the rows: plain fingers, then deep n-well islands, then the replica
    elements = []
    for d in mos:
        if not own_body(d):
            elements.append(("mos", d))
    islands = defaultdict(list)
    for d in mos:
        if own_body(d):
            islands[d["nets"][3]].append(d)
    elements += [("island", group) for group in islands.values()]
    for index, r in enumerate(arrays):
        magic("load array%d -silent\nbox 0 0 0 0\nmagic::gencell sky130::sky130_fd_pr__%s r0 "
              "w %g l %g nf %d\nsave array%d\nwriteall force"
              % (index, r["model"], r["w"], r["l"], r["m"] // 2 + 2, index), "array%d" % index)
        words = (OUT / ("array%d.mag" % index)).read_text().split()
        cell = words[words.index("use") + 1]
        layers = layers_of(OUT / (cell + ".mag"))
        info = {"cell": cell, "box": extent([b for v in layers.values() for b in v]),
                "ring": extent(layers["locali"])}
        elements.append(("replica", (info, r)))

    def draw(element, layout, router, x):
        kind, item = element
        if kind == "mos" and item["model"].startswith("res"):
            info = library[(item["model"], item["w"], item["l"])]
            return place_res(layout, router, info, dict(zip(("a", "b", "body"), item["nets"])), x)
        if kind == "mos":
            info = library[(item["model"], item["w"], item["l"])]
            return place_mos(layout, router, info, dict(zip("dgsb", item["nets"])), x) + u(0.4)
        if kind == "island":
            return place_island(layout, router, library, item, x + u(3.5))
        info, r = item
        return place_replica(layout, router, info, r["m"], dict(zip("dgsb", r["nets"])), x + u(2.0))[0]

    # rows of at most BAND, each drawn at y = 0 and then stacked with its channel above it
    rows = [[]]
    x = 0
    previous = None
    for element in elements:
        kind = element[0] if element[0] != "mos" else element[1]["model"][0]
        if previous and kind != previous:
            x += u(1.5)
        previous = kind
        trial = Layout()
        right = draw(element, trial, Router(trial), x)
        if right > u(BAND) and rows[-1]:
            rows.append([])
            x = 0
            previous = None
            right = draw(element, trial, Router(trial), x)
        rows[-1].append((element, x))
        x = right

    parts = []
    for row in rows:
        part = Layout()
        router = Router(part)
        for element, x in row:
            draw(element, part, router, x)
        low = min(b[1] for boxes in part.paint.values() for b in boxes)
        high = max(b[3] for boxes in part.paint.values() for b in boxes)
        parts.append((part, router, low, high))

    # the MIM arrays stand above the last channel; drawn once at 0 for their strap columns
    columns = mim_columns(caps)
    mim = Layout()
    mim_router = Router(mim)
    place_array(mim, mim_router, columns, library, 0, 0)

    # nets in more than one channel meet on metal4 spines left of the rows
    channel_nets = [{n for n, _, _, _ in router.columns} for _, router, _, _ in parts]
    channel_nets[-1] |= {n for n, _, _, _ in mim_router.columns}
    count = defaultdict(int)
    for nets in channel_nets:
        for net in nets:
            count[net] += 1
    spine = {net: -u(1.0 + index * M4_PITCH)
             for index, net in enumerate(sorted(n for n in count if count[n] > 1))}

    layout = Layout()
    y = 0
    track_y = defaultdict(list)
    for index, (part, router, low, high) in enumerate(parts):
        dy = y - low
        layout.merge(part, dy)
        router.layout = layout
        router.columns = [(n, cx, cy + dy, layer) for n, cx, cy, layer in router.columns]
        if index == len(parts) - 1:
            router.columns += [(n, cx, cy, layer) for n, cx, cy, layer in mim_router.columns]
        bottom = high + dy + u(1.0)
        for net in channel_nets[index]:
            if net in spine:
                router.columns.append((net, spine[net], None, "spine"))
        top = router.tracks(bottom)
        for net in router.track_of:
            track_y[net].append(router.track_at(net))
        y = top + u(2.0)

    # MIM arrays, then the straps of every channel
    last = parts[-1][1]
    shift = y + u(0.5)
    last.columns = [(n, cx, cy + shift if layer == "metal4" and cy is not None else cy, layer)
                    for n, cx, cy, layer in last.columns]
    layout.merge(mim, shift)
    for _, router, _, _ in parts:
        router.finish()
    for net, x in spine.items():
        ys = track_y[net]
        layout.rect("metal4", x - 30, min(ys) - 48, x + 30, max(ys) + 48)
        for ty in ys:
            layout.via("via3", x, ty)

    # ports on their tracks
    for net in PORTS:
        router = next((r for _, r, _, _ in parts if net in r.track_of), None)
        if router is None:
            # a port that no device of the schematic uses still gets its pin
            x0 = -u(20.0) - len(layout.labels) * u(2.0)
            layout.rect("metal3", x0, 0, x0 + u(1.0), u(1.0))
            layout.labels.append(("metal3", (x0, 0, x0 + u(1.0), u(1.0)), net))
            continue
        router.label(net)
    layout.write(OUT / "hb_core.mag")
    report = magic("load hb_core\nselect top cell\ndrc catchup\ndrc check\n"
                   "puts \"DRC_COUNT [drc list count total]\"\n"
                   "foreach {w b} [drc listall why] { puts \"DRC_WHY [llength $b] $w :: [lrange $b 0 1]\" }\n"
                   "gds write hb_core.gds", "hb_core")
    for line in report.splitlines():
        if line.startswith("DRC_"):
            print(line)


if __name__ == "__main__":
    main()
