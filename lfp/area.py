"""Area of the hesper-lfp macro: the drawn core as drawn, the blocks not drawn yet estimated from
the drawn core's density, the logic from its OpenROAD die.

    python3 -m lfp.area [CORE_W_UM CORE_H_UM]

The drawn core's density is the device area of its schematic (gates W x L x m, poly resistors
W x L) over its box less its MIM capacitors' arrays; a block not drawn takes its own device area
over that density. MIM capacitors (Cin, Cfb) take their arrays' area: each unit with the kit's MIM
spacing, a tenth more for the bottom plate's contacts. The logic takes the die of flow/config.mk
(DIE_AREA). An estimate, and printed as one: the blocks' wiring and spacing follow the core's,
which a drawn block may not.
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CIR = ROOT / "cir"
# the drawn core's box from layout/lfp_core.py's run (um); make layout prints it
CORE_BOX = (90.71, 295.435)
MIM_SPACE, MIM_EDGE = 0.84, 1.1

_PARAM = re.compile(r"(\w+)=\{?([^\s}]+)\}?")
_SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)(.*)$", re.I)


class AreaError(ValueError):
    """A netlist whose device sizes cannot be read."""


def _number(text, params):
    text = text.strip()
    if text in params:
        return params[text]
    m = re.fullmatch(r"([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)", text)
    if not m:
        raise AreaError(f"cannot read the size {text!r}")
    return float(m.group(1))


def subckts(text):
    """{name: (default params, body lines)} of a SPICE text, continuation lines joined."""
    lines, out, cur = [], {}, None
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for ln in lines:
        m = _SUBCKT.match(ln)
        if m:
            defaults = {k: float(v) for k, v in _PARAM.findall(m.group(2))
                        if re.fullmatch(r"[-+]?\d*\.?\d+(?:[eE][-+]?\d+)?", v)}
            cur = m.group(1).lower()
            out[cur] = (defaults, [])
            continue
        if ln.strip().lower().startswith(".ends"):
            cur = None
            continue
        if cur and ln.strip() and not ln.lstrip().startswith("*"):
            out[cur][1].append(ln)
    return out


def instances(name, lib):
    """(defaults, [(instance name, nodes, model, params)]) of subcircuit `name`'s X lines: nodes
    are the words before the model, params its name=value pairs as written."""
    if name not in lib:
        raise AreaError(f"no subcircuit {name}")
    defaults, body = lib[name]
    out = []
    for ln in body:
        tok = ln.split()
        if not tok or tok[0][0] not in "xX":
            continue
        words = [t for t in tok[1:] if "=" not in t]
        if not words:
            raise AreaError(f"{name}: {tok[0]} names no model")
        out.append((tok[0], words[:-1], words[-1].lower(), dict(_PARAM.findall(ln))))
    return defaults, out


def device_area(name, lib, params=None):
    """(gate and resistor area, MIM area) of subcircuit `name` in um^2, children included."""
    defaults, insts = instances(name, lib)
    p = dict(defaults)
    p.update(params or {})
    dev = mim = 0.0
    for inst_name, _, model, inst in insts:
        mult = _number(inst.get("m", "1"), p)
        if model.startswith("sky130_fd_pr__"):
            # a fixed-width resistor (res_high_po_0p35 and its kin) gives its width in its name
            fixed = re.search(r"res_\w+_(\d)p(\d+)$", model)
            w_default = f"{fixed.group(1)}.{fixed.group(2)}" if fixed else "0"
            w, length = _number(inst.get("w", w_default), p), _number(inst.get("l", "0"), p)
            if w <= 0 or length <= 0:
                raise AreaError(f"{name}: {inst_name} has no size")
            if "cap_mim" in model:
                # an array of units on one bottom plate: each unit with capm.2a's 0.84 um spacing
                # (SKY130 layout facts for a gdstk-drawn OTA core, section 3), and a tenth more for
                # the bottom plate's contacts around the array
                mim += (w + MIM_SPACE) * (length + MIM_SPACE) * mult * MIM_EDGE
            else:
                dev += w * length * mult
        elif model in lib:
            sub = {k: _number(v, p) for k, v in inst.items() if k not in ("m", "mult")}
            d, c = device_area(model, lib, sub)
            dev += d * mult
            mim += c * mult
        else:
            raise AreaError(f"{name}: {inst_name} instantiates {model}, which is not here")
    return dev, mim


# A deep n-well tub around the NMOS devices of a block whose p-wells are not at vss (isolated
# p-wells): each side of the tub is its devices' area at the core's density, plus an n-well ring
# of 0.4 um outside the deep n-well and 1.03 um inside it and half of the 4.5 um space from the
# ring to another n-well (the SKY130 periphery rules, nwell.5, nwell.6 and nwell.7)
DNW_BORDER = 0.4 + 1.03 + 4.5 / 2


def isolated_nmos_area(name, lib, vss="vss"):
    """Gate area (um^2) of the nfets in subcircuit `name` (not its children) whose bulk is not
    `vss`: the devices that need isolated p-wells in deep n-well."""
    defaults, insts = instances(name, lib)
    total = 0.0
    for inst_name, nodes, model, inst in insts:
        if "nfet" not in model:
            continue
        if len(nodes) < 4:
            raise AreaError(f"{name}: {inst_name} has fewer than four terminals")
        if nodes[3].lower() == vss:
            continue
        total += (_number(inst.get("w", "0"), defaults) * _number(inst.get("l", "0"), defaults)
                  * _number(inst.get("m", "1"), defaults))
    return total


def dnw_allowance(device_um2, density, border=DNW_BORDER):
    """Area (um^2) that a deep n-well tub adds around devices of this gate area at this density."""
    if device_um2 <= 0:
        return 0.0
    if density <= 0:
        raise AreaError("the density must be positive")
    side = (device_um2 / density) ** 0.5
    return (side + 2 * border) ** 2 - side ** 2


def load(files):
    text = "\n".join(Path(f).read_text() for f in files)
    return subckts(text)


def logic_die():
    cfg = (ROOT / "flow" / "config.mk").read_text()
    m = re.search(r"DIE_AREA\s*=\s*([\d.]+)\s+([\d.]+)\s+([\d.]+)\s+([\d.]+)", cfg)
    if not m:
        raise AreaError("flow/config.mk has no DIE_AREA")
    x0, y0, x1, y1 = map(float, m.groups())
    return (x1 - x0) * (y1 - y0)


def table(core_box=CORE_BOX):
    lib = load(sorted(CIR.glob("*.spice")))
    core_dev, core_mim = device_area("lfp_core", lib)
    box = core_box[0] * core_box[1]
    density = core_dev / (box - core_mim)
    rows = [("lfp_core (drawn)", box, "drawn")]
    ana_dev, ana_mim = device_area("lfp_chan_analog", lib)
    rest_dev = ana_dev - core_dev
    rest_mim = ana_mim - core_mim
    parts = {}
    for key, blk, params, count in (
            ("lfp_bias", "lfp_bias", {}, 1), ("lfp_restore", "lfp_restore", {}, 1),
            ("lfp_pseudor (two)", "lfp_pseudor", {}, 2),
            ("input chopper (lfp_chop)", "lfp_chop", {"wn": 5, "wp": 15, "l": 0.15}, 1),
            ("feedback chopper (lfp_chop)", "lfp_chop", {"wn": 0.42, "wp": 1.26, "l": 0.15}, 1)):
        d, c = device_area(blk, lib, params)
        if c:
            raise AreaError(f"{blk} holds MIM capacitors, which this table does not place")
        parts[key] = d * count
    others = rest_dev - sum(parts.values())
    if abs(others) > 1e-6 * rest_dev:
        raise AreaError(f"the channel's blocks do not add up ({others:.3g} um^2 unaccounted)")
    for key, a in parts.items():
        rows.append((key, a / density, "estimated"))
    dnw = dnw_allowance(isolated_nmos_area("lfp_restore", lib), density)
    rows.append(("lfp_restore's deep n-well tub", dnw, "estimated"))
    rows.append(("Cin and Cfb (MIM arrays, both sides)", rest_mim, "estimated"))
    rows.append(("lfp_ctrl (OpenROAD die)", logic_die(), "routed die"))
    return rows, density


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        box = (float(argv[0]), float(argv[1])) if len(argv) == 2 else CORE_BOX
        rows, density = table(box)
    except (AreaError, OSError, ValueError) as exc:
        print(f"area: {exc}", file=sys.stderr)
        return 1
    print(f"drawn core density: {density:.3f} (device area over the box less its MIM arrays)")
    for name, a, how in rows:
        print(f"{name:34s} {a:10.0f} um^2  {how}")
    total = sum(a for _, a, _ in rows)
    print(f"{'macro (sum, before top-level routing)':34s} {total:10.0f} um^2  "
          f"= {total / 1e6:.4f} mm^2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
