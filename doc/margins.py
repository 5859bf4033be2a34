"""Margins of every row with the wire loads at 0.15 and 0.30 fF, and at the crossings, as doc/margins.rst."""

import argparse
import csv
import itertools
import json
import math
import shlex
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SINGLE_WIRE = "0.15f"
DOUBLE_WIRE = "0.30f"
# a margin that loses more than this share of itself at the doubled load is marked
SHRINK = 0.25
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
FROM_MODEL = {"model": "model", "logic": "RTL"}


class ReportError(RuntimeError):
    """A report, configuration or deck that is missing or cannot be read."""


# configuration

def read_config(path):
    """The corner names and [[spec]] rows of a signoff configuration, its includes followed."""
    corners, rows, seen = [], [], set()

    def read(file):
        file = Path(file)
        if file.resolve() in seen:
            return
        seen.add(file.resolve())
        try:
            table = tomllib.loads(file.read_text())
        except (OSError, ValueError) as error:
            raise ReportError(f"{file}: {error}") from None
        included = table.get("include", [])
        for other in [included] if isinstance(included, str) else included:
            read(ROOT / other)
        corners.extend(str(corner["name"]) for corner in table.get("corner", []))
        rows.extend(table.get("spec", []))

    read(path)
    if not corners or not rows:
        raise ReportError(f"{path} gives no corners or no rows")
    for row in rows:
        if "name" not in row or "figure" not in row or ("min" not in row and "max" not in row):
            raise ReportError(f"{path}: a row lacks its name, figure or limit: {row}")
    return corners, rows


def expected_points(row, corners):
    """Every (corner, conditions) at which signoff judges the row."""
    at = sorted((name, value if isinstance(value, list) else [value]) for name, value in row.get("at", {}).items())
    combinations = itertools.product(*(values for _, values in at))
    conditions = [tuple((name, float(value)) for (name, _), value in zip(at, values)) for values in combinations]
    return [(corner, condition) for corner in row.get("corners", corners) for condition in conditions]


def point_text(point):
    corner, conditions = point
    return " ".join([corner] + [f"{name}={value:g}" for name, value in conditions])


def parse_where(text):
    words = text.split()
    if not words:
        raise ValueError("no corner")
    conditions = []
    for word in words[1:]:
        name, equals, value = word.partition("=")
        if not equals or not name:
            raise ValueError(f"{word!r} is not name=value")
        conditions.append((name, float(value)))
    return words[0], tuple(sorted(conditions))


# sources

def read_values(path):
    """{(row, point): (value, netlist)} of a signoff values.csv."""
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != VALUES_HEADER:
        raise ReportError(f"{path} does not start with the header {','.join(VALUES_HEADER)}")
    values = {}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(VALUES_HEADER):
            raise ReportError(f"{path} line {number} holds {len(line)} fields, not {len(VALUES_HEADER)}")
        row, where, value, _, netlist = line
        try:
            point = parse_where(where)
            number_value = float(value)
        except ValueError as error:
            raise ReportError(f"{path} line {number} cannot be read: {error}") from None
        if not math.isfinite(number_value):
            raise ReportError(f"{path} line {number} holds {value}")
        if (row, point) in values:
            raise ReportError(f"{path} gives {row} at {where} twice")
        values[(row, point)] = (number_value, netlist)
    return values


def read_verdict(path):
    """The verdict of a signoff report.json, which must hold a spec check with named rows."""
    try:
        report = json.loads(path.read_text())
        names = [item["name"] for item in report["checks"]["spec"]["items"]]
        verdict = report["verdict"]
    except (OSError, ValueError) as error:
        raise ReportError(f"{path} cannot be read: {error}") from None
    except (KeyError, TypeError) as error:
        raise ReportError(f"{path} has no spec check with named rows ({error})") from None
    if not names or not isinstance(verdict, str):
        raise ReportError(f"{path} names no row or gives no verdict")
    return verdict


def wire_caps(folder):
    """The wire load of every deck under a signoff output's spec folder, as {bench: set of values}."""
    found = {}
    for deck in sorted((folder / "spec").glob("*/**/*.sp")):
        bench = deck.relative_to(folder / "spec").parts[0]
        found.setdefault(bench, set())
        for line in deck.read_text(errors="replace").splitlines():
            if line.lower().startswith(".param wire_cap="):
                found[bench].add(line.split("=", 1)[1].strip())
    return found


def read_source(folder, wire, run):
    """Values and verdict of one signoff output folder, whose decks must all carry wire.

    run asks for the report.json of a signoff run; a signoff sim leaves none.
    """
    folder = Path(folder)
    if not folder.is_dir():
        raise ReportError(f"{folder} is missing")
    values = read_values(folder / "spec" / "values.csv")
    report = folder / "report.json"
    verdict = read_verdict(report) if run or report.exists() else "sim"
    caps = wire_caps(folder)
    if not any(caps.values()):
        raise ReportError(f"{folder} holds no deck that sets wire_cap")
    for bench, found in caps.items():
        if found and found != {wire}:
            raise ReportError(f"the {bench} decks in {folder} set wire_cap to {', '.join(sorted(found))}, not {wire}")
    return {"folder": folder, "values": values, "verdict": verdict}


def merged(sources):
    values = {}
    for source in sources:
        for key, entry in source["values"].items():
            if key in values:
                raise ReportError(f"{key[0]} at {point_text(key[1])} is in two sources")
            values[key] = entry
    return values


# margins

def margin(value, low=None, high=None):
    """The margin to the binding limit in the row's unit, and as a share of that limit (None for a zero limit)."""
    sides = []
    if low is not None:
        sides.append((value - low, low))
    if high is not None:
        sides.append((high - value, high))
    if not sides:
        raise ValueError("a row needs a min or a max")
    room, limit = min(sides)
    return room, (room / abs(limit) if limit != 0 else None)


def shrinks(single, double):
    """True when the doubled load takes more than SHRINK of a positive margin."""
    return single > 0 and double < (1 - SHRINK) * single


def marks(single, double):
    """The marks of one point, from its margins at 1x and 2x (None where the value is missing)."""
    found = []
    if single is None:
        found.append("missing at 1x")
    elif single < 0:
        found.append("fails at 1x")
    if double is None:
        found.append("missing at 2x")
    elif double < 0:
        found.append("fails at 2x")
    if single is not None and double is not None and shrinks(single, double):
        found.append("shrinks by over a quarter")
    return found


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    return ", ".join(parts)


def number(value):
    return "missing" if value is None else f"{value:.5g}"


def share(value):
    return "" if value is None else f"{100 * value:.1f} %"


def source_of(row, netlist):
    return FROM_MODEL.get(row["figure"].split(".")[0], netlist or "schematic")


def comparison(rows, corners, single, double):
    """One line a row and point: the figures, margins and shares at 1x and 2x, and the marks."""
    lines = []
    for row in rows:
        points = expected_points(row, corners)
        points += sorted({point for name, point in list(single) + list(double) if name == row["name"]} - set(points))
        for point in points:
            pair = [single.get((row["name"], point)), double.get((row["name"], point))]
            figures = [entry[0] if entry else None for entry in pair]
            netlist = next((entry[1] for entry in pair if entry), "")
            rooms = [margin(value, row.get("min"), row.get("max")) if value is not None else (None, None)
                     for value in figures]
            found = marks(rooms[0][0], rooms[1][0])
            lines.append({"row": row["name"], "where": point_text(point), "limit": limit_text(row),
                          "unit": row.get("unit", ""), "from": source_of(row, netlist), "figures": figures,
                          "margins": [room for room, _ in rooms], "shares": [part for _, part in rooms],
                          "marks": found, "stretch": bool(row.get("stretch"))})
    return lines


def crossing_lines(rows, benches, crossings):
    """One line a row and point of each crossing, with a line for each row that the crossing lacks."""
    lines = []
    chosen = [row for row in rows if row["figure"].split(".")[0] in benches]
    for name, values in crossings:
        for row in chosen:
            points = sorted(point for row_name, point in values if row_name == row["name"])
            if not points:
                lines.append({"crossing": name, "row": row["name"], "where": "", "limit": limit_text(row),
                              "unit": row.get("unit", ""), "figure": None, "margin": None, "share": None,
                              "marks": ["missing"], "stretch": bool(row.get("stretch"))})
            for point in points:
                value = values[(row["name"], point)][0]
                room, part = margin(value, row.get("min"), row.get("max"))
                lines.append({"crossing": name, "row": row["name"], "where": point_text(point),
                              "limit": limit_text(row), "unit": row.get("unit", ""), "figure": value,
                              "margin": room, "share": part, "marks": ["fails"] if room < 0 else [],
                              "stretch": bool(row.get("stretch"))})
    return lines


# table

def csv_table(title, header, body):
    """An RST csv-table, one line a row."""
    def line(cells):
        return ", ".join('"' + str(cell).replace('"', '""') + '"' for cell in cells)

    head = [f".. csv-table:: {title}", f"   :header: {line(header)}", ""]
    return head + [f"   {line(cells)}" for cells in body] + [""]


def marked_name(line):
    return line["row"] + (" (stretch)" if line["stretch"] else "")


def render(command, config, single_sources, double_sources, comparison_lines, crossings, crossing_rows, benches):
    lines = ["Margins under doubled wire load", "===============================", "",
             "This file is generated by ``doc/margins.py`` (``make margins``) from the reports listed below. "
             "Edit the script or rerun the runs, not this file. This copy was written by", "",
             "::", "", f"   {command}", "",
             "ASAP7 has no drawn analog block, so every bench is run again with 0.30 fF of wire on every net in "
             f"place of 0.15 fF. The rows and limits are those of ``{config}``. A margin is the distance from the "
             "figure to its limit, positive when the row is met, and its share is that distance over the limit, "
             "which a row whose limit is zero does not have. "
             "Figures of the model bench come from the real-number model fitted to the schematic at the corner, "
             "and those of the logic bench from the RTL. Every other figure is from the schematic.", ""]

    sources = [[load, f"``{source['folder']}``", source["verdict"]]
               for load, group in (("0.15 fF", single_sources), ("0.30 fF", double_sources)) for source in group]
    if not double_sources:
        sources.append(["0.30 fF", "none given", "not run"])
    sources += [[f"crossing {name}", f"``{folder}``", "sim"] for name, folder in crossings]
    lines += ["Sources", "-------", ""]
    lines += csv_table("Runs read", ["Wire load or crossing", "signoff output", "Verdict"], sources)

    flagged = [line for line in comparison_lines if line["marks"]]
    lines += ["Rows at 0.15 and 0.30 fF", "------------------------", ""]
    if not double_sources:
        lines += ["No run at 0.30 fF was given to this copy, so every row is marked missing at 2x.", ""]
    counted = {mark: sorted({marked_name(line) for line in flagged if mark in line["marks"]})
               for mark in ("fails at 2x", "shrinks by over a quarter", "missing at 1x", "missing at 2x")}
    summary = [[mark, str(len(names)), ", ".join(names) or "none"] for mark, names in counted.items()]
    lines += csv_table("Marked rows", ["Mark", "Rows", "Names"], summary)
    body = [[marked_name(line), line["where"], line["limit"], line["unit"], line["from"],
             number(line["figures"][0]), number(line["figures"][1]),
             number(line["margins"][0]), number(line["margins"][1]),
             share(line["shares"][0]), share(line["shares"][1]), ", ".join(line["marks"])]
            for line in comparison_lines]
    lines += csv_table("Every row and point", ["Row", "Where", "Limit", "Unit", "From", "0.15 fF", "0.30 fF",
                                                "Margin 0.15 fF", "Margin 0.30 fF", "Share 0.15 fF",
                                                "Share 0.30 fF", "Mark"], body)

    lines += ["Crossings", "---------", "",
              f"Each crossing is read for the benches {', '.join(benches)} at 0.15 fF: ``make crossings`` runs "
              "the block benches there and ``make loop_crossings`` the loop bench.", ""]
    failing = [f"{line['row']} at {line['crossing']} ({line['where']})" for line in crossing_rows
               if "fails" in line["marks"]]
    absent = sum("missing" in line["marks"] for line in crossing_rows)
    lines += [(f"Failing: {'; '.join(failing)}." if failing else "No row fails at the crossings given.")
              + f" Rows missing from the crossings given: {absent}.", ""]
    body = [[line["crossing"], marked_name(line), line["where"], line["limit"], line["unit"], number(line["figure"]),
             number(line["margin"]), share(line["share"]), ", ".join(line["marks"])] for line in crossing_rows]
    lines += csv_table("Rows at the crossings", ["Crossing", "Row", "Where", "Limit", "Unit", "Figure", "Margin",
                                                  "Share", "Mark"], body)
    return "\n".join(lines).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="signoff/kimsett.toml")
    parser.add_argument("--single", nargs="+", required=True, help="signoff outputs at 0.15 fF")
    parser.add_argument("--double", nargs="+", default=[],
                        help="signoff outputs at 0.30 fF; left out, every row is missing at 2x and the table says so")
    parser.add_argument("--crossing", action="append", default=[], metavar="NAME=FOLDER")
    parser.add_argument("--benches", nargs="+", default=[], help="the benches that each crossing runs")
    parser.add_argument("--out", required=True)
    argv = sys.argv[1:] if argv is None else argv
    args = parser.parse_args(argv)

    try:
        corners, rows = read_config(ROOT / args.config)
        # a signoff run leaves report.json, a signoff sim (a folder named NAME.sim.BENCH) does not
        single = [read_source(folder, SINGLE_WIRE, ".sim." not in Path(folder).name) for folder in args.single]
        double = [read_source(folder, DOUBLE_WIRE, ".sim." not in Path(folder).name) for folder in args.double]
        crossings = []
        for entry in args.crossing:
            name, equals, folder = entry.partition("=")
            if not equals or not name or not folder:
                raise ReportError(f"--crossing {entry} is not NAME=FOLDER")
            crossings.append((name, folder))
        if crossings and not args.benches:
            raise ReportError("--crossing needs --benches")
        # a crossing may be read from several folders, one for each make target that ran there
        grouped = {}
        for name, folder in crossings:
            grouped.setdefault(name, []).append(read_source(folder, SINGLE_WIRE, False))
        crossing_values = [(name, merged(sources)) for name, sources in grouped.items()]
        known = {row["name"] for row in rows}
        for source in single + double + [{"values": values} for _, values in crossing_values]:
            unknown = sorted({name for name, _ in source["values"]} - known)
            if unknown:
                raise ReportError(f"rows {', '.join(unknown)} are not rows of {args.config}")
    except ReportError as error:
        print(f"margins: {error}", file=sys.stderr)
        return 1

    lines = comparison(rows, corners, merged(single), merged(double))
    command = shlex.join(["python3", "doc/margins.py", *argv])
    crossed = crossing_lines(rows, args.benches, crossing_values)
    text = render(command, args.config, single, double, lines, crossings, crossed, args.benches)
    Path(args.out).write_text(text)
    failed = sum("fails at 2x" in line["marks"] for line in lines)
    shrunk = sum("shrinks by over a quarter" in line["marks"] for line in lines)
    missing = sum(any(mark.startswith("missing") for mark in line["marks"]) for line in lines)
    print(f"{args.out}: {len(lines)} points, {failed} failing at 2x, {shrunk} shrinking by over a quarter, "
          f"{missing} missing")
    return 0


if __name__ == "__main__":
    sys.exit(main())
