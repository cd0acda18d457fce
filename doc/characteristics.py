# ---------------------------------------------------------------------
# characteristics.py  characteristics table of the datasheet
# ---------------------------------------------------------------------

"""Writes doc/characteristics.rst from spec/values.csv of a signoff run.

Usage: python3 doc/characteristics.py RUN_FOLDER [OUTPUT]

Rows, limits and corners are those of signoff/schivo.toml and the limits
file it includes.
"""

import csv
import math
import re
import sys

import sheet

SCRIPT = "doc/characteristics.py"
COLUMNS = ["row", "where", "value", "unit", "netlist"]
SAMPLE = re.compile(r"^(\w+) sample (\d+)$")
NONE = "–"


# =========================== values ==================================

def read_values(path):
    """{row: [(where, value, unit)]} in file order; garbled lines raise."""
    values = {}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != COLUMNS:
            raise ValueError(f"{path}: header {header} is not {','.join(COLUMNS)}")
        for number, fields in enumerate(reader, 2):
            if len(fields) != len(COLUMNS):
                raise ValueError(f"{path}:{number}: {len(fields)} fields, not {len(COLUMNS)}")
            row, where, text, unit, _ = fields
            try:
                value = float(text)
            except ValueError:
                raise ValueError(f"{path}:{number}: {text!r} is not a number") from None
            if not math.isfinite(value):
                raise ValueError(f"{path}:{number}: {row} is {text}")
            values.setdefault(row, []).append((where, value, unit))
    if not values:
        raise ValueError(f"{path}: no rows")
    return values


def corner_of(where, path):
    corner = re.split(r"[ ,]", where, maxsplit=1)[0]
    if corner not in sheet.corners():
        raise ValueError(f"{path}: '{where}' names no corner of the configuration")
    return corner


# =========================== one row =================================

def number(value):
    """Four significant digits, but no more decimals than the run printed."""
    if value == int(value) and abs(value) < 1e4:
        return str(int(value))
    text = f"{value:#.4g}"
    if "e" in text:
        return f"{value:.4g}"
    printed = len(repr(value).partition(".")[2])
    whole, _, decimals = text.partition(".")
    return f"{whole}.{decimals[:printed]}"


def limit_text(spec):
    if "min" in spec and "max" in spec:
        text = f"{spec['min']:g} to {spec['max']:g}"
    elif "min" in spec:
        text = f"≥ {spec['min']:g}"
    elif "max" in spec:
        text = f"≤ {spec['max']:g}"
    else:
        text = NONE
    return text + (" (stretch)" if spec.get("stretch") else "")


def summary(spec, found, path):
    """Cells of one row, and the corners or samples it lacks."""
    name = spec["name"]
    numbers = [value for _, value, _ in found]
    units = {unit for _, _, unit in found}
    if len(units) != 1:
        raise ValueError(f"{path}: {name} has values in {', '.join(sorted(units))}")
    corners = {corner_of(where, path) for where, _, _ in found}
    lacking = []

    if "statistic" in spec:
        if len(found) != 1:
            raise ValueError(f"{path}: {name} has {len(found)} values, not one")
        where = found[0][0]
        cells = [where, NONE, number(numbers[0]), NONE]
    elif "samples" in spec:
        if any(not SAMPLE.match(where) for where, _, _ in found):
            raise ValueError(f"{path}: {name} has a value that is not a mismatch sample")
        count = len({where for where, _, _ in found})
        if count < spec["samples"]:
            lacking.append(f"{spec['samples'] - count} of its {spec['samples']} samples missing")
        cells = [f"{', '.join(sorted(corners))}, {count} samples",
                 number(min(numbers)), NONE, number(max(numbers))]
    else:
        wanted = spec.get("corners", sheet.corners())
        absent = [corner for corner in wanted if corner not in corners]
        stray = [corner for corner in sheet.corners() if corner in corners and corner not in wanted]
        if absent:
            lacking.append(f"no value at {', '.join(absent)}")
        if stray:
            lacking.append(f"values at {', '.join(stray)} outside its corners")
        typical = sorted({number(value) for where, value, _ in found
                          if corner_of(where, path) == "tt"}, key=float)
        typical_text = NONE if not typical else (
            typical[0] if len(typical) == 1 else f"{typical[0]} to {typical[-1]}")
        covered = [corner for corner in sheet.corners() if corner in corners]
        cells = ["all" if covered == sheet.corners() else ", ".join(covered),
                 number(min(numbers)), typical_text, number(max(numbers))]

    bench = spec["figure"].split(".")[0]
    source = sheet.MODEL if bench == "model" else sheet.EXTRACTED
    about = spec.get("about", "")
    return [f"``{name}``", about[:1].upper() + about[1:], *cells, limit_text(spec),
            units.pop() or NONE, source], lacking


# =========================== table ===================================

def cell(text):
    """Table cell with inline markup escaped.

    A cell of punctuation alone, such as a dash or a percent sign, is
    escaped too, because docutils takes it for a transition.
    """
    text = text or NONE
    if text.startswith("``"):
        return text
    text = re.sub(r"([\\*|`])", r"\\\1", text)
    text = re.sub(r"_(?=\W|$)", r"\\_", text)
    return text if re.search(r"\w", text) else "\\" + text


def draw(run, output, shown):
    path = run / "spec" / "values.csv"
    values = read_values(path)
    specs = sheet.read_config()[1]
    known = {spec["name"] for spec in specs}
    unknown = [row for row in values if row not in known]
    if unknown:
        raise ValueError(f"{path}: rows {', '.join(unknown)} are not in {sheet.CONFIG}")

    lines = [
        f".. Generated by {SCRIPT} from the sign-off run in {shown}.",
        "   Do not edit by hand. Run make datasheet to write it again.",
        "",
        "The table gives every row of the sign-off run with its least, typical (tt) and "
        "greatest value over the corners that the row covers, beside its limit.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 12 30 10 7 7 7 10 5 12",
        "",
    ]
    header = ["Row", "Parameter", "Corners", "Min", "Typ", "Max", "Limit", "Unit", "Source"]
    table = [header]
    gaps = []
    for spec in specs:
        if spec["name"] not in values:
            gaps.append(f"``{spec['name']}`` (no value)")
            continue
        cells, lacking = summary(spec, values[spec["name"]], path)
        table.append(cells)
        if lacking:
            gaps.append(f"``{spec['name']}`` ({'; '.join(lacking)})")
    for cells in table:
        lines.append(f"   * - {cell(cells[0])}")
        lines += [f"     - {cell(text)}" for text in cells[1:]]

    lines += [
        "",
        "Rows over mismatch samples give the least and greatest sample as Min and Max. "
        "Where a row holds several values at tt, Typ gives their range.",
    ]
    if gaps:
        lines += ["", "The run does not match the configuration in these rows: "
                  + ", ".join(gaps) + "."]
        print(f"{SCRIPT}: note: {len(gaps)} rows do not match the configuration in {shown}",
              file=sys.stderr)

    output.write_text("\n".join(lines) + "\n")
    print(f"wrote {output} ({len(table) - 1} rows)")


if __name__ == "__main__":
    sheet.main(draw, SCRIPT, "doc/characteristics.rst")
