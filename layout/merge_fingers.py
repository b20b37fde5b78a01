"""Merge the parallel fingers of an extracted netlist into one instance each (m=N mult=N).

Generator of build/extracted/lfp_core.spice, the netlist that the channel's benches simulate for
the drawn core (signoff/lfp.toml, [[cell]] lfp_core, extracted). Its input is Magic's flat
extraction as `signoff extract` writes it, where every finger of the drawn core is its own
device (536 of them). Fingers that share gate, bulk, model, w and l and join the same two nets
(drain and source in either order) become one instance with m=N mult=N, as the schematic writes
them: ngspice's mismatch then follows the whole area (one draw for the N fingers, sigma over
sqrt(N) of one finger's, the sigma of their average). Each net keeps its junction area and
perimeter: a merged device's ad and pd are the sum over its fingers of the area and perimeter
on the drain-side net, over N (likewise as and ps). Every wiring capacitor, resistor, MIM
capacitor and series device is copied unchanged.

Usage: python3 layout/merge_fingers.py MAGIC_NETLIST OUT_NETLIST
"""
import re
import sys
from collections import OrderedDict

MOS = re.compile(r"^sky130_fd_pr__[np]fet_")


SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15}


def number(text):
    """A SPICE number: 1.5, 2e-3, 1.23178k, 3meg."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?", text.lower())
    if not m:
        raise ValueError(text)
    return float(m.group(1)) * SUFFIX.get(m.group(2) or "", 1.0)


def parse_params(tokens, where):
    params = OrderedDict()
    for tok in tokens:
        if "=" not in tok:
            raise ValueError(f"{where}: expected name=value, got {tok!r}")
        name, value = tok.split("=", 1)
        try:
            params[name.lower()] = number(value)
        except ValueError as exc:
            raise ValueError(f"{where}: {name} is not a number: {value!r}") from exc
    return params


def fmt(x):
    return f"{x:.6g}"


def merge(lines):
    """Return the merged netlist's lines and a count (fingers read, instances written)."""
    out, groups, order = [], {}, []
    n_fingers = 0
    in_sub = False
    for lineno, raw in enumerate(lines, 1):
        line = raw.rstrip("\n")
        if line.startswith("+"):
            raise ValueError(f"line {lineno}: continuation lines are not expected in Magic's netlist")
        tokens = line.split()
        if tokens and tokens[0].lower() == ".subckt":
            if in_sub:
                raise ValueError(f"line {lineno}: nested .subckt")
            in_sub = True
            out.append(line)
            continue
        if tokens and tokens[0].lower() == ".ends":
            if not in_sub:
                raise ValueError(f"line {lineno}: .ends without .subckt")
            for key in order:
                out.append(groups[key].line())
            out.append(line)
            in_sub = False
            continue
        if in_sub and tokens and tokens[0][0] in "xX" and len(tokens) >= 6 and MOS.match(tokens[5]):
            d, g, s, b, model = tokens[1:6]
            p = parse_params(tokens[6:], f"line {lineno}")
            for need in ("w", "l", "ad", "as", "pd", "ps"):
                if need not in p:
                    raise ValueError(f"line {lineno}: {tokens[0]} has no {need}")
            if "m" in p or "mult" in p:
                raise ValueError(f"line {lineno}: {tokens[0]} is already multiplied")
            key = (model, g, b, p["w"], p["l"], tuple(sorted((d, s))))
            if key not in groups:
                groups[key] = Group(tokens[0], model, g, b, key[5], p["w"], p["l"])
                order.append(key)
            groups[key].add(d, s, p)
            n_fingers += 1
            continue
        out.append(line)
    if in_sub:
        raise ValueError("no .ends at the end of the netlist")
    if n_fingers == 0:
        raise ValueError("no MOS devices found: not an extracted netlist of this kit")
    return out, n_fingers, len(groups)


class Group:
    def __init__(self, name, model, g, b, nets, w, l):
        self.name, self.model, self.g, self.b, self.w, self.l = name, model, g, b, w, l
        self.nets = nets  # (net_a, net_b), sorted: net_a is written as the drain
        self.n = 0
        self.area = {nets[0]: 0.0, nets[1]: 0.0}
        self.perim = {nets[0]: 0.0, nets[1]: 0.0}

    def add(self, d, s, p):
        self.n += 1
        if d == s:  # a finger with drain and source on one net: both sides belong to it
            self.area[d] += p["ad"] + p["as"]
            self.perim[d] += p["pd"] + p["ps"]
            return
        self.area[d] += p["ad"]
        self.perim[d] += p["pd"]
        self.area[s] += p["as"]
        self.perim[s] += p["ps"]

    def line(self):
        a, b = self.nets
        n = self.n
        if a == b:
            ad = as_ = self.area[a] / (2 * n)
            pd = ps = self.perim[a] / (2 * n)
        else:
            ad, as_ = self.area[a] / n, self.area[b] / n
            pd, ps = self.perim[a] / n, self.perim[b] / n
        mult = f" m={n} mult={n}" if n > 1 else ""
        return (f"{self.name} {a} {self.g} {b} {self.b} {self.model} ad={fmt(ad)} pd={fmt(pd)} "
                f"as={fmt(as_)} ps={fmt(ps)} w={fmt(self.w)} l={fmt(self.l)}{mult}")


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__.strip().splitlines()[-1])
    src, dst = argv[1], argv[2]
    try:
        with open(src) as f:
            lines = f.readlines()
    except OSError as exc:
        sys.exit(f"merge_fingers: cannot read {src}: {exc}")
    try:
        out, fingers, instances = merge(lines)
    except ValueError as exc:
        sys.exit(f"merge_fingers: {src}: {exc}")
    head = ("* Generated by layout/merge_fingers.py from Magic's extraction (signoff extract): "
            f"{fingers} MOS fingers merged into {instances} instances; do not edit.")
    with open(dst, "w") as f:
        f.write(head + "\n" + "\n".join(out) + "\n")
    print(f"merge_fingers: {fingers} MOS fingers -> {instances} instances, {dst}")


if __name__ == "__main__":
    main(sys.argv)
