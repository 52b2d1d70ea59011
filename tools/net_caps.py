#!/usr/bin/env python3
# ============================================================================
# net_caps.py   Total wiring capacitance of named nets in an extracted netlist
# ============================================================================
# Usage: net_caps.py NETLIST NET [NET ...]
# Sums, for each named net, every extracted wiring capacitor (Cw*) with one
# terminal on it, whatever the other terminal, and prints one line a net in
# fF. benches/stab.sp takes its "wiring of the drawn core" loads from it.
# Fails when the netlist has no Cw* capacitor or a named net has none.
import sys


def value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18}
    text = text.lower()
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def main(argv):
    if len(argv) < 3:
        sys.exit("usage: net_caps.py NETLIST NET [NET ...]")
    totals = {net.lower(): 0.0 for net in argv[2:]}
    found = 0
    with open(argv[1]) as netlist:
        for line in netlist:
            fields = line.split()
            if not fields or not fields[0].lower().startswith("cw"):
                continue
            if len(fields) < 4:
                sys.exit(f"net_caps.py: unparsed capacitor line: {line.strip()}")
            found += 1
            c = value(fields[3])
            for node in {fields[1].lower(), fields[2].lower()}:
                if node in totals:
                    totals[node] += c
    if found == 0:
        sys.exit(f"net_caps.py: no Cw* capacitor in {argv[1]}")
    missing = [net for net, c in totals.items() if c == 0.0]
    if missing:
        sys.exit("net_caps.py: no wiring capacitance on " + ", ".join(missing))
    for net in argv[2:]:
        print(f"{net} {totals[net.lower()] * 1e15:.1f} fF")


if __name__ == "__main__":
    main(sys.argv)
