"""Merge parallel identical devices of an extracted flat netlist into one device with m.

Magic's flat extraction of int1 writes every DAC unit and every finger as its own device (1592
devices), which makes a whole-driver transient about three times slower than the schematic's. This
writes the same circuit with each set of parallel identical devices as one instance:

  MOSFETs    same model, w, l and nf, same gate and bulk, same pair of source/drain nets (either way
             round): one instance with m = the count and mult = m (the kit divides a device's
             mismatch sigma by sqrt(w*l*mult): one draw of an m-unit device then has the spread of the
             mean of m separate draws, as the schematic's bit cells, which carry mult = m). ad, as, pd
             and ps become the units' mean (m multiplies them again in the simulator), taken after
             turning each unit to the group's source/drain orientation.
  MIM        same model, w and l, same top and bottom plate (in that order): likewise.
  resistors  same model, l (and w where given), same body net, same pair of end nets: likewise.
  C (wiring) capacitors between the same two nets (either order) add into one.

Nothing else changes: the subcircuit line, the net names and every parasitic capacitance stay, and a
device with no twin is written as it came. A device already carrying m or mult is merged with the
statistics it had (m adds; mult is the mean's equivalent area factor, which is the sum of mult where
each unit has mult = m).

Usage: merge_extracted.py IN.spice OUT.spice [--cell NAME]
A missing input, a line that is not a device, parasitic capacitor, comment or the one subcircuit's
.subckt/.ends, an unknown device model, or a value that is not a number fails with a non-zero exit.
"""
import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path


class MergeError(Exception):
    """The netlist is not one that this script can merge faithfully."""


# Terminals of the kit's devices that Magic writes (first the nets, then the model's name)
MOSFET = re.compile(r"^sky130_fd_pr__[np]fet_\w+$", re.I)
MIM = re.compile(r"^sky130_fd_pr__cap_mim_m[34]_[12]$", re.I)
RESISTOR = re.compile(r"^sky130_fd_pr__res_\w+$", re.I)
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "mil": 25.4e-6}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*$", re.I)
SUMMED = ("ad", "as", "pd", "ps")   # per-unit geometry: the merged device carries the units' mean


def number(text):
    """A SPICE number with an optional scale suffix (2.5k, 1e-15, 0.29)."""
    match = NUMBER.match(text.strip())
    if not match:
        raise MergeError(f"not a number: {text!r}")
    value = float(match[1])
    return value * SUFFIX[match[2].lower()] if match[2] else value


def fmt(value):
    return f"{value:.6g}"


@dataclass
class Device:
    name: str
    nets: list
    model: str
    params: dict                       # lower-case key -> text as written
    order: int = 0
    members: list = field(default_factory=list)


def parse_device(line, order):
    words = line.split()
    positional = [w for w in words[1:] if "=" not in w]
    params = {}
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            if not key or not value:
                raise MergeError(f"garbled parameter {word!r} in: {line[:100]}")
            params[key.lower()] = value
    if len(positional) < 3:
        raise MergeError(f"a device line needs nets and a model: {line[:100]}")
    model = positional[-1]
    nets = positional[:-1]
    expected = 4 if MOSFET.match(model) else 2 if MIM.match(model) else 3 if RESISTOR.match(model) else None
    if expected is None:
        raise MergeError(f"unknown device model {model!r}: {line[:100]}")
    if len(nets) != expected:
        raise MergeError(f"{model} needs {expected} nets, {words[0]} has {len(nets)}")
    for key, value in params.items():
        number(value)
    if MOSFET.match(model) and not ("w" in params and "l" in params):
        raise MergeError(f"{words[0]}: a MOSFET without w and l")
    if MIM.match(model) and not ("w" in params and "l" in params):
        raise MergeError(f"{words[0]}: a MIM capacitor without w and l")
    if RESISTOR.match(model) and "l" not in params:
        raise MergeError(f"{words[0]}: a resistor without l")
    return Device(words[0], nets, model, params, order)


def size(params, key, default):
    return round(number(params[key]), 6) if key in params else default


def device_key(d):
    """The key under which devices are parallel and identical, and whether d runs the other way."""
    model = d.model.lower()
    if MOSFET.match(d.model):
        drain, gate, source, bulk = d.nets
        flipped = source < drain
        pair = (source, drain) if flipped else (drain, source)
        return (model, size(d.params, "w", None), size(d.params, "l", None), size(d.params, "nf", 1.0),
                gate, bulk) + pair, flipped
    if MIM.match(d.model):
        return (model, size(d.params, "w", None), size(d.params, "l", None)) + tuple(d.nets), False
    r0, r1, body = d.nets
    flipped = r1 < r0
    pair = (r1, r0) if flipped else (r0, r1)
    return (model, size(d.params, "l", None), size(d.params, "w", 0.0), body) + pair, flipped


def unit_geometry(d, flipped):
    """ad, as, pd, ps of one device in its group's orientation."""
    g = {k: number(d.params[k]) for k in SUMMED if k in d.params}
    if flipped:
        g = {{"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[k]: v for k, v in g.items()}
    return g


def merged_line(group):
    """One instance line for a group of (device, flipped) that are parallel and identical."""
    first, first_flipped = group[0]
    if len(group) == 1 and "m" not in first.params and "mult" not in first.params:
        return None   # written as it came
    counts = [number(d.params.get("m", "1")) for d, _ in group]
    mults = [number(d.params.get("mult", "1")) for d, _ in group]
    m = sum(counts)
    if abs(m - round(m)) > 1e-9 or m < 1:
        raise MergeError(f"{first.name}: m adds to {m}, not a whole count")
    # the mean of the units' draws: variance sum(m_i^2/mult_i)/m^2, so an equivalent mult of
    # m^2/sum(m_i^2/mult_i) (m for m units of mult 1, or for units that each carry mult = m)
    mult = m * m / sum(c * c / u for c, u in zip(counts, mults))
    nets = list(first.nets)
    if first_flipped:   # the group's orientation: the first device's nets, turned
        if MOSFET.match(first.model):
            nets[0], nets[2] = nets[2], nets[0]
        elif RESISTOR.match(first.model):
            nets[0], nets[1] = nets[1], nets[0]
    params = {k: v for k, v in first.params.items() if k not in ("m", "mult") + SUMMED}
    geometry = {}
    for (d, flipped), c in zip(group, counts):
        for k, v in unit_geometry(d, flipped).items():
            geometry[k] = geometry.get(k, 0.0) + c * v
    for k in SUMMED:
        if k in geometry:
            params[k] = fmt(geometry[k] / m)
    words = [first.name] + nets + [first.model]
    words += [f"{k}={v}" for k, v in params.items()]
    words += [f"m={int(round(m))}", f"mult={fmt(mult)}"]
    return " ".join(words)


def join_continuations(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise MergeError("a continuation line with nothing before it")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def merge(text, cell=None):
    """(merged netlist text, summary dict) of an extracted flat netlist holding one subcircuit."""
    lines = join_continuations(text)
    header, subckt, ends = [], None, None
    devices, caps = [], {}
    cap_order = []
    for n, line in enumerate(lines):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            if subckt is None:
                header.append(line)
            continue
        word = stripped.split()[0].lower()
        if word == ".subckt":
            if subckt is not None:
                raise MergeError("more than one .subckt: give a flat netlist of one cell")
            subckt = stripped
            continue
        if word == ".ends":
            if subckt is None or ends is not None:
                raise MergeError(".ends without its .subckt")
            ends = stripped
            continue
        if subckt is None or ends is not None:
            raise MergeError(f"line {n + 1} is outside the subcircuit: {stripped[:100]}")
        if word.startswith("x"):
            devices.append(parse_device(stripped, len(devices)))
        elif word.startswith("c"):
            parts = stripped.split()
            if len(parts) != 4:
                raise MergeError(f"a capacitor line needs two nets and a value: {stripped[:100]}")
            value = number(parts[3])
            key = tuple(sorted(parts[1:3]))
            if key not in caps:
                caps[key] = [parts[0], 0.0]
                cap_order.append(key)
            caps[key][1] += value
        else:
            raise MergeError(f"not a device, capacitor or comment: {stripped[:100]}")
    if subckt is None or ends is None:
        raise MergeError("no complete .subckt ... .ends in the netlist")
    name = subckt.split()[1] if len(subckt.split()) > 1 else ""
    if cell and name.lower() != cell.lower():
        raise MergeError(f"the netlist holds {name}, not {cell}")
    if not devices:
        raise MergeError("the subcircuit holds no devices")

    groups, order = {}, []
    for d in devices:
        key, flipped = device_key(d)
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append((d, flipped))

    out_devices = []
    for key in order:
        group = groups[key]
        line = merged_line(group)
        if line is None:
            d = group[0][0]
            line = " ".join([d.name] + d.nets + [d.model] + [f"{k}={v}" for k, v in d.params.items()])
        out_devices.append(line)
    cap_in = sum(v for _, v in caps.values())
    summary = {"cell": name, "devices_in": len(devices), "devices_out": len(out_devices),
               "caps_in": sum(1 for l in lines if l.strip()[:1].lower() == "c"), "caps_out": len(caps),
               "cap_ff": cap_in * 1e15}
    body = [f"* {name}: {summary['devices_in']} extracted devices written as {summary['devices_out']} "
            f"(parallel identical devices as one with m and mult = m), {summary['caps_in']} wiring "
            f"capacitors as {summary['caps_out']} ({summary['cap_ff']:.1f} fF in all, kept whole);",
            "* made by scripts/merge_extracted.py from Magic's flat netlist; do not edit"]
    body += [l for l in header if l.strip()]
    body.append(subckt)
    body += out_devices
    body += [f"{caps[k][0]} {k[0]} {k[1]} {caps[k][1]:.6g}" for k in cap_order]
    body.append(ends)
    return "\n".join(body) + "\n", summary


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", type=Path)
    parser.add_argument("out", type=Path)
    parser.add_argument("--cell", help="the subcircuit that the netlist must hold")
    args = parser.parse_args(argv)
    try:
        if not args.netlist.is_file():
            raise MergeError(f"no netlist at {args.netlist}")
        text, summary = merge(args.netlist.read_text(), args.cell)
    except MergeError as error:
        print(f"merge_extracted: {error}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    tmp = args.out.with_suffix(args.out.suffix + ".tmp")
    tmp.write_text(text)
    tmp.replace(args.out)
    print(f"merge_extracted: {summary['cell']}: {summary['devices_in']} devices -> {summary['devices_out']}, "
          f"{summary['caps_in']} capacitors -> {summary['caps_out']}, {summary['cap_ff']:.1f} fF kept; "
          f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
