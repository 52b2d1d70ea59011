# ============================================================================
# placement.py   Rows of the ring-amplifier core's layout
# ============================================================================
# rows(devices) turns the flattened schematic into the rows that ra_core.py
# draws, bottom to top: NMOS rows, resistor rows, PMOS rows. Matched devices
# are split into parts and interleaved (stage 1 as ABBA); every row gets a
# tap at least every TAP_EVERY um, so that no diffusion is 20 um from one
# (latch-up rules LU.a, LU.b).

ROW_WIDTH = 60.0     # um of devices in a row before a new row starts
TAP_EVERY = 12.0     # um of devices between taps

# Matched pairs, interleaved A B B A: (device A, device B, parts of each)
ABBA = [
    ("XAMP/XMN1P", "XAMP/XMN1N", 2),
    ("XAMP/XMP1P", "XAMP/XMP1N", 2),
]

# Groups in drawing order: devices named here sit together, in this order
NMOS_GROUPS = [
    # stage 1, its auto-zero switches and the stage-1 replica
    ["XAMP/XAZNP", "ABBA:XAMP/XMN1P", "XAMP/XAZNN", "XREG/XRN1"],
    # stage-2 drivers, the replica drivers between the two halves
    ["XAMP/XDRVAP", "XAMP/XDRVBP", "XREG/XRDA", "XREG/XRDB",
     "XAMP/XDRVBN", "XAMP/XDRVAN"],
    # stage-3 NMOS and their references
    ["XAMP/XMN3P", "XREG/XQN", "XREG/XQD", "XAMP/XMN3N"],
    # per-half trim sinks, matched with the replica's
    ["XAMP/XTAP", "XAMP/XTBP", "XREG/XRTA", "XREG/XRTB", "XAMP/XTBN", "XAMP/XTAN"],
]
PMOS_GROUPS = [
    ["XAMP/XMT1", "XAMP/XMT2", "XREG/XRT1", "XREG/XRT2"],
    ["XAMP/XKAP", "XAMP/XKBP", "XREG/XRKA", "XREG/XRKB", "XAMP/XKBN", "XAMP/XKAN"],
    ["XAMP/XTBDP", "XAMP/XTBOP", "XREG/XRTBD", "XREG/XRTBO", "XAMP/XTBON", "XAMP/XTBDN"],
]
# PMOS in wells of their own net (bulk not VDD) sit together by bulk net


def width_of(device, fingers=None):
    name, model, pins, params = device
    if model == "rhigh":
        return float(params["w"].rstrip("u")) + 0.6
    ng = int(params.get("ng", 1))
    l = float(params["l"].rstrip("u"))
    return (fingers or ng) * (l + 0.38) + 0.30 + 2.0


def parts(device):
    """A device as placement items: fingers under 0.9 um become one-finger parts."""
    name, model, pins, params = device
    if model == "rhigh":
        return [name]
    ng = int(params.get("ng", 1))
    wf = float(params["w"].rstrip("u")) / ng
    if ng > 1 and wf < 0.9:
        return [(name, 1)] * ng
    return [name]


def item_width(item, by_name):
    name, fingers = (item, None) if isinstance(item, str) else item
    return width_of(by_name[name], fingers)


def pack(items, tap, by_name):
    """Items into rows at most ROW_WIDTH wide, taps at both ends and every
    TAP_EVERY um between."""
    rows, row, width, since_tap = [], [tap], 0.0, 0.0
    for item in items:
        w = item_width(item, by_name)
        if width + w > ROW_WIDTH and width > 0:
            row.append(tap)
            rows.append(row)
            row, width, since_tap = [tap], 0.0, 0.0
        if since_tap + w > TAP_EVERY and since_tap > 0:
            row.append(tap)
            since_tap = 0.0
        row.append(item)
        width += w
        since_tap += w
    if width:
        row.append(tap)
        rows.append(row)
    return rows


def expand(group, by_name, placed):
    items = []
    for name in group:
        if name.startswith("ABBA:"):
            for a, b, n in ABBA:
                if a == name[5:]:
                    ng_a = int(by_name[a][3].get("ng", 1)) // (2 * n)
                    ng_b = int(by_name[b][3].get("ng", 1)) // (2 * n)
                    for k in range(n):
                        items += [(a, ng_a), (b, ng_b), (b, ng_b), (a, ng_a)]
                    placed.update((a, b))
            continue
        if name in by_name and name not in placed:
            items += parts(by_name[name])
            placed.add(name)
    return items


def rows(devices):
    by_name = {d[0]: d for d in devices}
    placed = set()
    result = []

    # NMOS: named groups, then the rest in schematic order
    nitems = []
    for group in NMOS_GROUPS:
        nitems += expand(group, by_name, placed)
    nitems += expand([d[0] for d in devices if d[1] == "nmos"], by_name, placed)
    result += pack(nitems, ("ptap", "VSS"), by_name)

    # resistors, longest first so that rows keep similar heights
    res = sorted((d for d in devices if d[1] == "rhigh"),
                 key=lambda d: -float(d[3]["l"].rstrip("u")))
    result += pack([d[0] for d in res], ("ptap", "VSS"), by_name)
    placed.update(d[0] for d in res)

    # PMOS in VDD wells, then those in wells of their own bulk net
    pitems = []
    for group in PMOS_GROUPS:
        pitems += expand(group, by_name, placed)
    pitems += expand([d[0] for d in devices if d[1] == "pmos" and d[2]["b"] == "VDD"],
                     by_name, placed)
    result += pack(pitems, ("ntap", "VDD"), by_name)

    # wells of their own net: one segment each, segments side by side
    segments = []
    for bulk in dict.fromkeys(d[2]["b"] for d in devices
                              if d[1] == "pmos" and d[2]["b"] != "VDD"):
        group = [f"ABBA:{a}" for a, b, n in ABBA
                 if a in by_name and by_name[a][2]["b"] == bulk]
        group += [d[0] for d in devices if d[1] == "pmos" and d[2]["b"] == bulk]
        segments += pack(expand(group, by_name, placed), ("ntap", bulk), by_name)
    row, width = [], 0.0
    for seg in segments:
        w = sum(item_width(i, by_name) for i in seg if i[0] not in ("ptap", "ntap"))
        if row and width + w > ROW_WIDTH:
            result.append(row)
            row, width = [], 0.0
        row += seg
        width += w
    if row:
        result.append(row)
    missing = [d[0] for d in devices if d[0] not in placed]
    if missing:
        raise SystemExit(f"placement: not placed: {missing}")
    return result
