"""currents bench (a signoff command bench of signoff/currents.toml, outside CI: `make currents`):
each block's supply current in the whole driver, in RUN with the inputs at VCM, on transistors.

benches/currents.sp is the whole driver from RUN (benches/run_hold.v holds calctl's RUN outputs, code
128). In the bench's copy of the netlist, every instance of the top cell `achene` draws each supply
(VDD, the bridge's internal pvddi, DVDD) through a zero-volt sensor of its own; the IP's netlist is
not changed. Two passes as the other whole-driver benches (benches/settled.py; the operating point
on the circuit without the sensors), then the mean of
each sensor over 10 whole carrier periods from tmeas. The sensors of a rail must add up to that
pin's own current within 1 % (wire capacitors draw no mean current), or the bench fails.

Prints i_<cell>_<rail>_ua for each cell and rail (the sum over the cell's instances, with their
count as n_<cell>), and i_vdd_ua, i_pvdd_ua, i_dvdd_ua, iq_ma (the pins).
"""
import os
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "scripts"))
import measure  # noqa: E402
import netlist  # noqa: E402
import settled  # noqa: E402

PERIOD, COUNT = 4e-6, 10
# the top cell's supply nets, with the board pin whose sensor each adds up to
RAILS = {"vdd": "i(vivdd)", "pvddi": "i(vipvdd)", "dvdd": "i(vidvdd)"}


class BenchError(Exception):
    pass


def sense(text, top="achene"):
    """The deck with every instance of subcircuit `top` drawing each rail of RAILS through a sensor
    of its own, vs_<instance>_<rail>. Returns (text, {sensor: (instance, cell, rail)}). An instance
    line that can't be read, or a top cell with no instance on a rail, fails."""
    match = re.search(rf"(?ims)^\.subckt\s+{top}\b.*?^\.ends\b[^\n]*", text)
    if not match:
        raise BenchError(f"the deck has no subcircuit {top}")
    out, sensors, extra = [], {}, []
    for line in netlist.join_lines(match[0]):
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            out.append(line)
            continue
        plain = [i for i, word in enumerate(words) if i and "=" not in word]
        if len(plain) < 2:
            raise BenchError(f"unreadable instance line: {line[:80]!r}")
        cell, inst = words[plain[-1]].lower(), words[0].lower()
        for i in plain[:-1]:
            rail = words[i].lower()
            if rail in RAILS:
                name = f"vs_{inst}_{rail}"
                if name not in sensors:
                    sensors[name] = (inst, cell, rail)
                    extra.append(f"{name} {words[i]} {rail}_{inst} 0")
                words[i] = f"{rail}_{inst}"
        out.append(" ".join(words))
    missing = [rail for rail in RAILS if not any(r == rail for _, _, r in sensors.values())]
    if missing:
        raise BenchError(f"no instance of {top} draws from {missing}")
    ends = out.pop()
    cell_text = "\n".join(out + ["* supply sensors of the currents bench"] + extra + [ends])
    return text[:match.start()] + cell_text + text[match.end():], sensors


# The board's pins of the top cell whose every device now sits behind a sensor: each is a node only
# between ideal sources (the board's pin sensor and this bench's), where KLU can't take a nodeset
# (ngspice stopped with "doAnalyses: out of memory").
ISOLATED = ("vdd", "dvdd")


def isolated_nodesets(text):
    """settled.nodesets' lines without those of the ISOLATED pins."""
    keep = [line for line in text.splitlines()
            if not any(line.lower().startswith(f".nodeset v({name})=") for name in ISOLATED)]
    if len(keep) != len(text.splitlines()) - len(ISOLATED):
        raise BenchError(f"the nodesets do not hold exactly one line for each of {ISOLATED}")
    return "\n".join(keep) + "\n"


def figures(data, sensors, t0):
    """Means over COUNT whole carrier periods from t0, in uA, summed by cell and rail; each rail's
    sensors against its pin within 1 % + 1 uA."""
    t = data["time"]
    out, totals, instances = {}, dict.fromkeys(RAILS, 0.0), {}
    for name, (inst, cell, rail) in sensors.items():
        key = f"i(v.xdut.{name})"
        if key not in data:
            raise BenchError(f"the record has no {key}")
        mean = measure.period_mean(t, data[key], t0, PERIOD, COUNT) * 1e6
        label = f"i_{cell}_{'pvdd' if rail == 'pvddi' else rail}_ua"
        out[label] = out.get(label, 0.0) + mean
        totals[rail] += mean
        instances.setdefault(cell, set()).add(inst)
    for rail, pin in RAILS.items():
        pin_mean = measure.period_mean(t, data[pin], t0, PERIOD, COUNT) * 1e6
        if abs(totals[rail] - pin_mean) > 1.0 + 0.01 * abs(pin_mean):
            raise BenchError(f"the {rail} sensors add up to {totals[rail]:.4g} uA against the pin's "
                             f"{pin_mean:.4g} uA")
        out[f"i_{'pvdd' if rail == 'pvddi' else rail}_ua"] = pin_mean
    out["iq_ma"] = (out["i_vdd_ua"] + out["i_pvdd_ua"] + out["i_dvdd_ua"]) / 1e3
    for cell, names in sorted(instances.items()):
        out[f"n_{cell}"] = len(names)
    return out


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        cells = os.environ["SIGNOFF_NETLIST"]
        if not (settled.ROOT / "build/rtl/run_hold.vvp").is_file():
            raise BenchError("build/rtl/run_hold.vvp is not built (make rtl)")
        deck_path = HERE / "currents.sp"
        t0 = measure.deck_params(deck_path, ("tmeas",))["tmeas"]
        plain = settled.expand(deck_path.read_text(), header, cells)
        deck, sensors = sense(plain)
        saves = ["v(outp)", "v(outn)", "i(vivdd)", "i(vipvdd)", "i(vidvdd)"] + \
                [f"i(v.xdut.{name})" for name in sensors]
        control = "\n".join([".save " + " ".join(saves), ".control", "set wr_singlescale",
                             "set wr_vecnames", "run", "wrdata currents.dat " + " ".join(saves),
                             "rusage all", ".endc", ".end", ""])
        deck = re.sub(r"(?im)^\.end\s*\Z", control, deck)
        # Pass 1 on the circuit without the sensors: with them the operating point with EN low did
        # not converge at tt ("Too many analog/event-driven solution alternations"); the transient
        # starts from the unsensed circuit's point, and the start check holds it there.
        op = settled.operating_point(plain, folder, "currents_op")
        settled.transient(deck, folder, isolated_nodesets(settled.nodesets(op, deck)), "currents")
        data = measure.read_wrdata(folder / "currents.dat")
        settled.check_start(op, data)
        values = figures(data, sensors, t0)
    except (BenchError, settled.SettledError, measure.MeasureError, KeyError) as error:
        print(f"Error: currents: {error}")
        return 1
    for key, value in values.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
