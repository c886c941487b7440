"""The datasheet's table of results by corner, from a `signoff run`: `python3 -m measure.datasheet RUN_FOLDER DOC`.
`python3 -m measure.datasheet --crossings VALUES_CSV CORNER,...` prints the rows at the crossing corners instead.

RUN_FOLDER is build/signoff/hibiscus; its spec/values.csv holds every row's value at every corner and sample. The
table replaces the lines between the two markers in DOC (doc/datasheet.md), and names the commit and date given.
"""

import csv
import math
import sys
from pathlib import Path

CORNERS = ("ss_cold", "tt", "ff_hot")
BEGIN = "<!-- results by corner: written by make results -->"
END = "<!-- end of results by corner -->"

# label, row, how the corner's values are shown, format, source
LINES = [
    ("code error of eight DC inputs, +-0.75 V (LSB)", "function", "value", "{:.0f}", "transistors"),
    ("distance from the fitted line (LSB)", "dc_linearity", "value", "{:.2f}", "transistors"),
    ("gain error, slope of the fitted line against the ideal (%)", "gain_error", "value", "{:+.2f}", "transistors"),
    ("code shift under 30 mV supply ripple (LSB)", "supply_ripple", "value", "{:.0f}", "transistors"),
    ("ready (cycles after release)", "ready", "value", "{:.1f}", "transistors"),
    ("trimmed offset at vcm, 20 seeds (mV)", "offset_trimmed", "range", "{:+.2f}", "transistors"),
    ("trimmed offset change, 0.4 V to 0 V common mode, worst of 20 seeds (mV)", "offset_cm_trimmed", "worst",
     "{:.2f}", "transistors"),
    ("trimmed at one end of -40..85 C, read at the other, 20 seeds (mV)", "trim_temperature", "range", "{:+.2f}",
     "transistors"),
    ("sigma of the found trim code over 20 seeds (codes)", "trim_code_spread", "value", "{:.2f}", "transistors"),
    ("untrimmed offset sigma, the code's sigma times the trim step (mV)", ("trim_code_spread", "trim_step"),
     "product", "{:.2f}", "transistors, step from the preamp bench"),
    ("trim step (mV)", "trim_step", "value", "{:.3f}", "schematic, preamp bench"),
    ("comparator noise at its input (uV rms)", "noise", "value", "{:.0f}", "estimate, schematic"),
    ("decisions after a 0.4 V DAC step, 0.1 LSB on the adverse side (1 = right)", "comparator_memory", "value",
     "{:.0f}", "schematic"),
    ("hold leakage into a plate at 0 V (nA)", "bootstrap_leak", "value", "{:.2f}", "schematic"),
    ("the same, input pin 0.1 V past its range (nA)", "bootstrap_leak_overrange", "value", "{:.1f}", "schematic"),
    ("DNL, worst of 20 seeds (LSB)", "dnl", "worst", "{:.2f}", "model"),
    ("INL, worst of 20 seeds (LSB)", "inl_stretch", "worst", "{:.2f}", "model"),
    ("SNDR, 496.8 kHz at -0.5 dBFS (dB)", "sndr", "value", "{:.1f}", "model, noise an estimate"),
    ("SNDR, least of 20 seeds (dB)", "sndr_seeds", "least", "{:.1f}", "model"),
    ("model against transistors, eight DC codes, noise off (LSB)", "model_agreement", "value", "{:.0f}", "both"),
    ("analog power while converting at tt (uW)", "power", "value", "{:.1f}", "transistors, vdd and vref"),
]


class DatasheetError(ValueError):
    """values.csv is missing, garbled, or lacks a row the table needs."""


def corner_of(where):
    """The corner of a values.csv place: 'ff_hot', 'ff_hot sample 3', 'ff_hot, sigma of 20 samples' or
    'ff_hot vdd=1.08' (the last is no corner)."""
    words = where.replace(",", " ").split()
    if len(words) > 1 and words[1] not in ("sample", "sigma"):
        return None
    return words[0]


def read_values(path):
    """{row: {corner: [values]}} from values.csv; a garbled value fails."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    table = {}
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or "row" not in rows[0] or "value" not in rows[0] or "where" not in rows[0]:
        raise DatasheetError(f"{path} has no row, where and value columns")
    for line in rows:
        corner = corner_of(line["where"])
        if corner is None:
            continue
        try:
            value = float(line["value"])
        except (TypeError, ValueError):
            raise DatasheetError(f"{path}: {line['row']} at {line['where']} is not a number: {line['value']!r}")
        if not math.isfinite(value):
            raise DatasheetError(f"{path}: {line['row']} at {line['where']} is not finite")
        table.setdefault(line["row"], {}).setdefault(corner, []).append(value)
    return table


def cell(values, how, fmt):
    if how == "value":
        if len(values) != 1:
            raise DatasheetError(f"{len(values)} values where one was expected")
        return fmt.format(values[0])
    if how == "range":
        return f"{fmt.format(min(values))} to {fmt.format(max(values))}"
    if how == "worst":
        return fmt.format(max(values, key=abs))
    if how == "least":
        return fmt.format(min(values))
    raise DatasheetError(f"unknown way to show values: {how}")


def product(values, rows, corner, fmt):
    """The product of two rows' single values at a corner (blank where either did not run there)."""
    found = [values[row].get(corner) for row in rows]
    if not all(found):
        return ""
    if any(len(each) != 1 for each in found):
        raise DatasheetError(f"{' x '.join(rows)} at {corner}: one value of each was expected")
    return fmt.format(found[0][0] * found[1][0])


def table(values):
    out = ["| figure | " + " | ".join(CORNERS) + " | source |", "|---" * (len(CORNERS) + 2) + "|"]
    for label, row, how, fmt, source in LINES:
        rows = row if isinstance(row, tuple) else (row,)
        for name in rows:
            if name not in values:
                raise DatasheetError(f"values.csv has no row {name}")
        cells = []
        for corner in CORNERS:
            if how == "product":
                cells.append(product(values, rows, corner, fmt))
                continue
            found = values[row].get(corner)
            cells.append(cell(found, how, fmt) if found else "")
        if not any(cells):
            raise DatasheetError(f"row {row} has no value at any of {', '.join(CORNERS)}")
        out.append(f"| {label} | " + " | ".join(cells) + f" | {source} |")
    return "\n".join(out)


def rewrite(doc, text, commit, date):
    """DOC with the lines between the markers replaced by the run's line and the table."""
    lines = Path(doc).read_text().split("\n")
    if lines.count(BEGIN) != 1 or lines.count(END) != 1 or lines.index(BEGIN) > lines.index(END):
        raise DatasheetError(f"{doc} needs one '{BEGIN}' line before one '{END}' line")
    head, tail = lines[:lines.index(BEGIN) + 1], lines[lines.index(END):]
    body = ["", f"From `signoff run signoff/hibiscus.toml` on commit {commit}, {date}.", "", text, ""]
    return "\n".join(head + body + tail)


def crossings_table(values, corners):
    """Markdown rows: each row's value at each crossing corner (one value a corner, blank where it did not run)."""
    rows = [row for row in values if any(corner in values[row] for corner in corners)]
    if not rows:
        raise DatasheetError("values.csv has no row at any of the crossing corners")
    out = ["| row | " + " | ".join(corners) + " |", "|---" * (len(corners) + 1) + "|"]
    for row in rows:
        cells = []
        for corner in corners:
            found = values[row].get(corner)
            cells.append(cell(found, "value", "{:.4g}") if found else "")
        out.append(f"| {row} | " + " | ".join(cells) + " |")
    return "\n".join(out)


def main(argv):
    if len(argv) == 3 and argv[0] == "--crossings":
        try:
            print(crossings_table(read_values(argv[1]), argv[2].split(",")))
        except (OSError, DatasheetError) as error:
            print(f"measure.datasheet: {error}", file=sys.stderr)
            return 1
        return 0
    if len(argv) != 4:
        print("usage: python3 -m measure.datasheet RUN_FOLDER DOC COMMIT DATE", file=sys.stderr)
        return 2
    folder, doc, commit, date = argv
    try:
        text = rewrite(doc, table(read_values(Path(folder) / "spec" / "values.csv")), commit, date)
    except (OSError, DatasheetError) as error:
        print(f"measure.datasheet: {error}", file=sys.stderr)
        return 1
    Path(doc).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
