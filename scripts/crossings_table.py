#!/usr/bin/env python3
"""Table of the crossing runs' rows, from the values.csv and table.md that signoff sim leaves in each run."""

import csv
import glob
import os
import re
import sys

CROSSINGS = ["ss_hot_low", "ff_hot_low", "ss_cold_rbest", "ff_hot_rworst", "sf_typical", "fs_typical", "tt_mismatch"]


class TableError(Exception):
    pass


def read_run(folder):
    """Rows of one run, {row: [(where, value, unit, netlist)]}, and the cells of each row of its table.md."""
    values = os.path.join(folder, "spec", "values.csv")
    table = os.path.join(folder, "spec", "table.md")
    for path in (values, table):
        if not os.path.isfile(path):
            raise TableError(f"{path}: missing")
    rows = {}
    with open(values, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit", "netlist"} <= set(reader.fieldnames):
            raise TableError(f"{values}: not a values table")
        for record in reader:
            try:
                value = float(record["value"])
            except ValueError:
                raise TableError(f"{values}: row {record['row']} has no number") from None
            rows.setdefault(record["row"], [])
            rows[record["row"]].append((record["where"], value, record["unit"], record["netlist"]))
    statuses = []
    with open(table) as handle:
        for line in handle:
            cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
            if len(cells) == 8 and cells[0] not in ("Row", "---"):
                statuses.append(cells)
    if not rows:
        raise TableError(f"{values}: no rows")
    return rows, statuses


def sample_figures(folder):
    """Figures of each mismatch sample's run: [(bench, sample, {name: value})]."""
    samples = []
    for path in sorted(glob.glob(os.path.join(folder, "spec", "*", "*_sample_*", "post.log"))):
        bench, sample = path.split(os.sep)[-3:-1]
        figures = {}
        with open(path) as handle:
            for line in handle:
                match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
                if match is None:
                    raise TableError(f"{path}: unreadable line {line.strip()!r}")
                figures[match.group(1)] = float(match.group(2))
        samples.append((bench, sample, figures))
    return samples


def markdown(root):
    lines = ["# Crossings", "",
             "Written by scripts/crossings_table.py from the runs of `make crossings`. Rerun both to renew it.", "",
             "megring_core is simulated from its extraction in every run. signoff labels the runs schematic because",
             "megring_bias and megring_vi are not drawn. Mismatch samples are listed with their bench's own figures.",
             "The tuning bench runs each of its levels from its own operating point, as in CI, and the model bench runs",
             "at the two crossings at 1.08 V and 100 C.", "",
             "| Crossing | Row | Where | Value | Unit | Netlist |", "|---|---|---|---|---|---|"]
    missed = []
    for crossing in CROSSINGS:
        folder = os.path.join(root, crossing)
        rows, statuses = read_run(folder)
        for row in sorted(rows):
            for where, value, unit, netlist in rows[row]:
                lines.append(f"| {crossing} | {row} | {where} | {value:.4g} | {unit} | {netlist} |")
        for bench, sample, figures in sample_figures(folder):
            for name in ("gain_mhz_per_v", "linearity_pct"):
                if name not in figures:
                    raise TableError(f"{crossing}: {sample} has no {name}")
                lines.append(f"| {crossing} | {bench}.{name} | {sample} | {figures[name]:.4g} | | |")
        missed += [f"{crossing}: {cells[0]} ({cells[1]}, worst {cells[2]} {cells[3]}, {cells[7]})"
                   for cells in statuses if not cells[7].startswith("met")]
    lines.append("")
    if missed:
        lines.append("Rows missed at a crossing:")
        lines.append("")
        lines += [f"- {item}" for item in missed]
    else:
        lines.append("Every row that was run met its limit at every crossing.")
    return "\n".join(lines) + "\n"


def main(argv):
    root = argv[1] if len(argv) > 1 else os.path.join("build", "crossings")
    try:
        text = markdown(root)
    except TableError as error:
        print(f"crossings_table: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
