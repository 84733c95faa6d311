"""The datasheet's figure tables from one signoff run: doc/datasheet.md's parts between the markers
<!-- figures:locked --> ... <!-- /figures:locked --> and <!-- figures:project --> ...
<!-- /figures:project -->, rewritten from the run's spec/values.csv and the rows of
signoff/achene.limits.toml (the specification's, locked) and signoff/achene.toml (the project's).

    python3 scripts/datasheet.py VALUES_CSV RUN_NAME [--doc doc/datasheet.md]

For each row: its limit, its value at each locked corner (the worst where a corner has several:
samples or `at` points), the worst overall with where it was, the margin to the limit (in the row's
unit, positive when met), and the figure's source: "model" for the real-number model's figures
(fitted from block benches at the same corner), "RTL" for the logic's bench and flow, "schematic,
int1 extracted" for the benches that simulate int1 (every whole-driver bench, trim and int1), and
"schematic" for the rest. A row with no value in the run is printed as "not measured", and a row
judged on a statistic of its samples (3 sigma) refers to the run's own table. A values
file without a header, with an unknown row or an unreadable number fails.
"""
import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
INT1_BENCHES = {"cal", "trim", "tone", "psrr", "int1"}


class DatasheetError(Exception):
    pass


def rows(limits_path, config_path):
    """[(name, spec, locked)] in file order: the locked file's rows first, then the project's."""
    out = []
    for path, locked in ((limits_path, True), (config_path, False)):
        data = tomllib.loads(Path(path).read_text())
        for spec in data.get("spec", []):
            out.append((spec["name"], spec, locked))
    return out


def read_values(path):
    """{row: [(where, value)]} from signoff's values.csv (row,where,value,unit,netlist)."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no values file")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if not header or header[:3] != ["row", "where", "value"]:
            raise DatasheetError(f"{path}: the header is not row,where,value,...")
        values = {}
        for line in reader:
            if not line:
                continue
            if len(line) < 3:
                raise DatasheetError(f"{path}: short line {line}")
            try:
                value = float(line[2])
            except ValueError:
                raise DatasheetError(f"{path}: not a number in {line}") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}: not a finite number in {line}")
            values.setdefault(line[0], []).append((line[1], value))
    return values


def source(spec):
    bench = spec["figure"].split(".")[0]
    name = spec["figure"].split(".")[1]
    if bench == "model" or name.startswith("model_"):
        return "model"
    if bench in ("logic", "flow"):
        return "RTL"
    if bench in INT1_BENCHES:
        return "schematic, int1 extracted"
    return "schematic"


def worst(spec, pairs):
    """The (where, value) farthest toward failing: the largest for a max, the smallest for a min
    (both limits: the one nearer its limit, as a fraction of the window)."""
    lo, hi = spec.get("min"), spec.get("max")
    if lo is not None and hi is not None:
        return min(pairs, key=lambda p: min(p[1] - lo, hi - p[1]))
    if hi is not None:
        return max(pairs, key=lambda p: p[1])
    if lo is not None:
        return min(pairs, key=lambda p: p[1])
    raise DatasheetError(f"row {spec['name']} has no limit")


def margin(spec, value):
    lo, hi = spec.get("min"), spec.get("max")
    gaps = ([value - lo] if lo is not None else []) + ([hi - value] if hi is not None else [])
    return min(gaps)


def limit_text(spec):
    lo, hi = spec.get("min"), spec.get("max")
    unit = spec.get("unit", "")
    if lo is not None and hi is not None:
        return f"{lo:g}-{hi:g} {unit}".strip()
    return (f">= {lo:g} {unit}" if lo is not None else f"<= {hi:g} {unit}").strip()


def fmt(value):
    return f"{value:.4g}"


def table(selected, values):
    head = ["row", "limit"] + list(CORNERS) + ["worst (where)", "margin", "source"]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for name, spec in selected:
        pairs = values.get(name)
        row = [f"{name}{' (stretch)' if spec.get('stretch') else ''}: {spec.get('about', '').split(';')[0]}",
               limit_text(spec)]
        if spec.get("statistic"):
            # signoff judges such a row on a statistic of its samples (doc/results.md has it)
            row += [""] * len(CORNERS) + [f"{spec['statistic']} of {spec.get('samples', '')} samples: "
                                          "doc/results.md", "", source(spec)]
        elif not pairs:
            row += [""] * len(CORNERS) + ["not measured", "", source(spec)]
        else:
            for corner in CORNERS:
                here = [p for p in pairs if p[0].split()[0] == corner]
                row.append(fmt(worst(spec, here)[1]) if here else "")
            where, value = worst(spec, pairs)
            row += [f"{fmt(value)} ({where})", fmt(margin(spec, value)), source(spec)]
        lines.append("| " + " | ".join(cell.replace("|", "/") for cell in row) + " |")
    return "\n".join(lines)


def fill(doc_text, marker, body, run_name):
    pattern = re.compile(rf"(<!-- figures:{marker} -->\n).*?(<!-- /figures:{marker} -->)", re.S)
    if not pattern.search(doc_text):
        raise DatasheetError(f"the datasheet has no figures:{marker} markers")
    note = (f"<!-- written by scripts/datasheet.py from {run_name}; do not edit by hand -->\n")
    return pattern.sub(lambda m: m[1] + note + body + "\n" + m[2], doc_text)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("values")
    parser.add_argument("run")
    parser.add_argument("--doc", default=str(ROOT / "doc" / "datasheet.md"))
    args = parser.parse_args(argv)
    try:
        all_rows = rows(ROOT / "signoff" / "achene.limits.toml", ROOT / "signoff" / "achene.toml")
        values = read_values(args.values)
        known = {name for name, _, _ in all_rows}
        unknown = sorted(set(values) - known)
        if unknown:
            raise DatasheetError(f"rows not in the configuration: {unknown[:3]}")
        doc = Path(args.doc).read_text()
        doc = fill(doc, "locked", table([(n, s) for n, s, locked in all_rows if locked], values), args.run)
        doc = fill(doc, "project", table([(n, s) for n, s, locked in all_rows if not locked], values), args.run)
        Path(args.doc).write_text(doc)
    except (DatasheetError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
