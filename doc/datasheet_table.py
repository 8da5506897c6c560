# ------------------------------------------------------------------------------
# datasheet_table.py    datasheet specification rows from signoff values
# ------------------------------------------------------------------------------

import argparse
import csv
import math
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
HEADER = ["row", "where", "value", "unit", "netlist"]
SOURCES = {"schematic", "extracted", "model", "rtl"}
SIGNOFF_WORDS = {"layout": "extracted"}   # signoff's netlist word for a figure on the extraction
# signoff's word for a bench that simulates no corner, by bench: the logic bench
# runs the RTL, the flow bench times the routed logic on its own extraction
CONFIGURED = {"logic": "rtl", "flow": "extracted"}
# benches whose figures come from the z-domain model on blocks measured at the
# corner, whatever netlist signoff names for them
MODEL_BENCHES = {"model", "gain"}


class TableError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

@dataclass
class Spec:
    config: str
    name: str
    figure: str
    corners: list
    low: float = None
    high: float = None
    unit: str = ""
    stretch: bool = False
    about: str = ""


def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{path}: {error}") from error


def load_config(path):
    """Every [[spec]] of a sign-off configuration and its include, with its corners."""
    path = Path(path)
    top = read_toml(path)
    parts = [top]
    if "include" in top:
        parts.insert(0, read_toml(ROOT / top["include"] if not Path(top["include"]).is_absolute()
                                  else top["include"]))
    table = [corner for part in parts for corner in part.get("corner", [])]
    corners = [corner["name"] for corner in table]
    typical = [corner["name"] for corner in table if corner.get("process") == "tt"]
    if not corners or not typical:
        raise TableError(f"{path}: no [[corner]], or none at the typical process")
    config = path.stem
    specs = []
    # mismatch rows are judged at the typical corner unless they name their own
    for part in parts:
        for entry in part.get("spec", []):
            if "name" not in entry or ("min" not in entry and "max" not in entry):
                raise TableError(f"{path}: a [[spec]] without a name or a limit")
            specs.append(Spec(config, entry["name"], entry.get("figure", ""),
                              list(entry.get("corners", typical if "samples" in entry else corners)),
                              entry.get("min"), entry.get("max"),
                              entry.get("unit", ""), bool(entry.get("stretch", False)),
                              entry.get("about", "")))
    names = [spec.name for spec in specs]
    if len(set(names)) != len(names):
        raise TableError(f"{path}: a row name is given twice")
    return config, corners, specs


def limit_text(spec):
    if spec.low is not None and spec.high is not None:
        if spec.low == spec.high:
            return f"{spec.low:g}"
        if spec.low == -spec.high:
            return f"within ±{spec.high:g}"
        return f"{spec.low:g} to {spec.high:g}"
    if spec.high is not None:
        return f"at most {spec.high:g}"
    return f"at least {spec.low:g}"


def margin(spec, value):
    """Distance to the nearer limit, positive when the row is met."""
    sides = []
    if spec.high is not None:
        sides.append(spec.high - value)
    if spec.low is not None:
        sides.append(value - spec.low)
    return min(sides)


# ------------------------------------------------------------------------------
# Values
# ------------------------------------------------------------------------------

@dataclass
class Value:
    where: str
    text: str
    number: float
    netlist: str
    run: str = ""


@dataclass
class Values:
    path: Path
    rows: dict = field(default_factory=dict)


def corner_of(where, corners):
    """The corner a where field names: the corner itself, or the corner and a qualifier."""
    head = where.replace(",", " ").split()[0] if where.strip() else ""
    if head not in corners:
        raise TableError(f"where {where!r} names no corner of the configuration")
    return head


def read_values(path, config, corners, specs):
    """A signoff spec/values.csv. A hand-typed file may add a run column, which then names
    the run of each line."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no values file")
    known = {spec.name: spec for spec in specs}
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header not in (HEADER, HEADER + ["run"]):
            raise TableError(f"{path}: header {header} is not {','.join(HEADER)}[,run]")
        found = Values(path)
        for number, line in enumerate(reader, start=2):
            if not line:
                continue
            if len(line) != len(header):
                raise TableError(f"{path}:{number}: {len(line)} fields, not {len(header)}")
            entry = dict(zip(header, (item.strip() for item in line)))
            entry["netlist"] = SIGNOFF_WORDS.get(entry["netlist"], entry["netlist"])
            spec = known.get(entry["row"])
            if spec is None:
                raise TableError(f"{path}:{number}: row {entry['row']!r} is no [[spec]] of {config}")
            if entry["netlist"] == "configured":
                bench = spec.figure.split(".")[0]
                if bench not in CONFIGURED:
                    raise TableError(f"{path}:{number}: bench {bench} of {spec.name} has no source for 'configured'")
                entry["netlist"] = CONFIGURED[bench]
            # a bench with no netlist (the logic's) may leave the field empty
            if entry["netlist"] and entry["netlist"] not in SOURCES:
                raise TableError(f"{path}:{number}: netlist {entry['netlist']!r} is not one of "
                                 + ", ".join(sorted(SOURCES)))
            if entry["unit"] and spec.unit and entry["unit"] != spec.unit:
                raise TableError(f"{path}:{number}: unit {entry['unit']!r} where {spec.name} is in {spec.unit}")
            try:
                value = float(entry["value"])
            except ValueError:
                raise TableError(f"{path}:{number}: value {entry['value']!r} is not a number") from None
            if not math.isfinite(value):
                raise TableError(f"{path}:{number}: value {entry['value']!r} is not finite")
            corner = corner_of(entry["where"], corners)
            if corner not in spec.corners:
                raise TableError(f"{path}:{number}: {spec.name} is not judged at {corner}")
            found.rows.setdefault((spec.name, corner), []).append(
                Value(entry["where"], shown(entry["value"], value), value, entry["netlist"], entry.get("run", "")))
    return found


def shown(text, value, places=4):
    """A value as the values file gives it, or to four decimals where it gives more."""
    decimals = text.split(".")[1] if "." in text and "e" not in text.lower() else ""
    return f"{value:.{places}f}" if len(decimals) > places else text


def worst(spec, entries):
    """The entry of least margin; the first of equals."""
    return min(entries, key=lambda entry: margin(spec, entry.number))


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def status(spec, entry):
    if entry is None:
        return "not measured"
    met = margin(spec, entry.number) >= 0
    if spec.stretch:
        return "stretch, met" if met else "stretch, unmet"
    return "met" if met else "unmet"


def source(spec, entry):
    if entry is None:
        return ""
    if spec.figure.split(".")[0] in MODEL_BENCHES or entry.netlist == "model":
        return "model"
    return entry.netlist or "-"


def rst_table(header, rows):
    """A simple reStructuredText table, columns as wide as their widest cell."""
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    def line(cells):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return [rule, line(header), rule] + [line(row) for row in rows] + [rule]


def table_rows(configs, run):
    """configs: (config name, corners, specs, values) in order. Returns the rows and the runs
    they name."""
    runs = []

    def run_key(text):
        if text not in runs:
            runs.append(text)
        return f"R{runs.index(text) + 1}"

    rows = []
    for config, _, specs, values in configs:
        for spec in specs:
            for corner in spec.corners:
                entries = values.rows.get((spec.name, corner), [])
                entry = worst(spec, entries) if entries else None
                measured = entry.text if entry else ""
                gap = f"{margin(spec, entry.number):+.4g}" if entry else ""
                made = run_key(entry.run or run) if entry else ""
                name = spec.name if config == "pll" else f"{config}.{spec.name}"
                rows.append([name, corner, limit_text(spec), measured, spec.unit or "-", gap,
                             status(spec, entry), source(spec, entry), made])
    return rows, runs


def build(configs, run, values_names, note=""):
    """The .rst lines of the row table and its list of runs."""
    rows, runs = table_rows(configs, run)
    header = ["Row", "Corner", "Limit", "Measured", "Unit", "Margin", "Status", "Source", "Run"]
    lines = [f"This table is generated by doc/datasheet_table.py from {', '.join(values_names)} "
             f"(run: {run}).", ""]
    if note:
        lines += [note, ""]
    lines += ["The table gives every row at every corner it is judged at. The margin is the",
             "distance to the nearer limit, positive when the row is met.",
             ""]
    lines += rst_table(header, rows)
    lines += ["", "The runs named in the table are listed below.", ""]
    lines += rst_table(["Run", "Made by"], [[f"R{number}", text] for number, text in enumerate(runs, 1)])
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet specification rows from signoff values")
    parser.add_argument("pairs", nargs="+", metavar="CONFIG VALUES",
                        help="a sign-off configuration and its spec/values.csv, repeated")
    parser.add_argument("--run", required=True, help="the run that wrote the values files")
    parser.add_argument("--note", default="", help="a sentence set above the table")
    parser.add_argument("--out", default=str(ROOT / "doc" / "datasheet_rows.rst"))
    args = parser.parse_args(argv)
    if len(args.pairs) % 2:
        parser.error("configurations and values files come in pairs")

    configs, names = [], []
    for config_path, values_path in zip(args.pairs[::2], args.pairs[1::2]):
        config, corners, specs = load_config(config_path)
        values = read_values(values_path, config, corners, specs)
        configs.append((config, corners, specs, values))
        names.append(str(values_path))
    lines = build(configs, args.run, names, args.note)
    Path(args.out).write_text("\n".join(lines) + "\n")
    total = sum(len(spec.corners) for _, _, specs, _ in configs for spec in specs)
    print(f"{args.out}: {total} rows")


if __name__ == "__main__":
    try:
        main()
    except TableError as problem:
        print(f"datasheet table failed: {problem}", file=sys.stderr)
        sys.exit(1)
