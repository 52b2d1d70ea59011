#!/usr/bin/env python3
# ============================================================================
# netlist_spice.py   Yosys gate netlist to SPICE, kit pin order
# ============================================================================
"""Convert a flat Yosys Verilog netlist of sg13g2 cells into a SPICE subcircuit.

Usage: netlist_spice.py NETLIST.v KIT_CELLS.spice OUT.spice [PORT ...]

Each instance's pins are written in the order of the kit's .subckt line, then
VDD VSS. Aliases from `assign a = b;` become one net. Constants must already be
tie cells: a literal constant on a pin is an error.
"""

import re
import sys


def kit_pin_orders(path):
    """Cell name -> list of pins (without VDD, VSS) from the kit's SPICE."""
    orders = {}
    with open(path) as f:
        for line in f:
            words = line.split()
            if len(words) >= 2 and words[0].lower() == ".subckt":
                orders[words[1]] = [w for w in words[2:] if w not in ("VDD", "VSS")]
    return orders


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


IDENT = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*(?:\s*\[\d+\])?)"


def net_name(token):
    """Verilog net (escaped or bit-select) to a SPICE-safe name."""
    token = token.strip()
    if re.fullmatch(r"\d+'[bhd][0-9a-fA-FxXzZ]+", token):
        raise SystemExit(f"constant {token} on a pin: map constants to tie cells first")
    if token.startswith("\\"):
        token = token[1:]
    token = re.sub(r"[^A-Za-z0-9_]", "_", re.sub(r"\s+", "", token))
    # never a bare number: node 0 is ground in SPICE
    return token if token[:1].isalpha() else "n" + token


def parse(text):
    """Return module name, port list, assigns and instances of one flat module."""
    text = strip_comments(text)
    modules = re.findall(r"\bmodule\s+(\S+)\s*\((.*?)\);(.*?)\bendmodule", text, flags=re.S)
    if len(modules) != 1:
        raise SystemExit(f"expected one flat module, found {len(modules)}")
    name, ports, body = modules[0]
    ports = [net_name(p) for p in ports.split(",") if p.strip()]
    assigns = [(net_name(a), net_name(b))
               for a, b in re.findall(rf"\bassign\s+({IDENT})\s*=\s*({IDENT})\s*;", body)]
    instances = []
    pattern = rf"\b(sg13g2_\w+)\s+({IDENT})\s*\((.*?)\)\s*;"
    for cell, inst, pins in re.findall(pattern, body, flags=re.S):
        conn = {p: net_name(n) for p, n in re.findall(rf"\.(\w+)\s*\(\s*({IDENT}|\d+'\w+)?\s*\)", pins)
                if n}
        instances.append((cell, net_name(inst), conn))
    leftover = re.sub(pattern, " ", body, flags=re.S)
    leftover = re.sub(r"\b(input|output|inout|wire)\b[^;]*;", " ", leftover)
    leftover = re.sub(rf"\bassign\s+{IDENT}\s*=\s*{IDENT}\s*;", " ", leftover)
    if leftover.strip():
        raise SystemExit(f"unexpected netlist text: {leftover.strip()[:200]}")
    return name, ports, assigns, instances


def main(netlist, kit, out, order):
    orders = kit_pin_orders(kit)
    with open(netlist) as f:
        name, ports, assigns, instances = parse(f.read())
    if order:
        if sorted(order) != sorted(ports):
            raise SystemExit(f"port list {order} differs from the module's {ports}")
        ports = order

    # ---- aliases: one name a net, ports win ----
    parent = {}

    def find(n):
        while parent.get(n, n) != n:
            n = parent[n]
        return n

    for a, b in assigns:
        ra, rb = find(a), find(b)
        if ra == rb:
            continue
        if ra in ports and rb in ports:
            raise SystemExit(f"ports {ra} and {rb} are shorted: each output needs its own driver")
        if ra in ports:
            parent[rb] = ra
        else:
            parent[ra] = rb

    lines = [f"* {name}: {len(instances)} kit standard cells, from {netlist}",
             f".subckt {name} {' '.join(ports)} VDD VSS"]
    spare = 0
    for cell, inst, conn in instances:
        if cell not in orders:
            raise SystemExit(f"cell {cell} is not in the kit's SPICE")
        unknown = set(conn) - set(orders[cell])
        if unknown:
            raise SystemExit(f"{inst}: pins {sorted(unknown)} are not pins of {cell}")
        nets = []
        for pin in orders[cell]:
            if pin in conn:
                nets.append(find(conn[pin]))
            else:
                spare += 1
                nets.append(f"open_{spare}")  # unused output
        lines.append(f"X{inst} {' '.join(nets)} VDD VSS {cell}")
    lines += [f".ends {name}", ""]
    with open(out, "w") as f:
        f.write("\n".join(lines))


if __name__ == "__main__":
    if len(sys.argv) < 4:
        raise SystemExit(__doc__)
    main(*sys.argv[1:4], sys.argv[4:])
