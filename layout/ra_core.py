# ============================================================================
# ra_core.py   Layout of the ring-amplifier core over the kit's PCells
# ============================================================================
# python3 layout/ra_core.py --list build/gds/devices.json   the PCells to make
# python3 layout/ra_core.py build/gds/devices.gds build/gds/ra_core.gds
#
# Devices sit in rows. Each MOS gets a poly bar under its fingers and three
# Metal2 buses (gate below, source low, drain high), each resistor a Metal2
# bus at each contact; each pin rises on Metal3 to its net's Metal4 track in
# the channel next to it, and a Metal5 strap joins the tracks of a net that
# has them in several channels. A bent resistor (rppd or rhigh with b > 0) is
# the kit's folded PCell: b + 1 stripes of length l, as the model reads it;
# its contacts are read from the PCell's Metal1 pins in devices.gds.

import json
import re
import sys
from collections import defaultdict

SCHEMATIC = "ip/ra_core.spice"
TOP = "ra_core"

# ---- layers (GDS layer, datatype) ------------------------------------------
ACTIV, GATPOLY, CONT, METAL1 = (1, 0), (5, 0), (6, 0), (8, 0)
VIA1, METAL2, VIA2, METAL3 = (19, 0), (10, 0), (29, 0), (30, 0)
VIA3, METAL4, NWELL = (49, 0), (50, 0), (31, 0)
VIA4, METAL5 = (66, 0), (67, 0)
LABEL4 = (50, 25)
METAL1_PIN = (8, 2)
RESISTORS = ("rhigh", "rppd")

# ---- rules used (um) -------------------------------------------------------
VIA = 0.19          # Via1-3 side
PAD = 0.29          # Metal1/2 landing for a via
BUS_EXT = 1.0       # bus overhang past a device, room for risers
GAP = 2.5           # between devices in a row: two overhangs and M2 space
RISER_W = 0.2
RISER_PITCH = 0.41  # Metal3 width 0.2 + space 0.21
TRACK_W = 0.3
TRACK_PITCH = 0.6
STRAP_W = 0.3
STRAP_PITCH = 0.6   # Metal5 width 0.3, space 0.21 and margin

# Nets that a few fF of coupling moves: the summing nodes, stage 1's outputs,
# the stage-2 nodes (their pole sets the loop's phase margin), the outputs,
# and the trims' hold nodes. Their tracks and straps keep an empty place on
# either side.
SENSITIVE = {"INP", "INN", "OUTP", "OUTN", "GPP", "GNP", "GPN", "GNN",
             "XAMP/X1P", "XAMP/X1N", "XAMP/TAIL", "VHP", "VHN"}
# The hold nodes' straps keep five empty places from every other strap: 15 fF
# from a strap of SAMPLE 1.6 um away moved VHP by 13 mV at each edge of the
# sampling window, and set where the trims settle in frames.
HOLD_NETS = {"VHP", "VHN"}
HOLD_STRAP_PLACES = 6
WELL_GAP = 1.8      # NW.b1, wells of different nets
GRID = 0.005


def snap(v):
    return round(round(v / GRID) * GRID, 3)


# ============================================================================
# Schematic
# ============================================================================
def read_subckts(path):
    """Subcircuits as {name: (ports, [(instance, nodes, model, params)])}."""
    lines, subckts, current = [], {}, None
    for raw in open(path):
        line = raw.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line.strip())
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            current = words[1]
            subckts[current] = (words[2:], [])
        elif words[0].lower() == ".ends":
            current = None
        elif current and words[0][0] in "xX":
            params = dict(w.split("=") for w in words[1:] if "=" in w)
            nodes = [w for w in words[1:] if "=" not in w]
            subckts[current][1].append((words[0], nodes[:-1], nodes[-1], params))
    return subckts


def flatten(subckts, name, nets=None, prefix=""):
    """Leaf devices as (name, model, {pin: net}, params); wire loads left out."""
    ports, body = subckts[name]
    nets = nets or {p: p for p in ports}
    devices = []
    for inst, nodes, model, params in body:
        mapped = [nets.get(n, prefix + n) for n in nodes]
        if model in subckts:
            inner = dict(zip(subckts[model][0], mapped))
            devices += flatten(subckts, model, inner, prefix + inst + "/")
        elif model.startswith("sg13_lv_"):
            pins = dict(zip("dgsb", mapped))
            devices.append((prefix + inst, model[8:], pins, params))
        elif model in RESISTORS:
            devices.append((prefix + inst, model, dict(zip(("p", "m"), mapped)), params))
        elif model == "cparasitic":
            continue
        else:
            sys.exit(f"ra_core.py: no layout for {model} ({prefix + inst})")
    return devices


def um(value):
    return float(value.rstrip("u").rstrip("U"))


# ============================================================================
# Instances: a PCell, its decoration and its pin buses
# ============================================================================
class Inst:
    def __init__(self, name, kind, pins, w=0.0, l=0.0, fingers=1, bends=0, ps=None, pcells=None):
        self.name, self.kind, self.pins = name, kind, pins
        self.w, self.l, self.fingers = w, l, fingers
        self.bends, self.ps = bends, ps
        self.x = self.y = 0.0
        self.mirror, self.dy = False, 0.0   # the PCell's placement in the item
        self.shapes = []     # (layer, x0, y0, x1, y1), local
        self.buses = []      # (net, x0, x1, y), local
        self.cell = None
        self.build(pcells)

    # PCell cell names carry their sizes, so equal devices share one cell
    def build(self, pcells):
        if self.kind in ("nmos", "pmos"):
            self.build_mos()
        elif self.kind == "rhigh" and self.bends == 0:
            self.build_rhigh()
        elif self.kind in RESISTORS:
            self.build_bent(pcells)
        elif self.kind in ("ptap", "ntap"):
            # an ntap spans its well's height: its nBuLay then joins the
            # nBuLay that the rules derive from a wide well without a notch
            h = max(self.l, 1.0)
            self.cell = f"{self.kind}_l{h:g}"
            self.pcell = (self.kind + "1", {"w": "1u", "l": f"{h:g}u"})
            self.add_via1(0.5, 0.5, self.pins["t"], 0.5 - BUS_EXT, 0.5 + BUS_EXT)
            self.box = (-0.3, -0.3, 1.3, h + 0.3)
            self.height = h

    def add_via1(self, x, y, net, bus_x0, bus_x1, pad1=True, bus=True):
        h = PAD / 2
        if pad1:
            self.shapes.append((METAL1, x - h, y - h, x + h, y + h))
        self.shapes.append((VIA1, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2))
        self.shapes.append((METAL2, min(bus_x0, x - h), y - h, max(bus_x1, x + h), y + h))
        if bus:
            self.buses.append((net, min(bus_x0, x - h), max(bus_x1, x + h), y))

    def build_mos(self):
        nf, wf, l = self.fingers, self.w / self.fingers, self.l
        pitch = l + 0.38
        active = nf * pitch + 0.30
        self.cell = f"{self.kind}_w{wf:g}_l{l:g}_nf{nf}"
        self.pcell = (self.kind, {"w": f"{self.w:g}u", "l": f"{l:g}u", "ng": nf})
        left, right = -BUS_EXT, active + BUS_EXT

        # gate: poly bar under the fingers, contacts, Metal1, one via
        gate_x0, gate_x1 = 0.24, 0.34 + (nf - 1) * pitch + l + 0.10
        self.shapes.append((GATPOLY, gate_x0, -0.56, gate_x1, -0.18))
        centres = [0.34 + k * pitch + l / 2 for k in range(nf)]
        for c in centres:
            self.shapes.append((CONT, c - 0.08, -0.45, c + 0.08, -0.29))
        m1_x0 = min(centres[0] - 0.13, centres[-1] - 0.35)
        self.shapes.append((METAL1, m1_x0, -0.50, centres[-1] + 0.13, -0.24))
        self.add_via1(m1_x0 + 0.145, -0.37, self.pins["g"], left, right, pad1=False)

        # sources on even strips, drains on odd strips
        strips = [0.15 + k * pitch for k in range(nf + 1)]
        if wf >= 0.9:
            for k, x in enumerate(strips):
                pin, y = ("s", 0.20) if k % 2 == 0 else ("d", wf - 0.20)
                self.add_via1(x, y, self.pins[pin], left, right, bus=k < 2)
        else:
            if nf != 1:
                sys.exit(f"ra_core.py: {self.name}: fingers under 0.9 um need ng = 1")
            self.add_via1(strips[0], wf / 2, self.pins["s"], left, strips[0])
            self.add_via1(strips[1], wf / 2, self.pins["d"], strips[1], right)
        self.box = (left, -0.6, right, wf + 0.35)
        self.height = wf

    def build_rhigh(self):
        w, l = self.w, self.l
        self.cell = f"rhigh_w{w:g}_l{l:g}"
        self.pcell = ("rhigh", {"w": f"{w:g}u", "l": f"{l:g}u"})
        self.add_via1(w / 2, -0.28, self.pins["p"], w / 2 - BUS_EXT, w / 2 + BUS_EXT)
        self.add_via1(w / 2, l + 0.28, self.pins["m"], w / 2 - BUS_EXT, w / 2 + BUS_EXT)
        self.box = (-0.3, -0.7, w + 0.3, l + 0.7)
        self.height = l

    def build_bent(self, pcells):
        """rppd, or a bent rhigh: b + 1 stripes of length l side by side. The
        contacts are the PCell's two Metal1 pins, PLUS at the first stripe's
        foot. With an odd b both are at the foot: the PCell is then mirrored,
        so that they face the channel above, where the drains' buses are, and
        their buses run outwards, away from each other."""
        w, l, b = self.w, self.l, self.bends
        params = {"w": f"{w:g}u", "l": f"{l:g}u", "b": b}
        self.cell = f"{self.kind}_w{w:g}_l{l:g}_b{b}"
        if self.ps is not None:
            params["ps"] = f"{self.ps:g}u"
            self.cell += f"_ps{self.ps:g}"
        self.pcell = (self.kind, params)
        if pcells is None:       # listing the PCells: no geometry yet
            return
        (x0, y0, x1, y1), pins = pcells[self.cell]
        if len(pins) != 2:
            sys.exit(f"ra_core.py: {self.name}: {self.cell} has {len(pins)} Metal1 pins, not 2")
        plus, minus = sorted(pins, key=lambda p: abs(p[0]) + abs(p[1]))
        level = abs(plus[1] - minus[1]) < 0.1
        if level:
            self.mirror, self.dy = True, y1
            plus, minus = [(x, snap(y1 - y)) for x, y in (plus, minus)]
            y0, y1 = 0.0, y1 - y0
        for pin, (x, y), other in (("p", plus, minus), ("m", minus, plus)):
            if not level:
                reach = (x - BUS_EXT, x + BUS_EXT)
            elif x < other[0]:
                reach = (x - BUS_EXT, x)
            else:
                reach = (x, x + BUS_EXT)
            self.add_via1(x, y, self.pins[pin], *reach)
        self.box = (x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
        self.height = y1

    def width(self):
        return self.box[2] - self.box[0]


def make_instances(devices, placement, pcells=None):
    """Instances in rows from the placement table; parts, dummies and taps.
    pcells gives each bent resistor's PCell outline and pins (None while the
    PCells are only listed)."""
    by_name = {d[0]: d for d in devices}
    used = defaultdict(int)
    rows = []
    for row in placement:
        items = []
        names = [i if isinstance(i, str) else i[0] for i in row]
        heights = [um(by_name[n][3]["w"]) / int(by_name[n][3].get("ng", 1))
                   for n in names if n in by_name and by_name[n][1] == "pmos"]
        tallest = max(heights, default=1.0)
        for item in row:
            if item[0] in ("ptap", "ntap"):
                h = tallest if item[0] == "ntap" else 1.0
                items.append(Inst(f"{item[0]}{len(items)}", item[0], {"t": item[1]}, l=h))
                continue
            if item[0] == "dummy":
                _, kind, wf, l, net = item
                pins = dict.fromkeys("dgsb", net)
                items.append(Inst(f"dummy{len(items)}", kind, pins, wf, l, 1))
                continue
            name, fingers = item if isinstance(item, tuple) else (item, None)
            dname, model, pins, params = by_name[name]
            if model in RESISTORS:
                ps = um(params["ps"]) if "ps" in params else None
                items.append(Inst(name, model, pins, um(params["w"]), um(params["l"]),
                                  bends=int(params.get("b", 0)), ps=ps, pcells=pcells))
                used[name] += 1
                continue
            ng = int(params.get("ng", 1))
            fingers = fingers or ng
            w = um(params["w"]) * fingers / ng
            items.append(Inst(f"{name}.{used[name]}", model, pins, w, um(params["l"]), fingers))
            used[name] += fingers
        rows.append(items)
    for name, model, pins, params in devices:
        need = 1 if model in RESISTORS else int(params.get("ng", 1))
        if used[name] != need:
            sys.exit(f"ra_core.py: {name} placed with {used[name]} of {need} fingers")
    return rows


# ============================================================================
# Placement: rows bottom-aligned, channels between them
# ============================================================================
def well_net(item):
    if item.kind == "pmos":
        return item.pins["b"]
    if item.kind == "ntap":
        return item.pins["t"]
    return None


def place_rows(rows):
    """x of every item; wells as (net, x0, x1, y0, y1) in row coordinates."""
    wells = []
    for items in rows:
        x = 0.0
        for k, item in enumerate(items):
            if k:
                before, now = well_net(items[k - 1]), well_net(item)
                x += GAP if before == now or not (before and now) else GAP + 0.8
            item.x = snap(x - item.box[0])
            x += item.width()
    widest = max(i.x + i.box[2] for items in rows for i in items)
    for items in rows:
        shift = snap((widest - (items[-1].x + items[-1].box[2])) / 2)
        for item in items:
            item.x += shift
    for items in rows:
        runs = []
        for item in items:
            net = well_net(item)
            if net is None:
                continue
            if runs and runs[-1][0] == net and runs[-1][-1] is items[items.index(item) - 1]:
                runs[-1].append(item)
            else:
                runs.append([net, item])
        for net, *members in runs:
            if not any(m.kind == "ntap" for m in members):
                sys.exit(f"ra_core.py: the well of {net} at {members[0].name} has no ntap")
            x0 = min(m.x + (-0.24 if m.kind == "ntap" else -0.31) for m in members)
            x1 = max(m.x + (1.24 if m.kind == "ntap" else m.box[2] - BUS_EXT + 0.31)
                     for m in members)
            y1 = max((1.24 if m.kind == "ntap" else m.height + 0.31) for m in members)
            wells.append((net, rows.index(items), x0, x1, -0.31, y1))
    return wells


def pin_channel(r, item, y):
    """A pin bus low in its row goes to the channel below, a high one above."""
    middle = (item.box[1] + item.box[3]) / 2
    return r if y < middle else r + 1


def assign_tracks(rows):
    """Each net gets one Metal4 track in every channel next to its pins, and
    nets in more than one channel a Metal5 strap that joins their tracks.
    Returns the pin buses, each (net, channel)'s slot, and the straps' x."""
    pins = defaultdict(list)
    for r, items in enumerate(rows):
        for item in items:
            for net, x0, x1, y in item.buses:
                c = pin_channel(r, item, y)
                pins[net].append((r, c, item.x + x0, item.x + x1, y))
    # straps: one x for each net, apart from every strap whose channels overlap
    straps = {}
    spans = sorted(((min(p[1] for p in pl), max(p[1] for p in pl), net)
                    for net, pl in pins.items()), key=lambda s: s[0] - s[1])
    for c0, c1, net in spans:
        if c0 == c1:
            continue
        centres = sorted((p[2] + p[3]) / 2 for p in pins[net])
        target = centres[len(centres) // 2]
        taken = [(x, HOLD_STRAP_PLACES if n in HOLD_NETS or net in HOLD_NETS
                  else 2 if n in SENSITIVE or net in SENSITIVE else 1)
                 for n, x in straps.items()
                 if not (c1 < min(q[1] for q in pins[n]) or max(q[1] for q in pins[n]) < c0)]
        k = 0
        while True:
            x = snap(target + (k // 2 + 1) * STRAP_PITCH * (1 if k % 2 else -1)) if k else snap(target)
            if all(abs(x - t) >= m * STRAP_PITCH for t, m in taken):
                break
            k += 1
        straps[net] = x
    # slots: left-edge packing of each channel's track spans
    reach = defaultdict(lambda: [1e9, -1e9])
    for net, pl in pins.items():
        for r, c, x0, x1, y in pl:
            span = reach[(net, c)]
            span[0], span[1] = min(span[0], x0), max(span[1], x1)
        if net in straps:
            for c in {p[1] for p in pl}:
                span = reach[(net, c)]
                span[0] = min(span[0], straps[net] - 0.5)
                span[1] = max(span[1], straps[net] + 0.5)
    # sensitive nets take every other slot above the rest, an empty one below
    slots = {}
    for c in sorted({key[1] for key in reach}):
        ends = []
        for x0, x1, key in sorted((v[0], max(v[1], v[0] + 1.1), k)
                                  for k, v in reach.items()
                                  if k[1] == c and k[0] not in SENSITIVE):
            for s, end in enumerate(ends):
                if end + 0.5 < x0:
                    ends[s] = x1
                    slots[key] = s
                    break
            else:
                slots[key] = len(ends)
                ends.append(x1)
        quiet = [key for key in reach if key[1] == c and key[0] in SENSITIVE]
        for k, key in enumerate(sorted(quiet)):
            slots[key] = len(ends) + 1 + 2 * k
    return pins, slots, straps


def stack_rows(rows, slots):
    """Row bases and channel bottoms, from the bottom up."""
    count = [0] * (len(rows) + 1)
    for (net, c), s in slots.items():
        count[c] = max(count[c], s + 1)
    y, bases, channels = 0.0, [], []
    for r in range(len(rows) + 1):
        channels.append(y)
        wells = [any(well_net(i) for i in rows[k]) for k in (r - 1, r) if 0 <= k < len(rows)]
        least = 3.2 if len(wells) == 2 and all(wells) else 0.0
        y += max(count[r] * TRACK_PITCH + 0.6, least)
        if r < len(rows):
            low = min(i.box[1] for i in rows[r])
            high = max(i.box[3] for i in rows[r])
            bases.append(snap(y - low))
            y += high - low
    return bases, channels, y


def track_y(channels, slots, net, c):
    return channels[c] + 0.3 + slots[(net, c)] * TRACK_PITCH + TRACK_W / 2


def allocate_risers(rows, bases, slots, channels):
    """One Metal3 riser per pin bus, at an x that no other net's riser near it
    uses over an overlapping height; the pin with the fewest free places goes
    first."""
    jobs = []
    for r, items in enumerate(rows):
        for item in items:
            for net, x0, x1, y in item.buses:
                ypin = bases[r] + y
                ytrack = track_y(channels, slots, net, pin_channel(r, item, y))
                y0, y1 = min(ypin, ytrack) - 0.145, max(ypin, ytrack) + 0.145
                steps = int((x1 - x0 - 0.3) / 0.05) + 1
                centre = item.x + (x0 + x1) / 2
                xs = sorted((snap(item.x + x0 + 0.15 + 0.05 * k) for k in range(steps)),
                            key=lambda x: abs(x - centre))
                jobs.append([net, xs, ypin, ytrack, y0, y1, item.name])
    risers = []
    while jobs:
        best = min(jobs, key=lambda j: (len(j[1]), -(j[5] - j[4])))
        jobs.remove(best)
        net, xs, ypin, ytrack, y0, y1, owner = best
        if not xs:
            sys.exit(f"ra_core.py: no room for the riser of {net} at {owner}")
        near = [j for j in jobs if not (y1 + 0.21 <= j[4] or j[5] + 0.21 <= y0)]
        others = [j for j in near if j[0] != net]

        def blocked(x):
            return sum(1 for j in others for c in j[1] if abs(c - x) < RISER_PITCH)

        # a riser of the same net is joined exactly or kept a pitch away
        shared = [x for x in xs if any(n == net and x == rx for n, rx, *_ in risers)]
        x = shared[0] if shared else min(xs[:12], key=blocked)
        risers.append((net, x, ypin, ytrack, y0, y1))
        for job in near:
            keep = (lambda c: c == x or abs(c - x) >= RISER_PITCH) if job[0] == net \
                else (lambda c: abs(c - x) >= RISER_PITCH)
            job[1] = [c for c in job[1] if keep(c)]
    return risers


# ============================================================================
# Output
# ============================================================================
def pcell_list(rows):
    seen = {}
    for items in rows:
        for item in items:
            seen[item.cell] = [item.cell, item.pcell[0], item.pcell[1]]
    return list(seen.values())


def pcell_outlines(devices_gds):
    """Each device cell's outline and the centres of its Metal1 pins."""
    import gdstk

    outlines = {}
    for cell in gdstk.read_gds(devices_gds).cells:
        (x0, y0), (x1, y1) = cell.bounding_box()
        pins = []
        for polygon in cell.polygons:
            if (polygon.layer, polygon.datatype) == METAL1_PIN:
                (px0, py0), (px1, py1) = polygon.bounding_box()
                pins.append((snap((px0 + px1) / 2), snap((py0 + py1) / 2)))
        outlines[cell.name] = ((x0, y0, x1, y1), pins)
    return outlines


def write_gds(rows, devices_gds, out, ports):
    import gdstk

    wells = place_rows(rows)
    pins, slots, straps = assign_tracks(rows)
    bases, channels, height = stack_rows(rows, slots)
    risers = allocate_risers(rows, bases, slots, channels)

    library = gdstk.Library("ra_core", unit=1e-6, precision=1e-9)
    devices = {c.name: c for c in gdstk.read_gds(devices_gds).cells}
    top = library.new_cell(TOP)
    for cell in devices.values():
        library.add(cell)

    def rect(layer, x0, y0, x1, y1):
        top.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                                layer=layer[0], datatype=layer[1]))

    for r, items in enumerate(rows):
        for item in items:
            top.add(gdstk.Reference(devices[item.cell], (item.x, bases[r] + item.dy),
                                    x_reflection=item.mirror))
            for layer, x0, y0, x1, y1 in item.shapes:
                rect(layer, item.x + x0, bases[r] + y0, item.x + x1, bases[r] + y1)
    for net, r, x0, x1, y0, y1 in wells:
        rect(NWELL, x0, bases[r] + y0, x1, bases[r] + y1)

    # risers with their vias, each (net, channel)'s track over its risers,
    # then each strap with a via on every track of its net
    extent = defaultdict(list)
    for net, x, ypin, ytrack, y0, y1 in risers:
        rect(METAL3, x - RISER_W / 2, y0, x + RISER_W / 2, y1)
        rect(VIA2, x - VIA / 2, ypin - VIA / 2, x + VIA / 2, ypin + VIA / 2)
        rect(VIA3, x - VIA / 2, ytrack - VIA / 2, x + VIA / 2, ytrack + VIA / 2)
        extent[(net, ytrack)].append(x)
    labelled = set()
    for (net, y), xs in sorted(extent.items()):
        if net in straps:
            xs = xs + [straps[net]]
        x0, x1 = min(xs) - 0.25, max(xs) + 0.25
        if x1 - x0 < 1.0:
            x1 = x0 + 1.0
        rect(METAL4, x0, y - TRACK_W / 2, x1, y + TRACK_W / 2)
        if net in ports and net not in labelled:
            top.add(gdstk.Label(net, ((x0 + x1) / 2, y), layer=LABEL4[0], texttype=LABEL4[1]))
            labelled.add(net)
    for net, x in straps.items():
        ys = sorted(y for n, y in extent if n == net)
        rect(METAL5, x - STRAP_W / 2, ys[0] - TRACK_W / 2, x + STRAP_W / 2, ys[-1] + TRACK_W / 2)
        for y in ys:
            rect(VIA4, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
    missing = [p for p in ports if p not in labelled]
    if missing:
        sys.exit(f"ra_core.py: ports with no track: {missing}")
    library.write_gds(out)
    width = max(i.x + i.box[2] for items in rows for i in items)
    print(f"ra_core.py: {sum(len(i) for i in rows)} instances, {len(risers)} risers, "
          f"{width:.1f} x {height:.1f} um")


def main():
    args = sys.argv[1:]
    schematic = SCHEMATIC
    if args[0] == "--schematic":
        schematic, args = args[1], args[2:]
    subckts = read_subckts(schematic)
    devices = flatten(subckts, TOP)
    from placement import rows as placement
    if args[0] == "--list":
        rows = make_instances(devices, placement(devices))
        json.dump(pcell_list(rows), open(args[1], "w"), indent=1)
    else:
        rows = make_instances(devices, placement(devices), pcell_outlines(args[0]))
        write_gds(rows, args[0], args[1], subckts[TOP][0])


if __name__ == "__main__":
    main()
