"""Characteristics table of the datasheet."""

import argparse
import csv
import datetime
import itertools
import re
import statistics
import sys
import textwrap
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from zamterm.measure import MeasureError

CONFIG = Path("signoff/zamterm.toml")
OUTPUT = Path("doc/characteristics.rst")
GENERATOR = "python3 -m zamterm.datasheet"
COLUMNS = ["row", "where", "value", "unit", "netlist"]
# signoff writes a row's settings before the sample: "typ spacings=1 sample 3"
WHERE = re.compile(r"(?P<corner>[A-Za-z_]\w*)(?P<at>(?: [A-Za-z_]\w*=\S+)*)"
                   r"(?: sample (?P<sample>\d+))?")
CELL = re.compile(r"^\* (\w+)(, extracted\b.*)?$", re.M)
NOT_COVERED = "-"
TYPICAL = "typ"


@dataclass
class Row:
    name: str
    about: str
    figure: str
    unit: str
    low: float | None
    high: float | None
    group: str
    stretch: bool = False
    samples: int = 0
    corners: list = field(default_factory=list)
    at: dict = field(default_factory=dict)

    def passes(self, value):
        return ((self.low is None or value >= self.low)
                and (self.high is None or value <= self.high))

    def margin(self, value):
        """Distance inside the nearer limit; negative when missed."""
        margins = []
        if self.low is not None:
            margins.append(value - self.low)
        if self.high is not None:
            margins.append(self.high - value)
        return min(margins)

    def worst(self, values):
        return min(values, key=self.margin)

    def limit(self):
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}"
        if self.low is not None:
            return f">= {self.low:g}"
        return f"<= {self.high:g}"


@dataclass(frozen=True)
class Value:
    row: str
    corner: str
    sample: int | None
    at: tuple
    value: float
    unit: str
    netlist: str


# Configuration

def read_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error


class Config:
    """Rows, corners and bench decks of a configuration and its includes."""

    def __init__(self, path, root=None):
        path = Path(path)
        self.root = Path(root) if root else path.resolve().parents[1]
        data = read_toml(path)
        includes = data.get("include", [])
        if isinstance(includes, str):
            includes = [includes]

        self.rows = []
        self.corners = []
        self.decks = {}
        for included in includes:
            self.add(read_toml(self.root / included), "specification")
        self.add(data, "project")
        if TYPICAL not in self.corners:
            raise MeasureError(f"{path}: no corner {TYPICAL}")
        if not self.rows:
            raise MeasureError(f"{path}: no rows")

    def add(self, data, group):
        self.corners += [corner["name"] for corner in data.get("corner", [])]
        for bench in data.get("bench", []):
            if "deck" in bench:
                self.decks[bench["name"]] = self.root / bench["deck"]
        for spec in data.get("spec", []):
            if "min" not in spec and "max" not in spec:
                raise MeasureError(f"row {spec['name']} has no limit")
            self.rows.append(Row(
                name=spec["name"], about=spec.get("about", spec["name"]),
                figure=spec["figure"], unit=spec.get("unit", ""),
                low=spec.get("min"), high=spec.get("max"), group=group,
                stretch=spec.get("stretch", False),
                samples=spec.get("samples", 0),
                corners=spec.get("corners", []),
                at={name: [str(v) for v in (values if isinstance(values, list)
                                             else [values])]
                    for name, values in spec.get("at", {}).items()}))

    def row(self, name):
        for row in self.rows:
            if row.name == name:
                return row
        raise MeasureError(f"row {name} is not in the configuration")

    def default(self, row, name):
        """The deck's own .param value, which a run without at uses."""
        bench = row.figure.split(".")[0]
        if bench not in self.decks:
            raise MeasureError(f"row {row.name}: no deck for bench {bench}")
        try:
            text = self.decks[bench].read_text()
        except OSError as error:
            raise MeasureError(f"cannot read {self.decks[bench]}: {error}") from error
        for line in text.splitlines():
            if line.lower().startswith(".param"):
                found = re.search(rf"\b{name}\s*=\s*(\S+)", line)
                if found:
                    return found.group(1)
        raise MeasureError(f"{self.decks[bench]} sets no default for {name}")


# Values

def read_values(path, config):
    """The figures of one signoff run's values.csv, checked against config."""
    try:
        with open(path, newline="") as stream:
            lines = list(csv.reader(stream))
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not lines or lines[0] != COLUMNS:
        raise MeasureError(f"{path}: the header is not {','.join(COLUMNS)}")

    values = []
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(COLUMNS):
            raise MeasureError(f"{path} line {number}: {len(line)} fields")
        name, where, text, unit, netlist = line
        row = config.row(name)
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(
                f"{path} line {number}: value {text!r} is not a number") from None
        if value != value or abs(value) == float("inf"):
            raise MeasureError(f"{path} line {number}: value {text!r} is not finite")
        if unit != row.unit:
            raise MeasureError(
                f"{path} line {number}: unit {unit!r}, row {name} has {row.unit!r}")

        found = WHERE.fullmatch(where)
        if not found or found["corner"] not in config.corners:
            raise MeasureError(f"{path} line {number}: cannot read where {where!r}")
        at = tuple(tuple(item.split("=", 1)) for item in found["at"].split())
        sample = int(found["sample"]) if found["sample"] else None
        values.append(Value(name, found["corner"], sample, at, value, unit,
                            netlist))
    return values


def expected(row, config):
    """The (corner, sample, at) of every figure that the row is judged on."""
    names = sorted(row.at)
    combinations = [tuple(zip(names, chosen)) for chosen
                    in itertools.product(*(row.at[n] for n in names))]
    if row.samples:
        return {(TYPICAL, k, at) for k in range(1, row.samples + 1)
                for at in combinations}
    return {(corner, None, at) for corner in (row.corners or config.corners)
            for at in combinations}


# Formatting

def number(value):
    if value == 0:
        return "0"
    digits = 3 - int(f"{abs(value):e}".split("e")[1])
    digits = min(max(digits, 0), 3)
    text = f"{value:.{digits}f}"
    return "0" + text[2:] if text.startswith("-0") and float(text) == 0 else text


def judge(row, values, config):
    """Cells of one row: typical, each corner, samples, and its status."""
    cells = {}
    nominal = [v for v in values if v.sample is None]
    samples = [v for v in values if v.sample is not None]

    # typical, at the deck's own parameters
    defaults = tuple(sorted((name, config.default(row, name)) for name in row.at))
    at_typical = [v for v in nominal if v.corner == TYPICAL
                  and tuple(sorted(v.at)) == defaults]
    if at_typical:
        cells["typical"] = number(at_typical[0].value)
    elif row.samples:
        cells["typical"] = "samples only"
    else:
        cells["typical"] = "no figure"

    # worst at each corner over the port capacitances
    corners = set() if row.samples else set(row.corners or config.corners)
    for corner in config.corners:
        here = [v.value for v in nominal if v.corner == corner]
        if here:
            cells[corner] = number(row.worst(here))
        elif corner in corners:
            cells[corner] = "no figure"
        else:
            cells[corner] = NOT_COVERED

    # mismatch samples
    if samples:
        figures = [v.value for v in samples]
        text = f"worst {number(row.worst(figures))}"
        if len(figures) > 1:
            text += (f", mean {number(statistics.mean(figures))}, "
                     f"sigma {number(statistics.stdev(figures))}")
        cells["samples"] = f"{text} ({len(figures)})"
    elif row.samples:
        cells["samples"] = "no figure"
    else:
        cells["samples"] = NOT_COVERED

    # status over the figures that the row is judged on
    found = {(v.corner, v.sample, tuple(sorted(v.at))) for v in values}
    missing = expected(row, config) - found
    if not values:
        status = "no figure"
    elif missing and row.samples:
        status = f"missed, {len(missing)} of {row.samples} samples have no figure"
    elif missing:
        corners = sorted({corner for corner, _, _ in missing},
                         key=config.corners.index)
        status = "missed, no figure at " + ", ".join(corners)
    elif all(row.passes(v.value) for v in values):
        status = "met"
    else:
        status = "missed"
    cells["status"] = f"stretch, {status}" if row.stretch else status
    return cells


def schematic_cell(row, values):
    figures = [v.value for v in values if v.row == row.name]
    return number(row.worst(figures)) if figures else "not run"


def table(rows, config, values, schematic):
    header = (["Parameter", "Limit", "Typical"] + config.corners
              + ["Samples: worst, mean, sigma (count)"]
              + (["Schematic, worst"] if schematic is not None else [])
              + ["Unit", "Status"])
    widths = ([24, 8, 7] + [7] * len(config.corners) + [14]
              + ([7] if schematic is not None else []) + [5, 9])
    lines = [".. list-table::", "   :header-rows: 1",
             f"   :widths: {' '.join(str(w) for w in widths)}", ""]
    for cell in header:
        lines.append(("   * - " if cell == header[0] else "     - ") + cell)
    for row in rows:
        cells = judge(row, [v for v in values if v.row == row.name], config)
        line = ([f"{row.about} (``{row.name}``)", row.limit(),
                 cells["typical"]] + [cells[c] for c in config.corners]
                + [cells["samples"]])
        if schematic is not None:
            line.append(schematic_cell(row, schematic))
        line += [row.unit or "ratio", cells["status"]]
        for index, cell in enumerate(line):
            lines.append(("   * - " if index == 0 else "     - ") + cell)
    return lines


def netlists(run_folder, values):
    """What the run simulated, from its cells.spice files, and signoff's label."""
    extracted, schematic = set(), set()
    paths = sorted(Path(run_folder).glob("spec/*/*/cells.spice"))
    for path in paths:
        try:
            text = path.read_text()
        except OSError as error:
            raise MeasureError(f"cannot read {path}: {error}") from error
        for name, flag in CELL.findall(text):
            (extracted if flag else schematic).add(name)
    labels = ", ".join(f'"{label}"' for label in sorted({v.netlist for v in values}))
    if not paths:
        return (f"The run folder holds no cells.spice, so the netlist is known "
                f"only from the netlist column of values.csv: {labels}.")
    schematic -= extracted
    words = []
    if extracted:
        words.append(", ".join(sorted(extracted)) + " extracted")
    if schematic:
        words.append(", ".join(sorted(schematic)) + " as schematics")
    return (f"Its benches simulated {' and '.join(words)}, and the netlist "
            f"column of values.csv reads {labels}.")


def render(config, run_folder, run, values, schematic=None,
           schematic_folder=None, schematic_run=None, date=None):
    date = date or datetime.date.today().isoformat()
    source = Path(run_folder) / "spec" / "values.csv"
    comment = textwrap.wrap(
        f"Generated by {GENERATOR} on {date} from {source} ({run}). "
        f"Run it again rather than editing this file.", 76)
    lines = [".. " + comment[0]] + ["   " + line for line in comment[1:]]

    # say where the figures come from
    paragraphs = [
        f"This table is generated by ``{GENERATOR}`` from the values of run "
        f"{run} (``{run_folder}``). {netlists(run_folder, values)}",
        "Each corner column gives the worst figure at that corner, over "
        "both port capacitances where the row has both, and Typical gives "
        "the typical corner with each deck's own port capacitance. A dash "
        "marks a corner that the row does not cover, and a row with "
        "mismatch samples is judged on those samples alone.",
    ]
    if schematic is not None:
        paragraphs.append(
            f"The schematic column is the worst figure of run "
            f"{schematic_run} (``{schematic_folder}``), in which every block "
            f"is simulated from its schematic. It reads \"not run\" for the "
            f"rows that run left out.")
    for paragraph in paragraphs:
        lines += [""] + textwrap.wrap(paragraph, 79, break_on_hyphens=False,
                                      break_long_words=False)
    lines.append("")

    # one table for each group of rows
    for group, title in (("specification", "Rows of the specification"),
                         ("project", "Rows of the project")):
        rows = [row for row in config.rows if row.group == group]
        if not rows:
            continue
        lines += [title, "-" * len(title), ""]
        lines += table(rows, config, values, schematic)
        lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog=GENERATOR,
        description="Write the datasheet's characteristics table from a "
                    "signoff run's spec/values.csv.")
    parser.add_argument("run_folder", help="the run folder, e.g. build/signoff/zamterm")
    parser.add_argument("--run", required=True,
                        help='how the run was made, with its date, e.g. '
                             '"A: signoff run signoff/zamterm.toml, 2026-12-23"')
    parser.add_argument("--schematic", help="run folder of a schematic-only run")
    parser.add_argument("--schematic-run", help="how that run was made, with its date")
    parser.add_argument("--config", default=str(CONFIG))
    parser.add_argument("--out", default=str(OUTPUT))
    args = parser.parse_args(argv)
    if args.schematic and not args.schematic_run:
        parser.error("--schematic needs --schematic-run")

    try:
        config = Config(args.config)
        print(f"read {len(config.rows)} rows and {len(config.corners)} corners "
              f"from {args.config}")
        values = read_values(Path(args.run_folder) / "spec" / "values.csv", config)
        print(f"read {len(values)} figures of run {args.run}")
        schematic = None
        if args.schematic:
            schematic = read_values(Path(args.schematic) / "spec" / "values.csv",
                                    config)
            print(f"read {len(schematic)} figures of run {args.schematic_run}")
        text = render(config, args.run_folder, args.run, values, schematic,
                      args.schematic, args.schematic_run)
    except MeasureError as error:
        print(f"datasheet failed: {error}", file=sys.stderr)
        return 1

    Path(args.out).write_text(text)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
