#!/usr/bin/env python3
"""Row tables of the datasheet and README from a signoff run"""
import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
DATASHEET_MARKERS = (".. row table begin", ".. row table end")
README_MARKERS = ("<!-- row table begin -->", "<!-- row table end -->")

# Both pass transistor measurements through the loop model, so the model is the figure's source
MODEL_BENCHES = {"model", "ripple"}

# Benches that hold no analog cell
CELL_FREE_SOURCES = {"logic": "RTL", "flow": "routed controller"}

# Figures that the datasheet prints under a row, read from the bench's own log at each corner
BESIDE = {
    "model.bw_min_mhz": ("model.bw3db_min_mhz", "closed-loop -3 dB bandwidth at the same points, least"),
    "model.bw_max_mhz": ("model.bw3db_max_mhz", "closed-loop -3 dB bandwidth at the same points, greatest"),
}

AT_UNITS = {"temp": " C", "vdd": " V"}
SPEC_NUMBER = re.compile(r"#\s*(?:Row\s+(\d+)\b|(\d+)\.\s)")
SECTION = re.compile(r"#\s*----")
LOG_FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$")


class TableError(Exception):
    pass


def spec_numbers(text):
    """The specification's row number of each [[spec]] name, from the numbered comments above it."""
    numbers, current, in_spec = {}, None, False
    for line in text.splitlines():
        stripped = line.strip()
        if SECTION.match(stripped):
            current = None
        elif stripped.startswith("#"):
            found = SPEC_NUMBER.match(stripped)
            if found:
                current = int(found.group(1) or found.group(2))
        elif stripped == "[[spec]]":
            in_spec = True
        elif stripped.startswith("["):
            # A row number covers the rows under its comment, not those after a bench or a fault
            in_spec, current = False, None
        elif in_spec and stripped.startswith("name"):
            name = tomllib.loads(stripped)["name"]
            if current is not None:
                numbers[name] = current
            in_spec = False
    return numbers


def load_config(path):
    """Corners, rows, benches and extracted cells of a configuration and the files it includes."""
    if not path.is_file():
        raise TableError(f"no configuration at {path}")
    config = tomllib.loads(path.read_text())
    includes = config.get("include", [])
    parts = [ROOT / item for item in ([includes] if isinstance(includes, str) else includes)]

    merged = {"corners": [], "specs": [], "benches": {}, "extracted": set()}
    for part in parts + [path]:
        if not part.is_file():
            raise TableError(f"{path} includes {part}, which does not exist")
        text = part.read_text()
        data = config if part == path else tomllib.loads(text)
        numbers = spec_numbers(text)
        merged["corners"] += [corner["name"] for corner in data.get("corner", [])]
        for spec in data.get("spec", []):
            merged["specs"].append(dict(spec, number=numbers.get(spec["name"])))
        for bench in data.get("bench", []):
            cells = bench.get("cell", [])
            merged["benches"][bench["name"]] = [cells] if isinstance(cells, str) else list(cells)
        if data.get("library", {}).get("extracted"):
            merged["extracted"].update(data["library"].get("cells", []))
        for cell in data.get("cell", []):
            if cell.get("extracted"):
                merged["extracted"].add(cell["name"])
    if not merged["corners"]:
        raise TableError(f"{path} and its includes name no corner")
    return merged


def read_values(run, corners):
    """Figures of values.csv by row, each a list of (corner, where, value)."""
    path = run / "spec" / "values.csv"
    if not path.is_file():
        raise TableError(f"no values.csv at {path}")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise TableError(f"{path}:1: expected the header {','.join(VALUES_HEADER)}")

    values = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUES_HEADER):
            raise TableError(f"{path}:{number}: expected {len(VALUES_HEADER)} fields, found {len(fields)}")
        name, where, text = fields[0], fields[1], fields[2]
        try:
            value = float(text)
        except ValueError:
            raise TableError(f"{path}:{number}: value {text!r} of row {name} is not a number") from None
        if not math.isfinite(value):
            raise TableError(f"{path}:{number}: value {text!r} of row {name} is not finite")
        corner = where.split()[0] if where.split() else ""
        if corner not in corners:
            raise TableError(f"{path}:{number}: {where!r} of row {name} names no corner of the configuration")
        values.setdefault(name, []).append((corner, where, value))
    return path, values


def read_statuses(run):
    """signoff's own status of each row in table.md, by the row's label."""
    path = run / "spec" / "table.md"
    if not path.is_file():
        raise TableError(f"no table.md at {path}")
    statuses = {}
    for line in path.read_text().splitlines()[2:]:
        if line.startswith("|"):
            cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
            statuses.setdefault(cells[0], []).append(cells[-1])
    return path, statuses


def read_log_figure(run, key, corner):
    bench, name = key.split(".", 1)
    path = run / "spec" / bench / corner / "command.log"
    if not path.is_file():
        raise TableError(f"no log of the {bench} bench at {path}, for {key}")
    found = None
    for line in path.read_text().splitlines():
        match = LOG_FIGURE.match(line)
        if match and match.group(1) == name:
            found = match.group(2)
    if found is None:
        raise TableError(f"{path} prints no {name}")
    try:
        return float(found)
    except ValueError:
        raise TableError(f"{path}: {name} = {found!r} is not a number") from None


def margin(spec, value):
    sides = []
    if "max" in spec:
        sides.append(spec["max"] - value)
    if "min" in spec:
        sides.append(value - spec["min"])
    return min(sides)


def source(spec, config):
    bench = spec["figure"].split(".", 1)[0]
    if bench in MODEL_BENCHES:
        return "model"
    cells = config["benches"].get(bench)
    if cells is None:
        raise TableError(f"row {spec['name']}: no bench {bench} in the configuration")
    if not cells:
        if bench not in CELL_FREE_SOURCES:
            raise TableError(f"row {spec['name']}: bench {bench} holds no cell and has no known source")
        return CELL_FREE_SOURCES[bench]
    extracted = [cell for cell in cells if cell in config["extracted"]]
    if len(extracted) == len(cells):
        return "extracted"
    if extracted:
        return "schematic, " + " and ".join(f"{{{cell}}}" for cell in extracted) + " extracted"
    return "schematic"


def summarise(spec, config, values, statuses, run):
    """Figures, margin and source of one row, or a TableError naming what is missing."""
    name = spec["name"]
    if "min" not in spec and "max" not in spec:
        raise TableError(f"row {name} has neither min nor max")
    corners = spec.get("corners", config["corners"])
    points_per_corner = spec.get("samples", 1)
    for levels in spec.get("at", {}).values():
        points_per_corner *= len(levels) if isinstance(levels, list) else 1

    by_corner = {}
    for corner in corners:
        points = [point for point in values.get(name, []) if point[0] == corner]
        if not points:
            raise TableError(f"values.csv of {run} has no figure for row {name} at {corner}")
        if len(points) != points_per_corner:
            raise TableError(f"values.csv of {run} has {len(points)} figures for row {name} at {corner}, "
                             f"where the row asks for {points_per_corner}")
        by_corner[corner] = min((point[2] for point in points), key=lambda value: margin(spec, value))

    worst = min(by_corner.values(), key=lambda value: margin(spec, value))
    subset = corners if set(corners) != set(config["corners"]) else None
    row = {"spec": spec, "subset": subset, "corners": by_corner, "worst": worst, "margin": margin(spec, worst),
           "source": source(spec, config), "beside": None, "met": None}

    # Take the stretch verdict from signoff's own table
    if spec.get("stretch"):
        label = spec.get("about", name)
        found = statuses.get(label, [])
        if len(found) != 1:
            raise TableError(f"table.md of {run} has {len(found)} lines for stretch row {name}")
        if not found[0].startswith(("met", "missed")):
            raise TableError(f"table.md of {run}: unknown status {found[0]!r} of stretch row {name}")
        row["met"] = found[0].startswith("met")

    if spec["figure"] in BESIDE:
        key, words = BESIDE[spec["figure"]]
        row["beside"] = (key, words, {corner: read_log_figure(run, key, corner) for corner in corners})
    return row


def collect(pairs):
    """Every row of every (configuration, run) pair, in the specification's order."""
    rows = []
    for config_path, run in pairs:
        config = load_config(config_path)
        values_path, values = read_values(run, config["corners"])
        _, statuses = read_statuses(run)
        names = {spec["name"] for spec in config["specs"]}
        unknown = sorted(set(values) - names)
        if unknown:
            raise TableError(f"{values_path} holds rows that {config_path} does not have: {', '.join(unknown)}")
        print(f"row_table: {len(config['specs'])} rows of {config_path.name} from {values_path}", file=sys.stderr)
        for spec in config["specs"]:
            rows.append(summarise(spec, config, values, statuses, run))
    order = sorted(range(len(rows)), key=lambda index: (rows[index]["spec"]["number"] is None,
                                                        rows[index]["spec"]["number"] or 0, index))
    return [rows[index] for index in order]


def number(value):
    if value == 0:
        return "0"
    text = f"{value:.4g}"
    if "e" in text:
        text = f"{value:.0f}" if abs(value) >= 1 else f"{value:.3g}"
    return text


def limit(spec):
    if "min" in spec and "max" in spec:
        text = f"{number(spec['min'])} to {number(spec['max'])}"
    elif "max" in spec:
        text = f"at most {number(spec['max'])}"
    else:
        text = f"at least {number(spec['min'])}"
    if spec.get("stretch"):
        text += " (stretch)"
    return text


def conditions(row):
    spec, words = row["spec"], []
    if row["subset"]:
        words.append("at " + " and ".join(row["subset"]))
    if spec.get("samples"):
        words.append(f"worst of {spec['samples']} mismatch samples at each corner")
    if spec.get("at"):
        levels = ", ".join(" and ".join(f"{level}" for level in (value if isinstance(value, list) else [value]))
                           + AT_UNITS.get(key, f" ({key})") for key, value in spec["at"].items())
        words.append(f"worst of {levels} at each corner")
    return words


def margin_text(row):
    text = number(row["margin"])
    if row["met"] is not None:
        text += ", stretch " + ("met" if row["met"] else "not met")
    return text


def literal_rst(text):
    return re.sub(r"\{(\w+)\}", r"``\1``", text)


def literal_md(text):
    return re.sub(r"\{(\w+)\}", r"`\1`", text)


def header_line(name, configs, literal):
    files = " and ".join(literal(str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path))
                         for path in configs)
    return (f"Generated by {literal('scripts/row_table.py')} from the {literal('spec/values.csv')} of the "
            f"{name} ({files}). Do not edit it by hand, because {literal('make tables')} rewrites it.")


def datasheet_table(rows, name, configs):
    def rst(text):
        return f"``{text}``"

    lines = [header_line(name, configs, rst), "",
             ".. list-table::", "   :header-rows: 1", "   :widths: 5 39 14 8 8 8 9 9", ""]
    lines += ["   * - Spec", "     - Row", "     - Limit", "     - Min", "     - Typ", "     - Max",
              "     - Margin", "     - Source"]
    for row in rows:
        spec = row["spec"]
        unit = f", {spec['unit']}" if spec.get("unit") else ""
        text = f"``{spec['name']}``"
        if spec.get("about"):
            text += f": {spec['about']}"
        text += f" (``{spec['figure']}``{unit})"
        extra = conditions(row)
        if extra:
            text += ", " + ", ".join(extra)
        cells = figure_cells(row["corners"])
        lines += [f"   * - {spec['number'] if spec['number'] is not None else ''}".rstrip(),
                  f"     - {text}", f"     - {limit(spec)}"]
        lines += [f"     - {cell}".rstrip() for cell in cells]
        lines += [f"     - {margin_text(row)}", f"     - {literal_rst(row['source'])}"]
        if row["beside"]:
            key, words, by_corner = row["beside"]
            lines += [f"   * - {spec['number'] if spec['number'] is not None else ''}".rstrip(),
                      f"     - beside ``{spec['name']}``: {words} (``{key}``{unit}), not a row",
                      "     -"]
            lines += [f"     - {cell}".rstrip() for cell in figure_cells(by_corner)]
            lines += ["     -", f"     - {literal_rst(row['source'])}"]
    return lines


def figure_cells(by_corner):
    if set(by_corner) == {"tt"}:
        return ["", number(by_corner["tt"]), ""]
    typical = number(by_corner["tt"]) if "tt" in by_corner else ""
    return [number(min(by_corner.values())), typical, number(max(by_corner.values()))]


def readme_table(rows, name, configs):
    def md(text):
        return f"`{text}`"

    lines = [header_line(name, configs, md), "",
             "| Spec | Row | Limit | Worst | Margin | Source |", "|---|---|---|---|---|---|"]
    for row in rows:
        spec = row["spec"]
        unit = f" ({spec['unit']})" if spec.get("unit") else ""
        where = f", at {' and '.join(row['subset'])}" if row["subset"] else ""
        lines.append(f"| {spec['number'] if spec['number'] is not None else ''} | `{spec['name']}`{unit}{where} "
                     f"| {limit(spec)} | {number(row['worst'])} | {margin_text(row)} "
                     f"| {literal_md(row['source'])} |")
    return lines


def replace_between(path, markers, lines):
    if not path.is_file():
        raise TableError(f"no file at {path}")
    text = path.read_text().splitlines()
    begins = [index for index, line in enumerate(text) if line.strip() == markers[0]]
    ends = [index for index, line in enumerate(text) if line.strip() == markers[1]]
    if len(begins) != 1 or len(ends) != 1 or begins[0] > ends[0]:
        raise TableError(f"{path} must hold the line {markers[0]!r} once, and after it the line {markers[1]!r} once")
    return "\n".join(text[:begins[0] + 1] + [""] + lines + [""] + text[ends[0]:]) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Write the row tables of the datasheet and README from a signoff run.")
    parser.add_argument("run", type=Path, help="run folder that holds spec/values.csv")
    parser.add_argument("name", help='the run\'s name, for example "CI run of commit abc1234"')
    parser.add_argument("--config", type=Path, default=ROOT / "signoff/wiska.toml")
    parser.add_argument("--also", nargs=2, action="append", default=[], metavar=("CONFIG", "RUN"),
                        help="another configuration and its run folder")
    parser.add_argument("--datasheet", type=Path, default=ROOT / "doc/datasheet.rst")
    parser.add_argument("--readme", type=Path, default=ROOT / "README.md")
    args = parser.parse_args()

    if not args.name.strip():
        sys.exit("row_table: the run needs a name")
    pairs = [(args.config.resolve(), args.run)] + [(Path(config).resolve(), Path(run)) for config, run in args.also]
    configs = [config for config, _ in pairs]
    try:
        rows = collect(pairs)
        datasheet = replace_between(args.datasheet, DATASHEET_MARKERS, datasheet_table(rows, args.name, configs))
        readme = replace_between(args.readme, README_MARKERS, readme_table(rows, args.name, configs))
    except TableError as error:
        sys.exit(f"row_table: {error}")

    args.datasheet.write_text(datasheet)
    args.readme.write_text(readme)
    print(f"row_table: {len(rows)} rows written to {args.datasheet} and {args.readme}", file=sys.stderr)


if __name__ == "__main__":
    main()
