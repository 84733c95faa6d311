"""Two-pass runs of a whole-driver deck (for command benches): the operating point without ngspice's
device bypass, then the transient with bypass, started from that operating point.

Why two passes: device bypass (skipping the evaluation of devices whose terminal voltages have not
moved) takes about 0.7 of the CPU on the whole driver's transients, where the level shifters, kit
buffers and bias stay quiet, but from scratch it converges the operating point with EN low on stale
device currents, to a false state with both bridge halves on (design notes, "Solver"). From a
nodeset of every node of the top cell at the operating point solved without bypass, the bypassed
operating point converges in a few iterations to the same state (within 10 uV of every node on the
tone deck at tt), and the transient runs from there.

  expand(deck_text)        a bench deck (benches/*.sp) as a deck for this folder: its $ROOT includes
                           expanded in place, its title replaced by signoff's header and the leaf
                           cells' netlist, and the kit's standard cells that the top cell uses
  operating_point(...)     pass 1: the deck's circuit, .save and analyses removed, `op` without
                           bypass; returns every node voltage and source current that ngspice prints
  nodesets(op, deck)       .nodeset lines for every node that a device touches: the nodes inside
                           instances (xdut.*, or a flat deck's xint1.*, xhbp.*...) and the deck's
                           own top-level nodes on a resistor, capacitor, inductor, diode, transistor
                           or instance; not a node only between ideal sources (icm), which has no
                           diagonal matrix element that KLU could put a nodeset on
  transient(...)           pass 2: the deck as written, with bypass and the nodesets
  check_start(op, data)    the transient's first point against pass 1: a false state fails the bench
  run_bench(...)           the whole command bench for a plain deck: both passes, the check, and the
                           figures of its post script printed as signoff reads them

Each pass fails on an ngspice error, "Timestep too small", an aborted analysis, or an operating
point that ngspice had to find by a transient ("Transient op"), which can leave latches metastable.
"""
import os
import re
import resource
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT_LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
# The transient's first point against the operating point without bypass: node voltages within
# 1 mV, pin currents within 1 uA plus 1 %. The false state differs by volts and amperes.
V_TOL, I_TOL, I_REL = 1e-3, 1e-6, 1e-2
START_VOLTAGES = ("v(outp)", "v(outn)")
START_CURRENTS = ("i(vivdd)", "i(vipvdd)")


# Log lines that void a run. A d_cosim instance whose co-simulator did not load (a wrong .vvp path)
# only warns of "mismatched XSPICE/co-simulator" port counts and runs on without its logic.
BAD_LOG = re.compile(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|aborted|Transient op"
                     r"|mismatched XSPICE/co-simulator")


class SettledError(Exception):
    pass


def _include(match):
    path = Path(match[1].replace("$ROOT", str(ROOT)))
    if not path.is_file():
        raise SettledError(f"the deck includes {match[1]}, which is not there")
    return expand_includes(path.read_text())


def expand_includes(text):
    """Inline every `.include $ROOT/...` line, recursively, and point the rest of $ROOT (the logic
    model's .vvp path) at the project."""
    text = re.sub(r"(?im)^\.include\s+(\$ROOT/\S+)\s*$", _include, text)
    return text.replace("$ROOT", str(ROOT))


def kit_cells(text):
    """The kit's SPICE of the standard cells that the text instantiates (a command bench's netlist
    holds only the project's cells)."""
    names = sorted(set(re.findall(r"\bsky130_fd_sc_hd__\w+", text)))
    if not names:
        return ""
    library_path = Path(os.environ.get("PDK_ROOT", "/nonexistent"), KIT_LIBRARY)
    if not library_path.is_file():
        raise SettledError(f"the kit's standard-cell SPICE is not at {library_path}")
    library = library_path.read_text()
    found = []
    for name in names:
        match = re.search(rf"(?ims)^\.subckt {name}\s.*?^\.ends", library)
        if not match:
            raise SettledError(f"the kit has no {name}")
        found.append(match[0])
    return "\n".join(found)


def expand(deck_text, header, cells_path):
    """The bench deck with signoff's header (models, corner, options, temperature) and the leaf
    cells in place of its title line."""
    lines = deck_text.splitlines()
    if not lines:
        raise SettledError("empty deck")
    body = expand_includes("\n".join(lines[1:]))
    if re.search(r"(?i)\bbypass\s*=", body):
        raise SettledError("the deck sets bypass itself; the passes set it")
    # signoff's parameters (the corner's vdd, a row's `at` values such as duty) again after the
    # deck's own defaults, which they override, as signoff does in the decks that it composes
    params = "\n".join(line for line in header.splitlines() if re.match(r"(?i)\s*\.param\s", line))
    end = re.search(r"(?im)^\.end\s*\Z", body)
    if not end:
        raise SettledError("the deck does not end with .end")
    body = body[:end.start()] + params + "\n.end\n"
    return "\n".join([lines[0], header, f".include {cells_path}", kit_cells(body), body])


# Cards that pass 1 drops: output and analyses (it runs its own `op`) and the end, each with its
# continuation lines; .control blocks go whole.
_DROPPED = re.compile(r"(?i)\s*\.(save|tran|op|ac|dc|noise|tf|meas|measure|print|plot|four|probe|end)\b")


def _without_saves_and_control(text):
    """The deck without its .save, analyses, output cards and .end, each with its '+' continuation
    lines, and without its .control blocks: the circuit alone, for pass 1."""
    out = []
    lines = text.splitlines()
    i = 0
    while i < len(lines):
        line = lines[i]
        if re.match(r"(?i)\s*\.control\b", line):
            while i < len(lines) and not re.match(r"(?i)\s*\.endc\b", lines[i]):
                i += 1
            if i == len(lines):
                raise SettledError(".control without .endc")
            i += 1
        elif _DROPPED.match(line):
            i += 1
        else:
            out.append(line)
            i += 1
            continue
        # a dropped card's (or block's) continuation lines go with it
        while i < len(lines) and lines[i].lstrip().startswith("+"):
            i += 1
    return "\n".join(out)


def run_ngspice(deck, folder, name, timeout=5400):
    """ngspice -b on the deck, written as folder/name.sp; its output, with the run's CPU time
    (user and system of ngspice, from the children's rusage) as a last line, to folder/name.log.
    Fails on an error, a time step too small, an aborted analysis, a transient operating point or a
    co-simulator that did not load (BAD_LOG)."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                              timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SettledError(f"ngspice {name}: no result in {timeout} s") from error
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = done.stdout + done.stderr
    cpu = (after.ru_utime - before.ru_utime, after.ru_stime - before.ru_stime)
    (Path(folder) / f"{name}.log").write_text(log + f"\nngspice CPU: user {cpu[0]:.1f} s, system {cpu[1]:.1f} s\n")
    bad = [line.strip() for line in log.splitlines() if BAD_LOG.search(line)]
    if done.returncode or bad:
        raise SettledError(f"ngspice {name}: exit {done.returncode}; {bad[:3]}")
    return log


def parse_print_all(text):
    """name = value lines of ngspice's `print all` into {name: float}; a garbled line fails."""
    values = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise SettledError(f"unreadable line in the operating point: {line[:80]!r}")
        try:
            values[match[1].lower()] = float(match[2])
        except ValueError as error:
            raise SettledError(f"not a number in the operating point: {line[:80]!r}") from error
    if not values:
        raise SettledError("the operating point printed no values")
    return values


def operating_point(deck, folder, name="op", options=""):
    """Pass 1. `options`: .option cards placed after the deck's own, for this pass only (a later
    .option overrides an earlier one); the transient keeps the deck's."""
    text = _without_saves_and_control(deck)
    control = "\n".join([".option bypass=0"] + ([options] if options else []) +
                        [".control", "set numdgt=12", "op",
                         f"print all > {name}_all.txt", ".endc", ".end", ""])
    run_ngspice(text + "\n" + control, folder, name)
    out = Path(folder) / f"{name}_all.txt"
    if not out.is_file():
        raise SettledError(f"ngspice {name} wrote no {out.name}")
    return parse_print_all(out.read_text())


# Top-level elements whose nodes carry a diagonal matrix element: how many of their first tokens
# after the name are nodes (an instance's are all but its subcircuit and parameters).
_NODE_COUNTS = {"r": 2, "c": 2, "l": 2, "d": 2, "m": 4, "q": 3, "j": 3, "x": None}


def device_nodes(deck):
    """The deck's top-level nodes (lower case) that a resistor, capacitor, inductor, diode,
    transistor or subcircuit instance touches; subcircuit bodies and .control blocks are skipped.
    Nodes only on ideal sources (V, E, H, B) and XSPICE devices are not among them."""
    lines, skip = [], None
    for raw in deck.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        low = line.lower()
        if skip:
            if re.match(skip, low):
                skip = None
            continue
        if re.match(r"\.subckt\b", low):
            skip = r"\.ends\b"
        elif re.match(r"\.control\b", low):
            skip = r"\.endc\b"
        elif line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found = set()
    for line in lines:
        words = re.sub(r"\s*=\s*", "=", line.split(";")[0]).lower().split()
        kind = words[0][0]
        if kind not in _NODE_COUNTS:
            continue
        if kind == "x":
            nodes = [word for word in words[1:] if "=" not in word][:-1]
        else:
            nodes = words[1:1 + _NODE_COUNTS[kind]]
        found.update(node for node in nodes if node not in ("0", "gnd"))
    return found


def nodesets(op, deck):
    """.nodeset lines for every node of the operating point that a device touches: every node inside
    an instance (a name with a dot: xdut.*, or a flat deck's xint1.*...) and each of the deck's own
    top-level nodes in device_nodes(deck). A node only between ideal sources (a bench's icm) has no
    diagonal element, and KLU can't create one for a nodeset."""
    top = device_nodes(deck)
    lines = [f".nodeset v({name})={value:.12g}" for name, value in sorted(op.items())
             if "#" not in name and ("." in name or name in top)]
    inside = sum(1 for name in op if "." in name and "#" not in name)
    if inside < 100:
        raise SettledError(f"only {inside} nodes inside instances in the operating point")
    return "\n".join(lines) + "\n"


def transient(deck, folder, nodeset_text, name="run"):
    (Path(folder) / f"{name}_nodeset.inc").write_text(nodeset_text)
    lines = deck.splitlines()
    # After the title line; signoff's header sets no bypass.
    lines.insert(1, f".option bypass=1\n.include {name}_nodeset.inc")
    return run_ngspice("\n".join(lines), folder, name)


def check_start(op, data):
    """The transient's first point (its operating point) against pass 1: the outputs and the supply
    pins' currents, which the record must hold, and every other node voltage that it holds."""
    misses = []
    extra = tuple(name for name in data if name.startswith("v(") and name not in START_VOLTAGES
                  and name[2:-1] in op)
    for name in START_VOLTAGES + START_CURRENTS + extra:
        key = name[2:-1] if name.startswith("v(") else name[2:-1] + "#branch"
        if key not in op:
            raise SettledError(f"the operating point has no {key}")
        if name not in data:
            raise SettledError(f"the transient record has no {name}")
        first = float(data[name][0])
        tol = V_TOL if name.startswith("v(") else I_TOL + I_REL * abs(op[key])
        if abs(first - op[key]) > tol:
            misses.append(f"{name} {first:.6g} against {op[key]:.6g}")
    if misses:
        raise SettledError("the bypassed transient started from another state: " + "; ".join(misses))


def run_bench(deck_name, vvp, record, figures, op_options=""):
    """A command bench of one plain deck in benches/: signoff's header and netlist from the
    environment, the logic model `vvp` built (make rtl), both passes, the start check, and
    figures(data) printed as name = value; op_options go to pass 1 only (operating_point). Returns
    the exit code; a failure prints an error line."""
    import measure  # scripts/, put on the path by the bench script
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        cells = os.environ["SIGNOFF_NETLIST"]
        if not (ROOT / "build/rtl" / vvp).is_file():
            raise SettledError(f"build/rtl/{vvp} is not built (make rtl)")
        name = Path(deck_name).stem
        deck = expand((ROOT / "benches" / deck_name).read_text(), header, cells)
        op = operating_point(deck, folder, f"{name}_op", op_options)
        transient(deck, folder, nodesets(op, deck), name)
        data = measure.read_wrdata(folder / record)
        check_start(op, data)
        values = figures(data)
    except (SettledError, measure.MeasureError, KeyError) as error:
        print(f"Error: {Path(deck_name).stem}: {error}")
        return 1
    for key, value in values.items():
        print(f"{key} = {value:.6g}")
    return 0
