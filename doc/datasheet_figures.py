"""Generated tables of the datasheet (figures, margins, supply current and area) from a finished sign-off run."""

import argparse
import csv
import fnmatch
import json
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
WHERE = re.compile(r"(?P<corner>[\w.+-]+)(?P<conditions>(?: [\w.]+=\S+)*)(?: sample (?P<sample>\d+))?"
                   r"(?:, (?P<statistic>mean|sigma|sigma/mean|3sigma) of (?P<count>\d+) samples)?")
NETLISTS = {"schematic": "schematic", "layout": "extracted", "extracted": "extracted"}

# Benches without cells simulate no circuit, so their figures are neither model nor transistor ones
CELL_FREE_SOURCES = {"logic": "RTL", "reset": "RTL", "flow": "routed netlist"}
TRANSISTORS = ("sg13_lv_nmos", "sg13_lv_pmos")
PASSIVES = ("cap_cmim", "rppd", "rsil", "rhigh")
WIRE_LOADS = ("cparasitic",)
SIZES = ("area_um2", "width_um", "height_um")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class DatasheetError(Exception):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    return path.read_text()


# Configuration

def read_config(path):
    """Corners, rows, benches and cells of a sign-off configuration and the files that it includes."""
    path = Path(path)
    try:
        top = tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    merged = {"corner": [], "spec": [], "bench": [], "cell": []}
    includes = top.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        part = read_config(ROOT / name if not Path(name).is_absolute() else name)
        for key in merged:
            merged[key] += part[key]
    for key in merged:
        merged[key] += top.get(key, [])
    merged["name"] = top.get("name", path.name.removesuffix(".toml"))
    if not merged["corner"] or not merged["spec"]:
        raise DatasheetError(f"{path}: no [[corner]] or no [[spec]] entries")
    return merged


def is_size(row):
    return row.get("figure", "").rpartition(".")[2].lower() in SIZES


def row_corners(config, row):
    """The corners at which a row has figures. A size is the layout's, so it stands under the first."""
    known = [corner["name"] for corner in config["corner"]]
    if is_size(row):
        return known[:1]
    if row.get("corners"):
        if unknown := [name for name in row["corners"] if name not in known]:
            raise DatasheetError(f"row {row['name']}: no corner {', '.join(unknown)}")
        return list(row["corners"])
    if row.get("samples"):
        return [corner["name"] for corner in config["corner"] if corner.get("process") == "tt"][:1]
    return known


def limit_text(row):
    low, high, unit = row.get("min"), row.get("max"), row.get("unit", "")
    if low is not None and high is not None:
        words = f"{number(low)} to {number(high)}"
    elif low is not None:
        words = f"≥ {number(low)}"
    elif high is not None:
        words = f"≤ {number(high)}"
    else:
        return "none"
    return f"{words} {unit}".strip()


def margin(row, value):
    sides = [value - row["min"]] if row.get("min") is not None else []
    sides += [row["max"] - value] if row.get("max") is not None else []
    return min(sides) if sides else 0.0


# Pending list

def read_pending(path):
    """{key: reason} of the pending list; keys may hold * as signoff reads them."""
    entries = {}
    for index, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2 or line[0].isspace():
            raise DatasheetError(f"{path}:{index}: a pending row needs a key and a reason: {line!r}")
        entries[parts[0]] = parts[1].strip()
    return entries


def pending_reason(pending, name, row):
    for key, reason in pending.items():
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec" and fnmatch.fnmatchcase(name, parts[0]) \
                and fnmatch.fnmatchcase(row, parts[2]):
            return reason
    return None


# Run folder

def read_values(folder, config):
    """[(row, corner, conditions, value, source, statistic)] of a run's spec/values.csv."""
    path = Path(folder) / "spec" / "values.csv"
    rows = {row["name"]: row for row in config["spec"]}
    corners = [corner["name"] for corner in config["corner"]]
    cells = {cell["name"]: cell for cell in config["cell"]}
    benches = {bench["name"]: bench for bench in config["bench"]}
    lines = list(csv.reader(read_text(path).splitlines()))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: the header is not {','.join(VALUES_HEADER)}")

    found = []
    for index, fields in enumerate(lines[1:], 2):
        where = f"{path}:{index}"
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{where}: {len(fields)} fields, not {len(VALUES_HEADER)}")
        name, place, text, unit, netlist = fields
        if name not in rows:
            raise DatasheetError(f"{where}: no row {name!r} in the configuration")
        row = rows[name]
        match = WHERE.fullmatch(place)
        if is_size(row) and place.startswith("the bounding box of "):
            match = WHERE.fullmatch(corners[0])
        elif not match or match["corner"] not in corners:
            raise DatasheetError(f"{where}: cannot read the place {place!r}")
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{where}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{where}: {text!r} is not finite")
        if unit != row.get("unit", ""):
            raise DatasheetError(f"{where}: unit {unit!r}, the row has {row.get('unit', '')!r}")
        source = row_source(row, netlist, benches, cells, where)
        found.append((name, match["corner"], conditions_of(match), value, source, match["statistic"]))
    return found


def row_source(row, netlist, benches, cells, where):
    if is_size(row):
        return "layout"
    bench = row["figure"].rpartition(".")[0]
    if bench not in benches:
        raise DatasheetError(f"{where}: row {row['name']} names bench {bench!r}, which the configuration lacks")
    names = benches[bench].get("cell", [])
    names = [names] if isinstance(names, str) else names
    if netlist in NETLISTS:
        return "model" if bench == "model" and NETLISTS[netlist] == "schematic" else NETLISTS[netlist]
    if netlist != "configured":
        raise DatasheetError(f"{where}: unknown netlist {netlist!r}")
    if not names:
        if bench not in CELL_FREE_SOURCES:
            raise DatasheetError(f"{where}: bench {bench} has no cells and no known source")
        return CELL_FREE_SOURCES[bench]
    if any("parasitics" in cells.get(name, {}) or "netlist" in cells.get(name, {}) for name in names):
        return "model" if bench == "model" else "extracted"
    raise DatasheetError(f"{where}: bench {bench} ran a configured netlist that is neither schematic nor extracted")


def conditions_of(match):
    words = []
    for pair in match["conditions"].split():
        name, _, value = pair.partition("=")
        if name.lower() == "fck":
            words.append(f"{number(float(value) / 1e6)} MHz")
        else:
            words.append(f"{name} {value}")
    return ", ".join(words)


def split_cells(line):
    cells = re.split(r"(?<!\\)\|", line.strip())
    if len(cells) < 3 or cells[0] or cells[-1]:
        raise DatasheetError(f"not a table line: {line!r}")
    return [cell.strip().replace(r"\|", "|") for cell in cells[1:-1]]


def read_table(folder, config):
    """{row name: status} of a run's spec/table.md, each line matched to a row of the configuration by
    its words and limits."""
    path = Path(folder) / "spec" / "table.md"
    lines = [line for line in read_text(path).splitlines() if line.strip()]
    if len(lines) < 2 or split_cells(lines[0]) != TABLE_HEADER or set(lines[1]) - set("|-"):
        raise DatasheetError(f"{path}: not a spec table")
    titles = {}
    for row in config["spec"]:
        titles.setdefault(row.get("about") or row["name"], []).append(row)

    found = {}
    for index, line in enumerate(lines[2:], 3):
        try:
            cells = split_cells(line)
        except DatasheetError as error:
            raise DatasheetError(f"{path}:{index}: {error}") from None
        if len(cells) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}:{index}: {len(cells)} cells, not {len(TABLE_HEADER)}")
        title, limits, status = cells[0], cells[1], cells[-1]
        rows = [row for row in titles.get(title, []) if row["name"] not in found and parse_limits(row) == limits]
        if not rows:
            raise DatasheetError(f"{path}:{index}: no row of the configuration is {title!r} with {limits!r}")
        found[rows[0]["name"]] = status
    return found


def parse_limits(row):
    """The limit words that signoff writes in its table for this row."""
    words = [f"at {word} {bar:.7g}" for word, bar in (("least", row.get("min")), ("most", row.get("max"))) if bar is not None]
    return ", ".join(words) or "no limit"


# Area estimate

def spice_number(text, where):
    match = re.fullmatch(r"(-?\d+(?:\.\d*)?(?:e-?\d+)?)([fpnum]?)", text.lower())
    if not match:
        raise DatasheetError(f"{where}: {text!r} is not a SPICE number")
    return float(match[1]) * SCALE[match[2]]


def read_subcircuits(folder):
    """{name: [(model, {parameter: text})]} of every .subckt in the folder's SPICE files."""
    subcircuits = {}
    for path in sorted(Path(folder).glob("*.spice")):
        lines = []
        for line in path.read_text().splitlines():
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line.strip() and not line.startswith("*"):
                lines.append(line)
        current = None
        for index, line in enumerate(lines):
            words = line.split()
            if words[0].lower() == ".subckt":
                current = subcircuits.setdefault(words[1], [])
            elif words[0].lower() == ".ends":
                current = None
            elif current is not None and words[0][0] in "xX":
                plain = [word for word in words[1:] if "=" not in word]
                parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
                current.append((plain[-1], parameters))
    return subcircuits


def device_area(subcircuits, name, where):
    """Gate, junction, capacitor and resistor area of one subcircuit and everything below it, in m2."""
    total = 0.0
    for model, parameters in subcircuits[name]:
        def value(key):
            if key not in parameters:
                raise DatasheetError(f"{where}: {model} in {name} has no {key}")
            return spice_number(parameters[key], where)

        if model in TRANSISTORS:
            total += value("w") * value("l") + value("as") + value("ad")
        elif model in PASSIVES:
            total += value("w") * value("l")
        elif model in subcircuits:
            total += device_area(subcircuits, model, where)
        elif model not in WIRE_LOADS:
            raise DatasheetError(f"{where}: {name} holds {model}, which is no device of the kit or subcircuit here")
    return total


def estimated_areas(folder, top):
    """[(block, instances, device area in um2)] of each block that the top level instantiates."""
    subcircuits = read_subcircuits(folder)
    if top not in subcircuits:
        raise DatasheetError(f"{folder}: no subcircuit {top}")
    counts = {}
    for model, _ in subcircuits[top]:
        if model in subcircuits:
            counts[model] = counts.get(model, 0) + 1
    rows = [(model, count, device_area(subcircuits, model, folder) * 1e12) for model, count in counts.items()]
    own = device_area(subcircuits, top, folder) * 1e12 - sum(count * area for _, count, area in rows)
    return rows + [(f"{top}, own devices", 1, own)] * (own > 1e-6)


def drawn_areas(folder):
    """{cell: area in um2} that a drawn block's sign-off run recorded in its report."""
    path = Path(folder) / "report.json"
    try:
        report = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    figures = report.get("figures") if isinstance(report, dict) else None
    if not isinstance(figures, dict):
        raise DatasheetError(f"{path}: no figures")
    areas = {name.removesuffix(".area_um2"): value for name, value in figures.items() if name.endswith(".area_um2")}
    if not areas or not all(isinstance(value, (int, float)) and value > 0 for value in areas.values()):
        raise DatasheetError(f"{path}: no positive CELL.area_um2 figure")
    return areas


def area_table(blocks, top, drawn):
    """Rows of the area table: drawn blocks from their run, the others estimated from the netlists."""
    areas = {}
    for folder, commit in drawn:
        areas |= {cell: (value, f"drawn, bounding box, {run_label(folder, commit)}")
                  for cell, value in drawn_areas(folder).items()}
    rows = []
    for block, count, area in estimated_areas(blocks, top):
        if block in areas:
            value, source = areas.pop(block)
            rows.append([block, str(count), number(round(value * count, 1)), source])
        else:
            rows.append([block, str(count), number(round(area * count, 1)), "estimate: device area of the netlist"])
    rows += [[cell, "1", number(round(value, 1)), source] for cell, (value, source) in areas.items()]
    total = sum(float(row[2]) for row in rows)
    return rows + [["analog blocks together", "", number(round(total, 1)), "sum of the rows above"]]


# Supply current

def loop_supply(folder, config):
    """{corner: supply current in mA} that the loop bench printed in lock, from its run logs."""
    found = {}
    for place in sorted((Path(folder) / "spec" / "loop").glob("*/")):
        header = read_text(place / "header.spice").split("\n", 1)[0]
        corner = header[2:].strip() if header.startswith("* ") else ""
        if corner not in [entry["name"] for entry in config["corner"]]:
            raise DatasheetError(f"{place}/header.spice: the first line names no corner of the configuration")
        printed = re.findall(r"(?m)^supply_ma = (\S+)$", read_text(place / "command.log"))
        if printed:
            try:
                found[corner] = float(printed[-1])
            except ValueError:
                raise DatasheetError(f"{place}/command.log: supply_ma {printed[-1]!r} is not a number") from None
    return found


def supply_table(folder, commit, config):
    found = loop_supply(folder, config)
    if not found:
        return []
    cells, power = [], []
    for corner in config["corner"]:
        current = found.get(corner["name"])
        cells.append("no figure" if current is None else number(round(current, 2)))
        power.append("no figure" if current is None else number(round(current * corner["vdd"], 2)))
    label = f"loop bench, schematic, {run_label(folder, commit)}"
    return [["Analog supply current in lock at 600 MHz", "mA", *cells, label],
            ["Analog power in lock at 600 MHz (current times vdd)", "mW", *power, label]]


# Table

def number(value):
    if float(value).is_integer() and abs(value) < 1e6:
        return str(int(value))
    text = f"{value:.4g}"
    return f"{value:.1f}" if "e" in text else text


def corner_cell(row, values):
    """The figures of one row at one corner: one a condition, a sample statistic as its range."""
    groups = {}
    for conditions, value, statistic in values:
        groups.setdefault(conditions, []).append((value, statistic))
    texts = []
    for _, entries in sorted(groups.items(), key=lambda pair: condition_key(pair[0])):
        numbers = [value for value, _ in entries]
        if entries[0][1] == "3sigma":
            texts.append(f"{number(min(numbers))} to {number(max(numbers))}")
        elif len(numbers) > 1:
            texts.append(f"{number(min(numbers, key=lambda value: margin(row, value)))} (worst of {len(numbers)})")
        else:
            texts.append(number(numbers[0]))
    return " / ".join(texts), sorted((name for name in groups if name), key=condition_key)


def condition_key(text):
    return [float(word) for word in re.findall(r"-?\d+(?:\.\d+)?", text)], text


def run_label(folder, commit):
    kind = "sign-off run" if (Path(folder) / "report.json").is_file() else "signoff sim run"
    return f"{kind} of {commit[:7]}"


def collect(config, runs):
    """{row: {corner: (values, source, label)}}, each corner from the last run that holds it, and the
    rows that any run's table lists."""
    figures, tabled = {}, set()
    for folder, commit in runs:
        label = run_label(folder, commit)
        listed = read_table(folder, config)
        tabled |= set(listed)
        held = {}
        for name, corner, conditions, value, source, statistic in read_values(folder, config):
            if name not in listed:
                raise DatasheetError(f"{folder}: row {name} has figures but is not in spec/table.md")
            held.setdefault((name, corner), ([], set()))
            held[(name, corner)][0].append((conditions, value, statistic))
            held[(name, corner)][1].add(source)
        for (name, corner), (values, sources) in held.items():
            figures.setdefault(name, {})[corner] = (values, " and ".join(sorted(sources)), label)
    return figures, tabled


def build(config, runs, pending, notes=None):
    corners = [corner["name"] for corner in config["corner"]]
    figures, tabled = collect(config, runs)
    notes = [] if notes is None else notes
    tables = {False: [], True: []}
    margins = []
    for row in config["spec"]:
        name, held = row["name"], figures.get(row["name"], {})
        expected = row_corners(config, row)
        if stray := [corner for corner in held if corner not in expected]:
            raise DatasheetError(f"row {name} has figures at {', '.join(stray)}, where the row does not hold")
        cells, sources, labels, conditions = [], [], [], []
        for corner in corners:
            if corner not in expected:
                cells.append("")
                continue
            if corner not in held:
                reason = pending_reason(pending, config["name"], name)
                if reason is None and name not in tabled:
                    raise DatasheetError(f"row {name} is in no run's spec/table.md; a signoff sim folder holds only the "
                                         "rows of its benches, so give it as --rerun after a whole run")
                if reason is None:
                    raise DatasheetError(f"row {name} has no figure at {corner}, and the pending list does not name it")
                if reason not in notes:
                    notes.append(reason)
                cells.append(f"not run [{notes.index(reason) + 1}]_")
                continue
            values, source, label = held[corner]
            text, named = corner_cell(row, values)
            cells.append(text)
            sources.append((corner, source))
            labels.append((corner, label))
            conditions += [condition for condition in named if condition not in conditions]
            if not row.get("stretch") and (row.get("min") is not None or row.get("max") is not None):
                place, worst = min(((condition, value) for condition, value, _ in values),
                                   key=lambda pair: margin(row, pair[1]))
                margins.append((row, ", ".join(filter(None, (corner, place))), worst))
        title = row.get("about") or name
        if conditions:
            title += f", {' / '.join(sorted(conditions, key=condition_key))}"
        origin = row["figure"].rpartition(".")[0] + (" layout" if is_size(row) else " bench")
        tables[bool(row.get("stretch"))].append(
            [title, limit_text(row), *cells, describe(sources), f"{origin}, {describe(labels)}" if labels else ""])
    return corners, tables, worst_margins(margins), notes


def describe(pairs):
    """One word for every corner, or each word with the corners that it covers."""
    words = {}
    for corner, word in pairs:
        words.setdefault(word, []).append(corner)
    if len(words) <= 1:
        return next(iter(words), "")
    return "; ".join(f"{word} ({', '.join(corners)})" for word, corners in words.items())


def worst_margins(margins):
    rows = {}
    for row, place, value in margins:
        name = row["name"]
        if name not in rows or margin(row, value) < margin(row, rows[name][2]):
            rows[name] = (row, place, value)
    table = []
    for row, place, value in rows.values():
        left = margin(row, value)
        table.append([row.get("about") or row["name"], limit_text(row), f"{number(value)} at {place}",
                      f"{number(left)} {row.get('unit', '')}".strip(), "met" if left >= 0 else "missed"])
    return table


def escape(text):
    return re.sub(r"([\\*`|])", r"\\\1", text)


def grid(header, rows):
    """An RST list table; the cells are escaped, except a footnote reference."""
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header, *rows]:
        cells = [cell if re.fullmatch(r"not run \[\d+\]_", cell) else escape(cell) for cell in cells]
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}".rstrip() for cell in cells[1:]]
    return lines


def report_name(folder):
    path = Path(folder) / "report.json"
    try:
        name = json.loads(read_text(path)).get("name")
    except (json.JSONDecodeError, AttributeError):
        raise DatasheetError(f"{path}: not a sign-off report") from None
    if not isinstance(name, str) or not re.fullmatch(r"[\w.+-]+", name):
        raise DatasheetError(f"{path}: no configuration name")
    return name


def add_drawn(tables, margins, notes, corners, drawn, configs, pending):
    """The rows of each drawn block's own configuration, from its run, beside the main rows."""
    for folder, commit in drawn:
        name = report_name(folder)
        config = read_config(Path(configs) / f"{name}.toml")
        if [corner["name"] for corner in config["corner"]] != corners:
            raise DatasheetError(f"{name}: its corners are not those of the main configuration")
        _, own, own_margins, _ = build(config, [(folder, commit)], pending, notes)
        for rows in (*own.values(), own_margins):
            for row in rows:
                row[0] += f" ({name} as drawn)"
        tables[False] += own[False]
        tables[True] += own[True]
        margins += own_margins


def render(config, runs, pending, drawn=(), blocks=ROOT / "blocks", top="dll_core", configs=ROOT / "signoff",
           generator="doc/datasheet_figures.py"):
    corners, tables, margins, notes = build(config, runs, pending)
    add_drawn(tables, margins, notes, corners, drawn, configs, pending)
    folders = ", ".join(f"{folder} ({run_label(folder, commit)})" for folder, commit in [*runs, *drawn])
    header = ["Row", "Limit", *corners, "Source", "Run"]
    lines = [f".. Generated by {generator} from {folders}. Do not edit: rerun the generator.", ""]
    lines += ["Binding rows", "~~~~~~~~~~~~", ""]
    lines += grid(header, tables[False]) + [""]
    lines += ["Stretch rows", "~~~~~~~~~~~~", "", "These rows are printed by sign-off and gate nothing.", ""]
    lines += grid(header, tables[True]) + [""]
    lines += ["Margins", "~~~~~~~", "",
              "The margin is the distance from the worst figure of a row to its limit, negative where the row "
              "is missed.", ""]
    lines += grid(["Row", "Limit", "Worst", "Margin", "Status"], margins) + [""]
    if supply := supply_table(*runs[0], config):
        lines += ["Supply current", "~~~~~~~~~~~~~~", "",
                  "The loop bench reads the analog supply current of the transistor loop in lock, with no split "
                  "by block.", ""]
        lines += grid(["Figure", "Unit", *corners, "Run"], supply) + [""]
    lines += ["Area", "~~~~", "",
              "A drawn block's area is the bounding box that its sign-off run recorded. The other blocks are "
              f"estimates: the gate, junction, capacitor and resistor area of their netlists in {blocks.name}/ "
              "when this file was generated, which is a lower bound of their layout.", ""]
    lines += grid(["Block", "Instances", "Area, µm²", "Source"], area_table(blocks, top, drawn)) + [""]
    if notes:
        lines += ["Reasons given in the pending list for the figures that were not run:", ""]
        lines += [f".. [{index}] {escape(reason)}" for index, reason in enumerate(notes, 1)] + [""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="folder of a finished signoff run or signoff sim --out")
    parser.add_argument("--commit", required=True, help="commit that the run ran on")
    parser.add_argument("--rerun", nargs=2, action="append", default=[], metavar=("FOLDER", "COMMIT"),
                        help="a later run whose figures replace the first one's at the corners it holds")
    parser.add_argument("--drawn", nargs=2, action="append", default=[], metavar=("FOLDER", "COMMIT"),
                        help="sign-off run of a drawn block: its own rows, and its recorded area in place of the "
                             "estimate; its configuration lies beside --config")
    parser.add_argument("--config", type=Path, default=ROOT / "signoff" / "ginstrobe.toml")
    parser.add_argument("--blocks", type=Path, default=ROOT / "blocks")
    parser.add_argument("--pending", type=Path, default=ROOT / "signoff" / "pending")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "datasheet_figures.rst")
    args = parser.parse_args(argv)
    runs = [(args.run, args.commit), *((Path(folder), commit) for folder, commit in args.rerun)]
    drawn = [(Path(folder), commit) for folder, commit in args.drawn]
    try:
        for _, commit in runs + drawn:
            if not re.fullmatch(r"[0-9a-f]{7,40}", commit):
                raise DatasheetError(f"{commit!r} is not a commit")
        text = render(read_config(args.config), runs, read_pending(args.pending), drawn, args.blocks,
                      configs=args.config.parent)
    except DatasheetError as error:
        print(f"datasheet figures: {error}", file=sys.stderr)
        return 1
    args.output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
