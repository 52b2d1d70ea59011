# ============================================================================
# placement.py   Rows of the ring-amplifier core's layout
# ============================================================================
# rows(devices) turns the flattened schematic into the rows that ra_core.py
# draws, bottom to top. The signal path comes first and close together:
# stage 1's NMOS and PMOS rows face each other, so that the summing nodes and
# stage 1's outputs stay short; stage 2 with its loads and the trim units
# follows, then the coarse sources, then stage 3 with the trims' sampling
# switches, then each trim's integrator output with its hold switch and hold
# capacitor; the rest of the trim amplifiers, the replica and its references
# come last, by kind. Matched devices are split into parts and interleaved
# (stage 1 as ABBA). Every row gets a tap at least every TAP_EVERY um, so that
# no diffusion is 20 um from one (latch-up rules LU.a, LU.b); a TAP in a row
# puts one where the mirror image of the row needs it.

ROW_WIDTH = 100.0    # um of devices in a row before a new row starts
TAP_EVERY = 12.0     # um of devices between taps

# Matched pairs, interleaved A B B A: (device A, device B, repeats)
ABBA = {
    "XAMP/XMN1P": ("XAMP/XMN1N", 2),
    "XAMP/XMP1P": ("XAMP/XMP1N", 2),
}

TAP = "TAP"      # in a row: a tap before the next device, so that side N's taps mirror side P's

S = "XAMP/X"     # the two halves of the ring amplifier
R = "XREG/X"     # the replica, its references and error amplifiers
P = "XTRIMP/X"   # side P's trim
N = "XTRIMN/X"   # side N's trim

# A trim's integrator output, side P's order: the return mirror with its
# always-on switch, its copy XMAC with the hold switch at its source, the off
# switch on VH, then XOB with its hold switch and the hold capacitor; NMOS
# and resistors on one substrate tap run, PMOS in one well
TRIM_OUT = ["RMA", "HRN", "MA", "RMAC", TAP, "HSN", "MAC", TAP, "OFH", "OB", "HSP", "CH"]

# Rows from the bottom, each a list of devices; "ABBA:name" interleaves a pair
ROWS = [
    [S + "AZNP", "ABBA:" + S + "MN1P", S + "AZNN", R + "RN1"],
    [S + "AZPP", "ABBA:" + S + "MP1P", S + "AZPN", R + "RP1"],
    # stage 2's bypass capacitors beside the tail, under their drivers' sources
    [S + "CDGAP", S + "CDGBP", S + "MT1", S + "MT2", R + "RT1", R + "RT2", R + "RKA", R + "RKB",
     S + "CDGBN", S + "CDGAN"],
    # stage 2 with its loads; the replica's drivers in the middle with theirs
    [S + "RLDAP", S + "RDGAP", S + "DRVAP", S + "DRVBP", S + "RDGBP", S + "RLDBP",
     R + "RLA1", R + "RLA2", R + "RDA", R + "RDB", R + "RLB1", R + "RLB2",
     S + "RLDBN", S + "RDGBN", S + "DRVBN", S + "DRVAN", S + "RDGAN", S + "RLDAN"],
    # trim units in 1 um fingers, so that each side's stage-2 devices stay in one column
    [S + "RTAP", S + "TAP", S + "TBP", S + "RTBP", R + "RTA", R + "RTB",
     S + "RTBN", S + "TBN", S + "TAN", S + "RTAN"],
    [S + "TBDP", S + "KAP", S + "OEPP", S + "KBP", S + "TBOP",
     S + "TBON", S + "KBN", S + "OEPN", S + "KAN", S + "TBDN"],
    # stage 3 with the trims' sampling switches on its gates; the TAP puts side
    # N's tap where side P's is
    # the preset switches (PMOS, NMOS) at the ends, below the hold nodes they
    # drive, so that VH's strap reaches no row above the integrator's
    ["XTRIMP/XPSP", "XTRIMP/XSRPP", "XTRIMP/XSGPP", S + "MP3P", R + "QP", S + "MP3N",
     "XTRIMN/XSGPP", "XTRIMN/XSRPP", "XTRIMN/XPSP"],
    ["XTRIMP/XPSN", "XTRIMP/XSRPN", "XTRIMP/XSGPN", "XTRIMP/XSRN", "XTRIMP/XSGN", S + "OENP", S + "MN3P",
     R + "QN", R + "QD", S + "MN3N", S + "OENN", TAP,
     "XTRIMN/XSGN", "XTRIMN/XSRN", "XTRIMN/XSGPN", "XTRIMN/XSRPN", "XTRIMN/XPSN"],
    # each trim's integrator output above its sampling switches, side P on
    # the left, the two hold capacitors back to back in the middle
    [d if d == TAP else P + d for d in TRIM_OUT] +
    [d if d == TAP else N + d for d in reversed(TRIM_OUT)],
]


RESISTORS = ("rhigh", "rppd")


def width_of(device, fingers=None):
    name, model, pins, params = device
    if model in RESISTORS:
        # b + 1 stripes, ps apart (the PCell's 0.18 um unless given)
        stripes = int(params.get("b", 0)) + 1
        ps = float(params.get("ps", "0.18u").rstrip("u"))
        return stripes * (float(params["w"].rstrip("u")) + ps) - ps + 0.6
    ng = int(params.get("ng", 1))
    l = float(params["l"].rstrip("u"))
    return (fingers or ng) * (l + 0.38) + 0.30 + 2.0


def parts(device):
    """A device as placement items: fingers under 0.9 um become one-finger parts."""
    name, model, pins, params = device
    if model in RESISTORS:
        return [name]
    ng = int(params.get("ng", 1))
    wf = float(params["w"].rstrip("u")) / ng
    if ng > 1 and wf < 0.9:
        return [(name, 1)] * ng
    return [name]


def item_width(item, by_name):
    name, fingers = (item, None) if isinstance(item, str) else item
    return width_of(by_name[name], fingers)


def tap_for(item, by_name):
    """The tap beside an item: a PMOS's own well net, else the substrate."""
    name = item if isinstance(item, str) else item[0]
    d = by_name[name]
    return ("ntap", d[2]["b"]) if d[1] == "pmos" else ("ptap", "VSS")


def pack(items, by_name):
    """Items into rows at most ROW_WIDTH wide; a tap at both ends of each run
    of items with the same tap, and at least every TAP_EVERY um in it."""
    rows, row, width, since, current, force = [], [], 0.0, 0.0, None, False
    for item in items:
        if item == TAP:
            force = True
            continue
        w = item_width(item, by_name)
        tap = tap_for(item, by_name)
        if row and width + w > ROW_WIDTH:
            rows.append(row + [current])
            row, width, current = [], 0.0, None
        if tap != current:
            if current:
                row.append(current)
            row.append(tap)
            current, since = tap, 0.0
        elif force or since + w > TAP_EVERY:
            row.append(tap)
            since = 0.0
        force = False
        row.append(item)
        width += w
        since += w
    if row:
        rows.append(row + [current])
    return rows


def expand(names, by_name, placed):
    items = []
    for name in names:
        if name == TAP:
            items.append(TAP)
        elif name.startswith("ABBA:"):
            a = name[5:]
            b, n = ABBA[a]
            fa = int(by_name[a][3].get("ng", 1)) // (2 * n)
            fb = int(by_name[b][3].get("ng", 1)) // (2 * n)
            for k in range(n):
                items += [(a, fa), (b, fb), (b, fb), (a, fa)]
            placed.update((a, b))
        elif name in by_name and name not in placed:
            items += parts(by_name[name])
            placed.add(name)
    return items


def rows(devices):
    by_name = {d[0]: d for d in devices}
    placed = set()
    result = []
    for names in ROWS:
        result += pack(expand(names, by_name, placed), by_name)

    # the rest by kind and well: trims, replica and references, bias
    rest = [d for d in devices if d[0] not in placed]
    nm = [d[0] for d in rest if d[1] == "nmos"]
    rh = [d[0] for d in sorted((d for d in rest if d[1] in RESISTORS),
                               key=lambda d: -float(d[3]["l"].rstrip("u")))]
    pm = [d[0] for d in sorted((d for d in rest if d[1] == "pmos"),
                               key=lambda d: d[2]["b"] != "VDD")]
    for names in (nm, rh, pm):
        result += pack(expand(names, by_name, placed), by_name)

    missing = [d[0] for d in devices if d[0] not in placed]
    if missing:
        raise SystemExit(f"placement: not placed: {missing}")
    return result
