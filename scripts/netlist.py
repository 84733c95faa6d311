"""Finding and scaling the branch passives of the integrators in a SPICE netlist, by net names.

An integrator's branch is found from its summing node (sa or sb): a resistor branch is the chain of
series res_high_po segments (or several such chains in parallel) from the summing node to the first
net that is not an inner node of the chain (the feedback branch ends on FBP or FBN, the input branch on anything else); the capacitor
branch is every cap_mim_m3_1 unit between the summing node and an output (OP or ON). Scaling a
branch multiplies each resistor segment's l, or each capacitor unit's L, by one factor, so a schematic
and an extraction that keeps the devices and these net names are treated alike.
"""
import re
from dataclasses import dataclass, field


class NetlistError(Exception):
    """The netlist does not hold what the scaling needs."""


RES = re.compile(r"sky130_fd_pr__res_high_po(_\d+p\d+)?$", re.I)
CAP = re.compile(r"sky130_fd_pr__cap_mim_m3_[12]$", re.I)


@dataclass
class Element:
    line: int            # index of the (joined) line in Subckt.lines
    name: str
    nodes: list
    model: str
    params: dict = field(default_factory=dict)


@dataclass
class Subckt:
    name: str
    ports: list
    lines: list          # the joined lines of the body, .subckt and .ends included
    elements: list


def join_lines(text):
    """The netlist's lines with '+' continuations joined."""
    out = []
    for raw in text.splitlines():
        if raw.startswith("+") and out:
            out[-1] += " " + raw[1:].strip()
        else:
            out.append(raw.rstrip())
    return out


def parse_element(index, line):
    words = re.split(r"\s+", line.strip())
    if not words or words[0][0].lower() != "x":
        return None
    params = {}
    positional = []
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            params[key.lower()] = value
        else:
            positional.append(word)
    if len(positional) < 2:
        return None
    return Element(index, words[0], positional[:-1], positional[-1], params)


def find_subckt(text, name):
    lines = join_lines(text)
    start = None
    for k, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            start = k
        elif start is not None and words and words[0].lower() == ".ends":
            body = lines[start:k + 1]
            elements = [e for e in (parse_element(j, l) for j, l in enumerate(body)) if e]
            ports = [w for w in body[0].split()[2:] if "=" not in w]
            return Subckt(name, ports, body, elements), start, k
    raise NetlistError(f"no subcircuit {name} in the netlist")


def res_chain(sub, start_node, first):
    """The series resistor segments from start_node through `first` to the chain's far end."""
    resistors = [e for e in sub.elements if RES.search(e.model)]
    degree = {}
    for e in sub.elements:
        for node in e.nodes[:2] if RES.search(e.model) else e.nodes:
            degree[node.lower()] = degree.get(node.lower(), 0) + 1
    chain, node, element = [], start_node.lower(), first
    while True:
        chain.append(element)
        ends = [n.lower() for n in element.nodes[:2]]
        node = ends[1] if ends[0] == node else ends[0]
        if node in (p.lower() for p in sub.ports) or degree.get(node, 0) != 2:
            return chain, node
        following = [e for e in resistors if e is not element and node in (n.lower() for n in e.nodes[:2])]
        if len(following) != 1:
            return chain, node
        element = following[0]


def branches(sub, summing, feedback_ports, output_ports):
    """{'r': [...], 'rfb': [...], 'c': [...]} of the summing node's branches (lists of Elements).

    A resistor branch may be several series chains in parallel; they must all end on one net."""
    summing = summing.lower()
    fb = {p.lower() for p in feedback_ports}
    outs = {p.lower() for p in output_ports}
    found = {"r": [], "rfb": [], "c": []}
    ends = {"r": set(), "rfb": set()}
    for e in sub.elements:
        nodes = [n.lower() for n in e.nodes[:2]]
        if summing not in nodes:
            continue
        if RES.search(e.model):
            chain, end = res_chain(sub, summing, e)
            key = "rfb" if end in fb else "r"
            ends[key].add(end)
            found[key] += chain
        elif CAP.search(e.model):
            other = nodes[1] if nodes[0] == summing else nodes[0]
            if other in outs:
                found["c"].append(e)
    for key, value in found.items():
        if not value:
            raise NetlistError(f"{sub.name}: no {key} branch on {summing}")
    for key, far in ends.items():
        if len(far) != 1:
            raise NetlistError(f"{sub.name}: the {key} chains on {summing} end on {sorted(far)}, not one net")
    return found


def scale_elements(lines, elements, factor):
    """Multiply each resistor's l or capacitor's L (in place in lines) by factor."""
    for e in elements:
        key = "l"
        if key not in e.params:
            raise NetlistError(f"{e.name}: no l= to scale")
        value = float(re.sub(r"u$", "", e.params[key], flags=re.I))
        line = lines[e.line]
        lines[e.line] = re.sub(r"(?i)(\s)l=\S+", lambda m: f"{m[1]}l={value * factor:.6g}", line, count=1)


def scale_integrator(text, name, summing_pair, feedback_ports, output_ports, a, b, c):
    """The netlist with subcircuit `name` scaled: the first summing node's R, Rfb, C by (1-a), (1-b),
    (1-c), the second's by (1+a), (1+b), (1+c) (the reference's definitions, one branch each)."""
    sub, first, last = find_subckt(text, name)
    lines = list(sub.lines)
    for node, sign in zip(summing_pair, (-1, 1)):
        found = branches(sub, node, feedback_ports, output_ports)
        scale_elements(lines, found["r"], 1 + sign * a)
        scale_elements(lines, found["rfb"], 1 + sign * b)
        scale_elements(lines, found["c"], 1 + sign * c)
    whole = join_lines(text)
    return "\n".join(whole[:first] + lines + whole[last + 1:]) + "\n"
