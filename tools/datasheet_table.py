#!/usr/bin/env python3
"""The datasheet's table of rows: every row of signoff/meisense.toml (the locked limits and the project's rows) at
every corner, from one `signoff run`'s outputs.

    python3 tools/datasheet_table.py --run build/signoff/meisense [--run build/signoff/vgcore] --run-name "CI" [--worst]

Reads each run folder's report.json (the verdict of each row, with the statistic of a sampled row) and
spec/values.csv (every value with its corner, point and netlist), and the configurations' rows (through
tomllib). Prints a Markdown table, one line a row: the limit, each corner's worst value (the one nearest its
limit: for a sampled row with a statistic, the worst bound of mean +- 3 sigma (values.csv lists those), else the
worst sample; where values.csv lists none, the figure that report.json gives for its corner), its margin
to the limit in the row's unit, the verdict (a stretch row's from its note), the source (model, schematic or
extracted core) and the run; a failed row on signoff/pending reads "missed, pending". A row with no value
at a corner it names prints "not measured" there, or "no value" where signoff reports that its runs gave none (a
row on signoff/pending then reads "no value, pending"). Anything missing or unreadable is an error (exit 1): a run folder
without report.json or values.csv, a values.csv line that does not parse, a row of the configuration that the
report does not list. With --worst, one figure a row: the worst corner's (README.md's table, the same figures).
"""

import argparse
import csv
import json
import re
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ff_hot")
# benches whose netlists hold the drawn cells (vgamp, trimdac): their figures are the extracted core's
DRAWN = {"vgerr", "vgloop", "vgamp_dc", "trimdac_dc", "noise", "chan_conv", "chan_cal", "chan_mm", "badin"}
LOGIC = {"ctrl_tb", "ctrl_reset", "flow"}


class TableError(Exception):
    pass


def rows_of(config):
    """The [[spec]] rows of a configuration and its included files, in order."""
    path = Path(config)
    data = tomllib.loads(path.read_text())
    rows = []
    if "include" in data:
        rows += rows_of(Path(data["include"]))
    return rows + data.get("spec", [])


def read_values(run):
    path = Path(run) / "spec" / "values.csv"
    if not path.is_file():
        raise TableError(f"{path}: missing")
    out = {}
    with path.open() as fh:
        reader = csv.DictReader(fh)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise TableError(f"{path}: unexpected columns {reader.fieldnames}")
        for rec in reader:
            try:
                value = float(rec["value"])
            except ValueError:
                raise TableError(f"{path}: unparsed value in {rec}") from None
            corner = rec["where"].split()[0]
            corner = re.sub(r"_sample_\d+$", "", corner)
            out.setdefault(rec["row"], []).append((corner, value, rec["where"], rec["netlist"]))
    return out


def read_report(run):
    """Each row's verdict: the spec check's items, and for a stretch row (printed, gating nothing) its note."""
    path = Path(run) / "report.json"
    if not path.is_file():
        raise TableError(f"{path}: missing")
    rep = json.loads(path.read_text())
    spec = rep["checks"]["spec"]
    items = {item["name"]: item for item in spec["items"]}
    for note in spec.get("notes", []):
        m = re.match(r"^stretch row (\S+), (.*?): (.*)$", note)
        if m:
            items[m.group(1)] = {"name": m.group(1), "status": f"stretch, {m.group(2)}", "text": m.group(3)}
    return items, rep


def limit_text(row):
    lo, hi = row.get("min"), row.get("max")
    unit = row.get("unit", "")
    if lo is not None and hi is not None:
        return f"{lo:g} to {hi:g} {unit}"
    if lo is not None:
        return f">= {lo:g} {unit}"
    if hi is not None:
        return f"<= {hi:g} {unit}"
    return "reported"


def margin(row, value):
    """Distance to the nearer limit, positive when inside."""
    lo, hi = row.get("min"), row.get("max")
    cands = []
    if lo is not None:
        cands.append(value - lo)
    if hi is not None:
        cands.append(hi - value)
    return min(cands) if cands else None


def worst(row, values):
    """The value nearest its limit (least margin); for a row with no limit the largest in size."""
    if row.get("min") is None and row.get("max") is None:
        return max(values, key=abs)
    return min(values, key=lambda v: margin(row, v))


def source(row):
    bench = row["figure"].split(".")[0]
    if bench == "model":
        return "model (block runs: extracted core and schematic)"
    if bench in LOGIC:
        return "logic (Icarus, OpenROAD)" if bench == "flow" else "logic (Icarus, synthesised netlist)"
    return "extracted core" if bench in DRAWN else "schematic"


def fmt(v):
    return "0" if abs(v) < 1e-9 else f"{v:.4g}"


def pending_keys(path="signoff/pending"):
    """The keys of signoff/pending (a row's key is its first word)."""
    return {ln.split()[0] for ln in Path(path).read_text().splitlines() if ln.strip()}


def table(configs_runs, run_name, worst_only=False):
    pending = pending_keys()
    if worst_only:
        lines = ["| row | limit | worst figure (corner) | verdict | source | run |", "|---|---|---|---|---|---|"]
    else:
        lines = ["| row | limit | tt | ss_cold | ff_hot | least margin | source | run |",
                 "|---|---|---|---|---|---|---|---|"]
    for config, run in configs_runs:
        items, _ = read_report(run)
        values = read_values(run)
        for row in rows_of(config):
            name = row["name"]
            if name not in items:
                raise TableError(f"{run}: report.json lists no row {name}")
            vals = values.get(name, [])
            # a sampled row without corners of its own runs its samples at the typical corner
            named = row.get("corners", ["tt"] if "samples" in row else list(CORNERS))
            judged = items[name].get("text", "")
            no_value = items[name].get("status") == "error"   # runs that gave no value: the text counts runs
            m_judged = None if no_value else re.match(r"^(-?[0-9.eE+-]+) \S+.* at (\w+)", judged)
            cells, margins = [], []
            for c in CORNERS:
                here = [v for corner, v, _, _ in vals if corner == c]
                if c not in named:
                    cells.append("-")
                    continue
                if not here and m_judged and m_judged.group(2) == c:
                    here = [float(m_judged.group(1))]   # the report's own figure (no values listed for the row)
                if not here:
                    cells.append("no value" if no_value else "not measured")
                elif row.get("min") is None and row.get("max") is None:
                    cells.append(f"{fmt(min(here))} to {fmt(max(here))} ({len(here)} values)")
                else:
                    w = worst(row, here)
                    margins.append(margin(row, w))
                    cells.append(fmt(w))
            stat = f" ({row['statistic']} of {row['samples']} samples)" if row.get("statistic") else \
                (f" (every one of {row['samples']} samples)" if row.get("samples") else "")
            least = fmt(min(margins)) if margins else "-"
            status = items[name].get("status", "").replace(" on the schematic", "")
            if status == "fail" and f"{Path(config).stem}:spec:{name}" in pending:
                status = "missed, pending"
            elif status == "error" and f"{Path(config).stem}:spec:{name}" in pending:
                status = "no value, pending"
            tag = " (stretch)" if row.get("stretch") else ""
            label = name if config.endswith("meisense.toml") else f"{name} ({Path(config).stem})"
            if worst_only:
                measured = [(cell, c) for cell, c in zip(cells, CORNERS)
                            if cell not in ("-", "not measured", "no value")]
                if row.get("min") is None and row.get("max") is None:
                    pick = [f"{cell} ({c})" for cell, c in measured]
                elif measured:
                    cell, c = min(measured, key=lambda m: margin(row, float(m[0])))
                    pick = [f"{cell} ({c})"]
                else:
                    pick = ["no value" if no_value else "not measured"]
                lines.append(f"| {label}{tag}{stat} | {limit_text(row)} | {'; '.join(pick)} | {status} | "
                             f"{source(row)} | {run_name} |")
            else:
                lines.append(f"| {label}{tag}{stat} | {limit_text(row)} | {' | '.join(cells)} | {least}; {status} | "
                             f"{source(row)} | {run_name} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", action="append", required=True, help="a signoff run folder (build/signoff/NAME)")
    parser.add_argument("--config", action="append", help="its configuration (default signoff/NAME.toml)")
    parser.add_argument("--run-name", required=True)
    parser.add_argument("--worst", action="store_true", help="one figure a row, the worst corner's (README's table)")
    args = parser.parse_args(argv)
    configs = args.config or [f"signoff/{Path(r).name}.toml" for r in args.run]
    if len(configs) != len(args.run):
        print("datasheet_table: give one --config for each --run", file=sys.stderr)
        return 1
    try:
        print(table(list(zip(configs, args.run)), args.run_name, args.worst))
    except (TableError, OSError, KeyError, json.JSONDecodeError, tomllib.TOMLDecodeError) as exc:
        print(f"datasheet_table: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
