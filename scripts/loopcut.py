"""A cell's netlist flattened to the kit's devices, and a copy of it with loops cut at named gates.

A loop-gain bench must break a loop at a high-impedance gate. The schematic lets a bench instantiate
a cell's halves on either side of the break; a flat extraction has no halves. Here a cell is first
flattened (a flat extraction stays as it is), with the inner nets named as Magic's flat extraction
names them (the instance path and the net, lower case, joined by '_': x1/n is x1_n; the cell's
ports keep their names), so that one bench runs on the schematic and on the extraction alike. Then
every MOSFET whose gate is on a net to cut gets a new net on its gate instead, and the cut nets and
the new gate nets become ports of the copy: the bench drives the gates and reads the net.

  flatten(text, cell)            [Element] of the cell, down to the kit's devices and wiring capacitors
  cut(elements, gates)           the elements with the gates moved; {net: count of gates moved}
  subckt(name, ports, elements)  the text of one flat subcircuit
  cut_cell(text, cell, name, gates)  the three in one: the cut copy's text and the counts

A net to cut that no MOSFET gate is on, a subcircuit that is missing, an element that is neither an
instance nor a capacitor, or a project subcircuit instance with parameters fails (CutError).
"""
import re
from dataclasses import dataclass, field

from netlist import join_lines  # scripts/netlist.py: "+" continuations joined

MOSFET = re.compile(r"^sky130_fd_pr__[np]fet_\w+$", re.I)


class CutError(Exception):
    """The netlist does not hold what the cut needs."""


@dataclass
class Element:
    name: str
    nets: list
    model: str                                   # an instance's subcircuit, or "C" for a capacitor
    params: list = field(default_factory=list)   # words as written (key=value)


def subckts(text):
    """{name (lower case): (ports, body lines)} of every subcircuit in the text (the last of a name wins,
    as in ngspice)."""
    found, name, ports, body = {}, None, None, []
    for line in join_lines(text):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            if name is not None:
                raise CutError(f"nested .subckt in {name}")
            if len(words) < 2:
                raise CutError("a .subckt line without a name")
            name, ports, body = words[1].lower(), [w for w in words[2:] if "=" not in w], []
        elif head == ".ends":
            if name is None:
                raise CutError(".ends without .subckt")
            found[name] = (ports, body)
            name = None
        elif name is not None:
            body.append(line)
    if name is not None:
        raise CutError(f"subcircuit {name} has no .ends")
    return found


def flatten(text, cell):
    """The cell's kit devices and capacitors with flat net names (see the module's note)."""
    table = subckts(text)
    if cell.lower() not in table:
        raise CutError(f"no subcircuit {cell} in the netlist")
    top_ports = table[cell.lower()][0]
    out = []

    def walk(name, netmap, prefix, depth):
        if depth > 20:
            raise CutError("subcircuits nest too deep (a loop?)")
        for line in table[name][1]:
            words = line.split()
            head = words[0]
            if head.startswith("*"):
                continue
            kind = head[0].lower()
            if kind == "x":
                positional = [w for w in words[1:] if "=" not in w]
                params = [w for w in words[1:] if "=" in w]
                if len(positional) < 2:
                    raise CutError(f"an instance needs nets and a subcircuit: {line[:100]}")
                model, nets = positional[-1], positional[:-1]
                flat_nets = [netmap.get(n.lower(), prefix + n.lower()) for n in nets]
                if model.lower() in table:
                    child_ports = table[model.lower()][0]
                    if params:
                        raise CutError(f"{head}: parameters on an instance of the project's {model}")
                    if len(child_ports) != len(flat_nets):
                        raise CutError(f"{head}: {len(flat_nets)} nets for {model}'s {len(child_ports)} ports")
                    child = {p.lower(): n for p, n in zip(child_ports, flat_nets)}
                    walk(model.lower(), child, prefix + head.lower() + "_", depth + 1)
                else:
                    out.append(Element((prefix + head) if prefix else head, flat_nets, model, params))
            elif kind == "c":
                if len(words) != 4:
                    raise CutError(f"a capacitor line needs two nets and a value: {line[:100]}")
                nets = [netmap.get(n.lower(), prefix + n.lower()) for n in words[1:3]]
                out.append(Element((prefix + head) if prefix else head, nets, "C", [words[3]]))
            elif head.startswith("."):
                raise CutError(f"{head} inside subcircuit {name}: not a flat cell")
            else:
                raise CutError(f"not an instance or a capacitor: {line[:100]}")

    walk(cell.lower(), {p.lower(): p for p in top_ports}, "", 0)
    if not any(e.model != "C" for e in out):
        raise CutError(f"{cell} holds no devices")
    return top_ports, out


def cut(elements, gates):
    """The elements with every MOSFET gate on a net of `gates` ({net: new gate net}) moved to the new
    net, and the count moved for each net; a net with no gate on it fails."""
    wanted = {net.lower(): new for net, new in gates.items()}
    nets = {n.lower() for e in elements for n in e.nets}
    for new in wanted.values():
        if new.lower() in nets:
            raise CutError(f"the new gate net {new} is already a net of the cell")
    counts = {net: 0 for net in wanted}
    out = []
    for e in elements:
        nets_e = list(e.nets)
        if MOSFET.match(e.model) and nets_e[1].lower() in wanted:
            counts[nets_e[1].lower()] += 1
            nets_e[1] = wanted[nets_e[1].lower()]
        out.append(Element(e.name, nets_e, e.model, list(e.params)))
    missing = [net for net, n in counts.items() if n == 0]
    if missing:
        raise CutError(f"no MOSFET gate on {', '.join(missing)}: nothing to cut there")
    return out, counts


def subckt(name, ports, elements):
    lines = [f".subckt {name} {' '.join(ports)}"]
    for e in elements:
        if e.model == "C":
            lines.append(f"{e.name} {e.nets[0]} {e.nets[1]} {e.params[0]}")
        else:
            lines.append(" ".join([e.name] + e.nets + [e.model] + e.params))
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def cut_cell(text, cell, name, gates):
    """(text of subcircuit `name`: the cell cut at `gates`, with ports the cell's, then each cut net,
    then each new gate net; {net: gates moved})."""
    ports, elements = flatten(text, cell)
    port_set = {p.lower() for p in ports}
    for net in gates:
        if net.lower() in port_set:
            raise CutError(f"{net} is a port of {cell}: cut inside the cell only")
    moved, counts = cut(elements, gates)
    return subckt(name, ports + list(gates) + list(gates.values()), moved), counts
