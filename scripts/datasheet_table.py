#!/usr/bin/env python3
"""Datasheet table of the Rakline buffer from the spec output of signoff runs."""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

CONFIGS = ("signoff/rakline.toml", "signoff/rakline_core.toml")
VALUE_COLUMNS = ("row", "where", "value", "unit", "netlist")
TABLE_COLUMNS = ("Row", "Status")

WHERE = re.compile(
    r"^(?P<corner>[A-Za-z0-9_]+)"
    r"(?P<params>(?: [A-Za-z_][A-Za-z0-9_]*=[^\s,]+)*)"
    r"(?:, (?P<statistic>sigma|mean|3sigma|sigma/mean) of (?P<count>\d+) samples| sample (?P<sample>\d+))?$"
)


class TableError(Exception):
    pass


# configuration

def load_config(root, path):
    """Corners and rows of a configuration, with its include chain."""
    root = Path(root)
    merged = {"corners": [], "specs": [], "library": {}, "name": Path(path).stem}
    seen = set()

    def read(relative, top):
        file = root / relative
        if relative in seen:
            raise TableError(f"{file}: included twice")
        seen.add(relative)
        if not file.is_file():
            raise TableError(f"{file}: no such file")
        try:
            data = tomllib.loads(file.read_text())
        except tomllib.TOMLDecodeError as error:
            raise TableError(f"{file}: {error}") from None
        # A tightened bar would change a limit that this script cannot apply.
        if "limits" in data:
            raise TableError(f"{file}: [limits] is not read by this script")
        includes = data.get("include", [])
        for included in [includes] if isinstance(includes, str) else includes:
            read(included, False)
        merged["corners"] += data.get("corner", [])
        merged["specs"] += data.get("spec", [])
        merged["library"].update(data.get("library", {}))
        if top and "name" in data:
            merged["name"] = data["name"]

    read(str(path), True)
    for spec in merged["specs"]:
        if "name" not in spec or "figure" not in spec:
            raise TableError(f"{path}: a spec row without a name or figure")
        if "min" not in spec and "max" not in spec:
            raise TableError(f"{path}: row {spec['name']} has no limit")
    return merged


def row_corners(spec, corners):
    names = [corner["name"] for corner in corners]
    if "corners" in spec:
        return list(spec["corners"])
    if "samples" in spec:
        return [corner["name"] for corner in corners if corner.get("process") == "tt"]
    return names


def row_conditions(spec):
    """Each combination of the row's `at` parameters, as a tuple of (key, value) pairs."""
    combinations = [()]
    for key, values in spec.get("at", {}).items():
        values = values if isinstance(values, list) else [values]
        combinations = [done + ((key, str(value)),) for done in combinations for value in values]
    return combinations


# run output

def parse_number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise TableError(f"{where}: value {text!r} is not a number") from None
    if not math.isfinite(value):
        raise TableError(f"{where}: value {text!r} is not finite")
    return value


def parse_where(text, origin):
    match = WHERE.match(text or "")
    if not match:
        raise TableError(f"{origin}: cannot read where {text!r}")
    params = tuple(tuple(pair.split("=", 1)) for pair in match["params"].split())
    return match["corner"], params, match["statistic"], match["sample"]


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [column for column in VALUE_COLUMNS if column not in (reader.fieldnames or [])]
        if missing:
            raise TableError(f"{path}: no column {', '.join(missing)}")
        values = []
        for number, line in enumerate(reader, start=2):
            origin = f"{path}, line {number}"
            if None in line or any(line[column] is None for column in VALUE_COLUMNS):
                raise TableError(f"{origin}: wrong number of fields")
            corner, params, statistic, sample = parse_where(line["where"], origin)
            if line["netlist"] not in ("layout", "schematic", "configured"):
                raise TableError(f"{origin}: unknown netlist {line['netlist']!r}")
            values.append({
                "row": line["row"], "corner": corner, "params": params, "statistic": statistic,
                "sample": sample, "value": parse_number(line["value"], origin), "unit": line["unit"],
                "netlist": line["netlist"],
            })
    return values


def read_statuses(path):
    """{row description: status} from signoff's table.md."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise TableError(f"{path}: no table")

    def cells(line):
        if not (line.startswith("|") and line.endswith("|")):
            raise TableError(f"{path}: not a table line: {line}")
        # signoff writes a bar inside a cell as \|
        return [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line[1:-1])]

    header = cells(lines[0])
    missing = [column for column in TABLE_COLUMNS if column not in header]
    if missing:
        raise TableError(f"{path}: no column {', '.join(missing)}")
    statuses = {}
    for line in lines[2:]:
        fields = cells(line)
        if len(fields) != len(header):
            raise TableError(f"{path}: {len(fields)} cells, expected {len(header)}: {line}")
        record = dict(zip(header, fields))
        if record["Row"] in statuses:
            raise TableError(f"{path}: row {record['Row']!r} appears twice")
        statuses[record["Row"]] = record["Status"]
    return statuses


# judging

def passes(spec, value):
    return ("min" not in spec or value >= spec["min"]) and ("max" not in spec or value <= spec["max"])


def worst(spec, values):
    """The value farthest on the failing side of the row's limit."""
    if "max" in spec and "min" not in spec:
        return max(values)
    if "min" in spec and "max" not in spec:
        return min(values)
    middle = (spec["min"] + spec["max"]) / 2
    return max(values, key=lambda value: abs(value - middle))


def sample_sigma(values):
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def limit_text(spec):
    if "min" in spec and "max" in spec:
        text = f"{number(spec['min'])} to {number(spec['max'])}"
    elif "max" in spec:
        text = f"at most {number(spec['max'])}"
    else:
        text = f"at least {number(spec['min'])}"
    if "statistic" in spec:
        text += f" ({spec['statistic']})"
    if spec.get("stretch"):
        text += ", stretch"
    return text


def number(value):
    if value != 0 and abs(value) >= 100:
        return f"{value:.0f}"
    return f"{value:.3g}"


def escape(text):
    return re.sub(r"([|*`_\\])", r"\\\1", text)


def condition_text(spec, condition):
    parts = []
    if "samples" in spec:
        parts.append(f"{spec['statistic']} of {spec['samples']} samples" if "statistic" in spec else f"{spec['samples']} samples")
    for key, value in condition:
        if key == "cload":
            match = re.fullmatch(r"([\d.]+)([pnu])", value)
            if not match:
                raise TableError(f"cannot read cload {value!r}")
            parts.append(f"{match[1]} {match[2]}F")
        else:
            parts.append(f"{key} {value}")
    return ", ".join(parts)


def source_text(spec, netlists, library):
    if spec["figure"].split(".")[0] == "model":
        return "model against " + source_text({**spec, "figure": ""}, netlists, library)
    names = set()
    for netlist in netlists:
        if netlist == "schematic":
            names.add("schematic")
        elif netlist == "layout":
            names.add("extracted layout")
        elif "layout" in library:
            names.add("extracted layout" + (" (leaves)" if len(library.get("cells", [])) > 1 else ""))
        else:
            raise TableError(f"row {spec['name']}: configured netlist without a layout in [library]")
    return ", ".join(sorted(names))


class Line:
    """One row of a configuration at one set of conditions, across the corners."""

    def __init__(self, spec, condition, corners, run):
        self.spec, self.condition, self.corners, self.run = spec, condition, corners, run
        self.cells = {}
        self.numbers = {}
        self.netlists = set()
        self.judged = []


def build_lines(config, values, statuses, run, corner_names):
    lines = []
    for spec in config["specs"]:
        name = spec["name"]
        about = spec.get("about", name)
        if about not in statuses:
            raise TableError(f"row {name}: not in table.md (looked for {about!r})")
        status = statuses[about]
        mine = [value for value in values if value["row"] == name]
        corners = row_corners(spec, config["corners"])

        for value in mine:
            if value["unit"] != spec.get("unit", value["unit"]):
                raise TableError(f"row {name}: unit {value['unit']!r}, configured {spec['unit']!r}")
            if value["corner"] not in corners:
                raise TableError(f"row {name}: value at corner {value['corner']}, which the row is not run at")

        conditions = row_conditions(spec)
        for value in mine:
            if value["params"] not in conditions:
                raise TableError(f"row {name}: value at {value['params']}, which the row is not run at")

        for condition in conditions:
            line = Line(spec, condition, corners, run)
            line.status = status
            for corner in corner_names:
                here = [value for value in mine if value["corner"] == corner and value["params"] == condition]
                if corner not in corners:
                    line.cells[corner] = "–"
                    continue
                if not here:
                    line.cells[corner] = "no value"
                    continue
                line.netlists |= {value["netlist"] for value in here}
                line.cells[corner] = cell_text(spec, here, line, corner)
            line.source = source_text(spec, line.netlists, config["library"]) if line.netlists else ""
            lines.append(line)

        check_status(spec, status, [line for line in lines if line.spec is spec])
    return lines


def cell_text(spec, here, line, corner):
    name = spec["name"]
    if "samples" in spec and "statistic" in spec:
        statistic = [value for value in here if value["statistic"]]
        if len(statistic) != 1 or len(here) != 1:
            raise TableError(f"row {name}: expected one {spec['statistic']} value, got {len(here)} values")
        value = statistic[0]["value"]
        line.judged.append(value)
        return mark(spec, value, number(value))
    if "samples" in spec:
        samples = [value for value in here if value["sample"]]
        if len(samples) != len(here) or len(samples) != spec["samples"]:
            raise TableError(f"row {name}: {len(samples)} sample values, expected {spec['samples']}")
        numbers = [value["value"] for value in samples]
        line.judged += numbers
        text = f"{number(min(numbers))} to {number(max(numbers))}"
        return f"**{text}**" if not all(passes(spec, value) for value in numbers) else text
    if len(here) != 1:
        raise TableError(f"row {name}: {len(here)} values at one corner and condition")
    value = here[0]["value"]
    line.judged.append(value)
    line.numbers[corner] = value
    return mark(spec, value, number(value))


def mark(spec, value, text):
    return text if passes(spec, value) else f"**{text}**"


def check_status(spec, status, lines):
    """Hold signoff's status against the values and the limits read here."""
    judged = [value for line in lines for value in line.judged]
    complete = all(cell != "no value" for line in lines for cell in line.cells.values())
    met = bool(judged) and complete and all(passes(spec, value) for value in judged)
    if status.startswith("met") and not met:
        raise TableError(f"row {spec['name']}: table.md says {status!r}, the values and limit say otherwise")
    if status.startswith("missed") and met:
        raise TableError(f"row {spec['name']}: table.md says {status!r}, every value meets {limit_text(spec)}")


def worst_text(line, corner_names):
    candidates = [(line.numbers[corner], corner) for corner in corner_names if corner in line.numbers]
    if len(candidates) < 2:
        return ""
    value = worst(line.spec, [value for value, _ in candidates])
    corner = next(corner for candidate, corner in candidates if candidate == value)
    return mark(line.spec, value, f"{number(value)} ({corner})")


# output

def render(lines, corner_names, runs, inputs):
    header = ["Row", "Condition", *corner_names, "Worst", "Limit", "Unit", "Netlist", "Status", "Run"]
    body = []
    for line in lines:
        body.append([
            f"``{line.spec['name']}``", condition_text(line.spec, line.condition),
            *[line.cells[corner] for corner in corner_names],
            worst_text(line, corner_names), limit_text(line.spec), line.spec.get("unit", ""),
            line.source, escape(line.status), str(line.run),
        ])

    out = [f".. Generated by scripts/datasheet_table.py from {', '.join(inputs)}. Do not edit.", ""]
    out += [".. list-table::", "   :header-rows: 1", ""]
    for record in [header] + body:
        out.append(f"   * - {record[0]}")
        out += [f"     - {cell}" if cell else "     -" for cell in record[1:]]
    out.append("")
    out.append("Bold values miss their limit, and a dash marks a corner that the row is not run at. "
               "A range gives the least and greatest of the mismatch samples. "
               "The runs were:")
    out.append("")
    for index, text in enumerate(runs, start=1):
        out.append(f"{index}. ``{text}``")
    out.append("")
    out.append("The rows measure:")
    out.append("")
    described = []
    for line in lines:
        if line.spec["name"] in described:
            continue
        described.append(line.spec["name"])
        out.append(f"``{line.spec['name']}``")
        out.append(f"   {escape(line.spec.get('about', line.spec['name']))}")
    out.append("")
    return "\n".join(out)


def collect(root, configs, runs, spec_root="build/signoff"):
    """The table's lines, its corners, the run texts in the order of the configurations, and the files read."""
    root = Path(root)
    if len(runs) != len(configs):
        raise TableError(f"{len(configs)} configurations but {len(runs)} --run texts")
    lines, corner_names, inputs, run_texts = [], [], [], []
    for config_path in configs:
        matching = [text for text in runs if config_path in text]
        if len(matching) != 1:
            raise TableError(f"{config_path}: {len(matching)} --run texts name it, expected one")
        config = load_config(root, config_path)
        folder = Path(spec_root) / config["name"] / "spec"
        values = read_values(root / folder / "values.csv")
        statuses = read_statuses(root / folder / "table.md")
        inputs += [str(folder / "values.csv"), str(folder / "table.md"), config_path]
        for corner in config["corners"]:
            if corner["name"] not in corner_names:
                corner_names.append(corner["name"])
        run_texts.append(matching[0])
        lines.append((config, values, statuses, len(run_texts)))

    built = []
    for config, values, statuses, run in lines:
        built += build_lines(config, values, statuses, run, corner_names)
    return built, corner_names, run_texts, inputs


def generate(root, configs, runs, spec_root="build/signoff"):
    return render(*collect(root, configs, runs, spec_root))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", action="append", required=True,
                        help='the command and date of one run, e.g. "signoff run signoff/rakline.toml, 2026-12-24"')
    parser.add_argument("--config", action="append", help="configuration, relative to the root (default: both)")
    parser.add_argument("--root", default=".")
    parser.add_argument("--out", default="doc/datasheet_table.rst")
    arguments = parser.parse_args(argv)

    try:
        text = generate(arguments.root, arguments.config or list(CONFIGS), arguments.run)
    except TableError as error:
        sys.exit(f"datasheet_table: {error}")
    Path(arguments.out).write_text(text)


if __name__ == "__main__":
    main()
