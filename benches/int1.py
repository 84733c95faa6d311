"""int1 bench (a signoff command bench): int1's OTA loops and loaded gain on the int1 that signoff gives.

int1's loops close inside the cell, and a flat extraction has no halves to instantiate on either side of
a break. This takes int1 from $SIGNOFF_NETLIST (the merged extraction; with --schematic, the schematic,
which scripts/loopcut.py flattens with the extraction's net names), moves the gates of the OTA's input
pair off the summing nodes sa and sb onto ga and gb, and the CMFB sense device's gate off xota_sns onto
gs, and writes that copy as int1_brk beside benches/int1.sp, which drives the gates and reads the nets
(the deck says how). Each net must carry at least one MOSFET gate, or the bench fails.

Prints pm_deg, ugf_mhz, cmfb_pm_deg, cmfb_ugf_mhz, ota_gain_db, ota_gain_swing_db and cell_iq_ua as the
deck prints them; a deck's "int1 bench error" line, a missing figure or an ngspice error makes the command
exit non-zero (the figures that were checked are still printed).
"""
import os
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "scripts"))
import loopcut  # noqa: E402
import settled  # noqa: E402

# the cut: summing nodes -> the OTA's input gates; CM-sense node -> the CMFB pair's sense gate
GATES = {"sa": "ga", "sb": "gb", "xota_sns": "gs"}
FIGURES = ("cell_iq_ua", "pm_deg", "ugf_mhz", "ota_gain_db", "cmfb_pm_deg", "cmfb_ugf_mhz", "ota_gain_swing_db")


def compose(deck_text, header, netlist_text):
    """The runnable deck: the bench's title, signoff's header, the cut copy of int1, the bench's body;
    and the count of gates moved at each net."""
    lines = deck_text.splitlines()
    if len(lines) < 2 or not re.search(r"(?im)^\.end\s*$", deck_text):
        raise settled.SettledError("the int1 deck is empty or has no .end")
    brk, counts = loopcut.cut_cell(netlist_text, "int1", "int1_brk", GATES)
    return "\n".join([lines[0], header, brk] + lines[1:]) + "\n", counts


def figures(log):
    """({name: value} of the figures the deck printed, [its error lines])."""
    found, errors = {}, []
    for line in log.splitlines():
        if "int1 bench error" in line:
            errors.append(line.strip())
            continue
        match = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if match and match[1] in FIGURES:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                errors.append(f"int1 bench error: {match[1]} is not a number: {match[2]!r}")
    return found, errors


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist_text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        deck, counts = compose((HERE / "int1.sp").read_text(), header, netlist_text)
        print("int1 bench: gates moved off " + ", ".join(f"{net} ({n})" for net, n in counts.items()))
        log = settled.run_ngspice(deck, folder, "int1", timeout=900)
    except (KeyError, OSError, loopcut.CutError, settled.SettledError) as error:
        print(f"Error: int1 bench: {error}")
        return 1
    found, errors = figures(log)
    for name in FIGURES:
        if name in found:
            print(f"{name} = {found[name]:.6g}")
        elif not errors:
            errors.append(f"int1 bench error: {name} not printed")
    for line in errors:
        print(line)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
