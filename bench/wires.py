"""Wire-load sweep table

Compares a whole sign-off run with single wire loads against one with every wire load doubled, row by
row and corner by corner, and writes the table that stands in for a layout.
"""
import argparse
import pathlib
import sys
import textwrap

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from bench import tables  # noqa: E402
from bench.tables import TableError  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
HEADER = "<!-- Written by bench/wires.py (make wires); do not edit -->"
LARGEST = 8


def compare(rows, corners, single, double):
    """One entry a row and corner that either run holds: the worst value of each run and their margins."""
    entries = []
    for row in rows:
        expected = row.get("corners", corners)
        for corner in corners:
            one = single.get(row["name"], {}).get(corner)
            two = double.get(row["name"], {}).get(corner)
            if one is None and two is None:
                if corner in expected and (row["name"] in single or row["name"] in double):
                    entries.append({"row": row, "corner": corner, "single": None, "double": None})
                continue
            entry = {"row": row, "corner": corner, "single": None, "double": None}
            if one is not None:
                entry["single"] = tables.worst(row, one)
            if two is not None:
                entry["double"] = tables.worst(row, two)
            entries.append(entry)
    return entries


def used(entry):
    """Share of the single-load margin that doubling the wire loads takes, or None when it can't be given."""
    if entry["single"] is None or entry["double"] is None:
        return None
    before = tables.margin(entry["row"], entry["single"])
    after = tables.margin(entry["row"], entry["double"])
    if before == 0:
        return None
    return (before - after) / abs(before)


def verdict(entry):
    if entry["double"] is None:
        return "failed run" if entry["single"] is not None else "not measured in either run"
    word = "met" if tables.margin(entry["row"], entry["double"]) >= 0 else "missed"
    if entry["single"] is not None and tables.margin(entry["row"], entry["single"]) < 0:
        word += " (missed with single loads too)"
    return word + " (stretch)" * bool(entry["row"].get("stretch"))


def cell(value):
    return "no value" if value is None else f"{value:.4g}"


def render(entries, single_run, double_run):
    lines = [HEADER, "", "# Doubled wire loads", ""]
    lead = (f"Every local net of the schematics carries a wire load of 0.15 fF; this sweep doubles it to 0.30 fF "
            f"(spice/wire_double.sp) and runs the whole sign-off again. Single loads: {single_run}. Double "
            f"loads: {double_run}. Each value is the worst at that corner. The margin is the distance inside "
            "the nearer limit in the row's unit, negative outside, and the share is the part of the "
            "single-load margin that the doubled loads take (negative when the margin grows). A row that "
            "has no value in the doubled run is shown as a failed run.")
    lines += [*textwrap.wrap(lead, 110), ""]

    # largest moves first
    ranked = sorted((entry for entry in entries if used(entry) is not None), key=lambda e: -abs(used(e)))
    lines += ["## Largest moves", ""]
    lines += ["| row | corner | single | double | share of margin taken |", "|---|---|---|---|---|"]
    for entry in ranked[:LARGEST]:
        lines.append(f"| {entry['row']['name']} | {entry['corner']} | {cell(entry['single'])} | "
                     f"{cell(entry['double'])} | {100 * used(entry):+.1f} % |")
    lines += ["", "## Every row", ""]
    lines += ["| row | corner | limit | single | double | move | margin single | margin double | with double loads |",
              "|---|---|---|---|---|---|---|---|---|"]
    for entry in entries:
        row = entry["row"]
        unit = f" ({row['unit']})" if row.get("unit") else ""
        both = entry["single"] is not None and entry["double"] is not None
        move = f"{entry['double'] - entry['single']:+.4g}" if both else ""
        margins = [cell(tables.margin(row, entry[k])) if entry[k] is not None else "" for k in ("single", "double")]
        lines.append(f"| {row['name']}{unit} | {entry['corner']} | {tables.limit_text(row)} | {cell(entry['single'])} "
                     f"| {cell(entry['double'])} | {move} | {margins[0]} | {margins[1]} | {verdict(entry)} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("single", help="spec/values.csv of the run with single wire loads")
    parser.add_argument("double", help="spec/values.csv of the run with doubled wire loads")
    parser.add_argument("output", help="the Markdown table to write")
    parser.add_argument("--single-run", required=True, help="the single-load run and its command")
    parser.add_argument("--double-run", required=True, help="the double-load run and its command")
    parser.add_argument("--config", default=str(ROOT / "signoff/pll.toml"))
    parser.add_argument("--root", default=str(ROOT), help="the folder that the configuration's includes count from")
    args = parser.parse_args(argv)
    if not args.single_run.strip() or not args.double_run.strip():
        raise TableError("--single-run and --double-run must name their runs")

    rows, corners = tables.read_rows(args.config, root=pathlib.Path(args.root))
    single, _ = tables.read_values(args.single, rows, corners)
    double, _ = tables.read_values(args.double, rows, corners)
    if not single or not double:
        raise TableError("a values file holds no value")
    print(f"wires: {len(single)} rows with single loads, {len(double)} with double", flush=True)
    entries = compare(rows, corners, single, double)
    pathlib.Path(args.output).write_text(render(entries, args.single_run.strip(), args.double_run.strip()))
    failed = sum(entry["double"] is None for entry in entries)
    missed = sum(entry["double"] is not None and tables.margin(entry["row"], entry["double"]) < 0 for entry in entries)
    print(f"wires: wrote {args.output}, {len(entries)} entries, {missed} missed and {failed} without a value "
          "with double loads", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except TableError as exc:
        print(f"wires: {exc}", file=sys.stderr)
        sys.exit(1)
