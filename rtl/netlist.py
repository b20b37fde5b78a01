#!/usr/bin/env python3
"""Yosys JSON netlist of lfp_ctrl -> SPICE subcircuit of sky130_fd_sc_hd cells.

Build (from the repository root):
    yosys -q -c rtl/synth.tcl && python3 rtl/netlist.py

Reads build/lfp_ctrl.json (written by rtl/synth.tcl) and writes build/lfp_ctrl.spice:
one `.subckt lfp_ctrl` with the port order of the block interfaces, one instance per kit
cell with its pins in the order of the kit's SPICE subcircuit, VPWR/VPB on vdd and
VGND/VNB on vss. The kit cells' definitions are not included. The output depends only on
the JSON and the kit file (no dates), so the flow is deterministic.

SPICE node names are case-insensitive: the interface names both an input EN and an
output en. A formal node name that collides with another one ignoring case is given the
suffix "_pin" (EN -> EN_pin); the port order, which is what binds an instance, is kept.
"""

import argparse
import json
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

TOP = "lfp_ctrl"
# Port order fixed by the block interfaces.
PORTS = (["vdd", "vss", "EN", "PHI1", "PHI2"]
         + [f"TRIM{i}" for i in range(6)] + ["DET"]
         + ["ch1", "ch1b", "ch2", "ch2b", "en", "enb"]
         + [f"t{i}" for i in range(5)]
         + ["sgn", "sgnb", "rst"])
POWER = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
CONST = {"0": "vss", "1": "vdd"}
# Pin names that are outputs in every sky130_fd_sc_hd cell; used only when the JSON gives
# no direction for a pin left unconnected (an unconnected output gets its own no-connect
# node; an unconnected input is an error).
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "HI", "LO", "COUT", "SUM", "GCLK"}


class NetlistError(Exception):
    """A netlist that cannot be mapped to the kit's SPICE cells."""


def default_cells():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        return None
    return Path(pdk) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def read_kit_pins(path):
    """Pin order of every .subckt in a SPICE file: {cell: [pin, ...]}."""
    cells = {}
    lines = Path(path).read_text().splitlines()
    i = 0
    while i < len(lines):
        line = lines[i]
        if line.lower().startswith(".subckt"):
            words = line.split()[1:]
            while i + 1 < len(lines) and lines[i + 1].startswith("+"):
                i += 1
                words += lines[i][1:].split()
            name, pins = words[0], [w for w in words[1:] if "=" not in w]
            cells[name] = pins
        i += 1
    return cells


def port_spice_name(name, index, bus_names):
    """RTL port bit -> interface name: TRIM[3] -> TRIM3, t[2] -> t2, tb[2] -> t2b."""
    if index is None:
        return name
    if name.endswith("b") and name[:-1] in bus_names:
        return f"{name[:-1]}{index}b"
    return f"{name}{index}"


def collect_ports(module):
    """{bit: interface port name} and {interface port name: direction}."""
    ports = module["ports"]
    split = {}  # port key -> (base, index or None)
    for key, port in ports.items():
        m = re.fullmatch(r"(.+)\[(\d+)\]", key)
        if m:
            split[key] = (m.group(1), int(m.group(2)))
        else:
            split[key] = (key, None)
    bus_names = {b for b, i in split.values() if i is not None}
    bus_names |= {k for k, p in ports.items() if len(p["bits"]) > 1}
    bit_name, direction = {}, {}
    for key, port in ports.items():
        base, index = split[key]
        bits = port["bits"]
        for j, bit in enumerate(bits):
            idx = index if index is not None else (j if len(bits) > 1 else None)
            name = port_spice_name(base, idx, bus_names)
            if not isinstance(bit, int):
                raise NetlistError(f"port {name} is tied to constant {bit!r}; "
                                   "every port must be a driven net")
            if bit in bit_name:
                raise NetlistError(f"ports {bit_name[bit]} and {name} are the same net; "
                                   "synthesis must put a buffer between them (insbuf)")
            bit_name[bit] = name
            direction[name] = port["direction"]
    return bit_name, direction


def formal_names(ports, direction):
    """SPICE formal node names, unique ignoring case (an input that collides gets _pin)."""
    lower = {}
    for p in ports:
        lower.setdefault(p.lower(), []).append(p)
    out = {}
    for p in ports:
        if len(lower[p.lower()]) > 1 and direction.get(p) == "input":
            out[p] = f"{p}_pin"
        else:
            out[p] = p
    seen = {}
    for p, f in out.items():
        if f.lower() in seen:
            raise NetlistError(f"ports {seen[f.lower()]} and {p} collide in SPICE "
                               "(node names are case-insensitive)")
        seen[f.lower()] = p
    return out


def convert(netlist, kit_pins, top=TOP, ports=PORTS):
    """Yosys JSON (dict) -> SPICE text lines of the subcircuit (no header).

    ports: the subcircuit's port order, supplies first (vdd vss), then the module's ports.
    """
    modules = netlist.get("modules", {})
    if top not in modules:
        raise NetlistError(f"module {top} not in the JSON netlist (has {sorted(modules)})")
    module = modules[top]
    bit_port, direction = collect_ports(module)

    if list(ports[:2]) != ["vdd", "vss"]:
        raise NetlistError("the port list must start with vdd vss")
    missing = [p for p in ports[2:] if p not in direction]
    extra = [p for p in direction if p not in ports[2:]]
    if missing or extra:
        raise NetlistError(f"ports differ from the interface: missing {missing}, "
                           f"unexpected {extra}")
    formal = formal_names(ports, direction)
    taken = {f.lower() for f in formal.values()}

    # Net names: ports first, then public (unhidden) net names, then n<bit>.
    net = {bit: formal[name] for bit, name in bit_port.items()}
    for name, info in sorted(module.get("netnames", {}).items()):
        if info.get("hide_name") or len(info["bits"]) != 1:
            continue
        bit = info["bits"][0]
        clean = re.sub(r"[^A-Za-z0-9_]", "_", name)
        if isinstance(bit, int) and bit not in net and clean.lower() not in taken:
            net[bit] = clean
            taken.add(clean.lower())

    def net_of(bit):
        if isinstance(bit, str):
            if bit in CONST:
                return CONST[bit]
            raise NetlistError(f"undefined constant {bit!r} in the netlist")
        if bit not in net:
            name = f"n{bit}"
            while name.lower() in taken:
                name = "_" + name
            net[bit] = name
            taken.add(name.lower())
        return net[bit]

    lines = [f".subckt {top} " + " ".join(formal[p] for p in ports)]
    for k, (cname, cell) in enumerate(module["cells"].items(), start=1):
        ctype = cell["type"]
        if ctype not in kit_pins:
            raise NetlistError(f"cell {cname}: type {ctype} is not a subcircuit of the "
                               "kit's SPICE file")
        pins = kit_pins[ctype]
        conns = cell.get("connections", {})
        dirs = cell.get("port_directions", {})
        for pin in conns:
            if pin in POWER:
                raise NetlistError(f"cell {cname} ({ctype}): power pin {pin} is connected "
                                   "in the netlist; this script ties power pins itself")
            if pin not in pins:
                raise NetlistError(f"cell {cname} ({ctype}): pin {pin} is not a pin of the "
                                   f"kit subcircuit {ctype} ({' '.join(pins)})")
        inst = f"x{k}"
        nodes = []
        for pin in pins:
            if pin in POWER:
                nodes.append(POWER[pin])
            elif pin in conns:
                bits = conns[pin]
                if len(bits) != 1:
                    raise NetlistError(f"cell {cname} ({ctype}): pin {pin} has "
                                       f"{len(bits)} bits")
                nodes.append(net_of(bits[0]))
            elif dirs.get(pin, "output" if pin in OUTPUT_PINS else None) == "output":
                nodes.append(f"nc_{inst}_{pin}")
            else:
                raise NetlistError(f"cell {cname} ({ctype}): pin {pin} is not connected")
        lines.append(f"{inst} " + " ".join(nodes) + f" {ctype}")
    lines.append(f".ends {top}")
    return lines


def wrap(line, width=100):
    """Split a long SPICE line into continuation lines."""
    words, out, cur = line.split(), [], ""
    for w in words:
        if cur and len(cur) + 1 + len(w) > width:
            out.append(cur)
            cur = "+ " + w
        else:
            cur = f"{cur} {w}" if cur else w
    out.append(cur)
    return out


def render(netlist, kit_pins, source="build/lfp_ctrl.json"):
    body = convert(netlist, kit_pins)
    cells = sorted(c["type"] for c in netlist["modules"][TOP]["cells"].values())
    count = {}
    for c in cells:
        count[c] = count.get(c, 0) + 1
    head = [
        f"* GENERATED by rtl/netlist.py from {source} (Yosys, rtl/synth.tcl): do not edit.",
        "* lfp_ctrl on sky130_fd_sc_hd; the kit cells' subcircuits are not included here.",
        "* Port order of the block interfaces. SPICE node names ignore case, so the EN",
        "* input's formal node is EN_pin (the en output keeps its name).",
        f"* {len(cells)} cells: " + ", ".join(f"{n} {c}" for c, n in sorted(count.items())),
    ]
    out = []
    for line in head:
        out.extend(wrap(line) if not line.startswith("*") else [line])
    for line in body:
        out.extend(wrap(line))
    return "\n".join(out) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--json", default=str(ROOT / "build" / "lfp_ctrl.json"))
    ap.add_argument("--out", default=str(ROOT / "build" / "lfp_ctrl.spice"))
    ap.add_argument("--cells", default=default_cells(),
                    help="kit cell SPICE file (default from $PDK_ROOT)")
    args = ap.parse_args(argv)
    if args.cells is None:
        ap.error("PDK_ROOT is not set and --cells is not given")
    try:
        netlist = json.loads(Path(args.json).read_text())
        kit = read_kit_pins(args.cells)
        text = render(netlist, kit, source=os.path.relpath(args.json, ROOT))
    except (OSError, NetlistError) as err:
        print(f"netlist.py: error: {err}", file=sys.stderr)
        return 1
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    print(f"netlist.py: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
