# ============================================================================
# datasheet_run.py            A signoff run as the datasheet reads it
# ============================================================================
"""The configurations and a named signoff run folder, for the datasheet.

Each configuration's folder gives spec/values.csv (the figures), spec/table.md
and report.json (signoff's own status and worst figure of every row), and the
benches' command logs under spec/BENCH/CORNER/command.log.
"""
import csv
import io
import json
import math
import re
import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bench_times  # noqa: E402
import crossings_table  # noqa: E402
import spice  # noqa: E402

ROOT          = Path(__file__).resolve().parent.parent
CONFIGS       = (ROOT / "signoff" / "belq.toml", ROOT / "signoff" / "ring_core.toml")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER  = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
WHERE         = re.compile(r"^(?P<corner>[A-Za-z]\w*)"
                           r"(?:, (?P<statistic>\w+) of (?P<count>\d+) samples| sample (?P<sample>\d+))?$")
ITEM_PLACE    = re.compile(r"\((?P<limit>[^()]*)\) at (?P<where>[^;]+)")
ITEM_RANGE    = re.compile(r"; \d+ values from (?P<least>\S+) to (?P<greatest>\S+)$")
SAMPLED_BENCH = "phases"
BENCH_CONFIG  = "belq"


class DatasheetError(RuntimeError):
    pass


def read_text(path, what):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"no {what}: {error}") from None


# ----------------------------------------------------------------------------
# Configurations
# ----------------------------------------------------------------------------
def configuration(path):
    """{"name", "corners", "rows", "benches"} of a configuration with the
    files it includes, rows in signoff's order. A row from a file other than
    a .limits.toml is a project row."""
    corners, rows, benches = [], {}, {}
    try:
        files = crossings_table.config_files(path)
    except crossings_table.CrossingsError as error:
        raise DatasheetError(str(error)) from None
    for file, data in files:
        corners.extend(c["name"] for c in data.get("corner", []))
        for row in data.get("spec", []):
            if row.get("name") in rows:
                raise DatasheetError(f"{file}: row {row.get('name')} defined twice")
            if "figure" not in row or "." not in row["figure"]:
                raise DatasheetError(f"{file}: row {row.get('name')} without a bench figure")
            rows[row["name"]] = dict(row, project=not file.name.endswith(".limits.toml"))
        benches.update({bench["name"]: bench for bench in data.get("bench", [])})
    data = files[-1][1]
    if "name" not in data:
        raise DatasheetError(f"{path}: no name")
    if not corners:
        raise DatasheetError(f"{path}: no corners")
    return {"name": data["name"], "corners": corners, "rows": rows, "benches": benches}


def combined(configs):
    corners = configs[0]["corners"]
    rows, benches = {}, {}
    for config in configs:
        if config["corners"] != corners:
            raise DatasheetError(f"configuration {config['name']} has corners {config['corners']}, not {corners}")
        for name, row in config["rows"].items():
            if name in rows:
                raise DatasheetError(f"row {name} is in two configurations")
            rows[name] = dict(row, config=config["name"])
        for name, bench in config["benches"].items():
            benches.setdefault(name, bench)
    return corners, rows, benches


# ----------------------------------------------------------------------------
# Values file
# ----------------------------------------------------------------------------
def check_record(path, name, record):
    for corner, values in record["values"].items():
        if record["kind"] == "statistic":
            if len(values) != 2:
                raise DatasheetError(f"{path}: {name} at {corner} has {len(values)} bounds, not two")
            record["values"][corner] = sorted(values)
    if record["kind"] == "sample":
        counts = {len(samples) for samples in record["samples"].values()}
        numbered = all(samples == set(range(1, len(samples) + 1)) for samples in record["samples"].values())
        if len(counts) != 1 or not numbered:
            raise DatasheetError(f"{path}: samples of {name} are not numbered 1 to N at every corner")
        record["count"] = counts.pop()


def read_values(path, corners):
    """{row: {"unit", "netlist", "kind", "values": {corner: [value]}, "count"}}.
    A row over samples has a count: two lines a corner for a statistic (its
    bounds) or one line a sample."""
    text = read_text(path, "values file")
    try:
        lines = list(csv.reader(io.StringIO(text)))
    except csv.Error as error:
        raise DatasheetError(f"{path}: {error}") from None
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: header {lines[0] if lines else 'missing'}, not {VALUES_HEADER}")
    records = {}
    for number, cells in enumerate(lines[1:], start=2):
        at = f"{path}, line {number}"
        if len(cells) != len(VALUES_HEADER):
            raise DatasheetError(f"{at}: {len(cells)} fields, not {len(VALUES_HEADER)}: '{','.join(cells)}'")
        name, where, value_text, unit, netlist = cells
        match = WHERE.match(where)
        if not name or not match:
            raise DatasheetError(f"{at}: unreadable row '{','.join(cells)}'")
        try:
            value = float(value_text)
        except ValueError:
            raise DatasheetError(f"{at}: value '{value_text}' of {name} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{at}: value '{value_text}' of {name} is not finite")
        corner = match["corner"]
        if corner not in corners:
            raise DatasheetError(f"{at}: corner '{corner}' of {name} is not one of {corners}")
        kind = "statistic" if match["statistic"] else "sample" if match["sample"] else "single"
        record = records.setdefault(name, {"unit": unit, "netlist": netlist, "kind": kind, "values": {},
                                           "count": None, "samples": {}})
        for field, got in (("unit", unit), ("netlist", netlist), ("kind", kind)):
            if record[field] != got:
                raise DatasheetError(f"{at}: {field} '{got}' of {name}, not '{record[field]}' as above")
        record["values"].setdefault(corner, []).append(value)
        if kind == "statistic":
            count = int(match["count"])
            if record["count"] not in (None, count):
                raise DatasheetError(f"{at}: {name} over {count} samples, not {record['count']}")
            record["count"] = count
            if len(record["values"][corner]) > 2:
                raise DatasheetError(f"{at}: more than two bounds of {name} at {corner}")
        elif kind == "sample":
            samples = record["samples"].setdefault(corner, set())
            if int(match["sample"]) in samples:
                raise DatasheetError(f"{at}: sample {match['sample']} of {name} at {corner} twice")
            samples.add(int(match["sample"]))
        elif len(record["values"][corner]) > 1:
            raise DatasheetError(f"{at}: {name} at {corner} twice")
    if not records:
        raise DatasheetError(f"{path}: no rows")
    for name, record in records.items():
        check_record(path, name, record)
    return records


# ----------------------------------------------------------------------------
# Signoff's table and report
# ----------------------------------------------------------------------------
def read_spec_table(path):
    """The lines of a spec/table.md as dicts keyed by TABLE_HEADER's words in
    lower case, with the line's number."""
    text = read_text(path, "spec table")
    lines = text.splitlines()
    if len(lines) < 2 or split_cells(lines[0]) != TABLE_HEADER or lines[1] != "|---" * len(TABLE_HEADER) + "|":
        raise DatasheetError(f"{path}: no table with the columns {', '.join(TABLE_HEADER)}")
    found = []
    for number, line in enumerate(lines[2:], start=3):
        cells = split_cells(line)
        if cells is None or len(cells) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}, line {number}: unreadable line '{line}'")
        entry = dict(zip((word.lower() for word in TABLE_HEADER), cells), line=number)
        entry["row"] = entry["row"].replace(r"\|", "|")
        if not entry["row"] or not entry["status"]:
            raise DatasheetError(f"{path}, line {number}: no row text or no status")
        found.append(entry)
    if not found:
        raise DatasheetError(f"{path}: no lines")
    return found


def split_cells(line):
    """The stripped cells of a Markdown table line, or None. A '|' escaped as
    '\\|' stays inside its cell."""
    if not line.startswith("|") or not line.endswith("|") or len(line) < 2:
        return None
    return [cell.strip() for cell in re.split(r"(?<!\\)\|", line[1:-1])]


def read_report(path):
    """(verdict, {item name: item}) of a report.json's verdict and
    checks.spec.items."""
    text = read_text(path, "report")
    try:
        report = json.loads(text)
        verdict, items = report["verdict"], report["checks"]["spec"]["items"]
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    except (KeyError, TypeError):
        raise DatasheetError(f"{path}: no verdict or no checks.spec.items") from None
    if not isinstance(verdict, str) or not verdict:
        raise DatasheetError(f"{path}: verdict '{verdict}'")
    if not isinstance(items, list) or any(not isinstance(item, dict) or not {"name", "status", "text"} <= set(item)
                                          for item in items):
        raise DatasheetError(f"{path}: checks.spec.items is not a list of items with name, status and text")
    return verdict, {item["name"]: item for item in items}


def place_by_item(path, name, item, pool, taken=()):
    """The line of pool whose limit and place are those of the row's report
    item ('... (at least 840) at ss; ...'). Lines that fit and read alike
    in every cell are taken in turn, since either is the row's."""
    if not pool:
        raise DatasheetError(f"{path}: no line of row {name}")
    match = ITEM_PLACE.search(str(item["text"])) if item else None
    if not match:
        raise DatasheetError(f"{path}: row {name} has no line of its own text and no report item to place it by")
    found = [entry for entry in pool if entry["limit"] == match["limit"] and entry["where"] == match["where"]]
    if len(found) > 1:
        # an item over several values gives their range, one of a single value none
        spread = ITEM_RANGE.search(str(item["text"]))
        found = [entry for entry in found
                 if (spread and (entry["least"], entry["greatest"]) == (spread["least"], spread["greatest"]))
                 or (not spread and entry["least"] == entry["greatest"] == entry["worst"])]
    free = [entry for entry in found if entry["line"] not in taken]
    alike = len({tuple(sorted((k, str(v)) for k, v in entry.items() if k != "line")) for entry in free}) == 1
    if len(found) != 1 and not (free and alike):
        raise DatasheetError(f"{path}: {len(found)} lines fit row {name}'s report item '{item['text']}', not one")
    return free[0] if free else found[0]


def match_table(path, rows, entries, items):
    """{row: its line of table.md}. A line is the row's by signoff's about
    text. Rows that share their about text, and a row whose text the table
    lacks (a run made before the text changed), are placed by their item of
    report.json among the lines of that text or of no row's text."""
    texts = {name: spec.get("about") or name for name, spec in rows.items()}
    sharing = {text for text in texts.values() if list(texts.values()).count(text) > 1}
    strays = [entry for entry in entries if entry["row"] not in texts.values()]
    matched = {}
    for name, text in texts.items():
        candidates = [entry for entry in entries if entry["row"] == text]
        if len(candidates) == 1 and text not in sharing:
            matched[name] = candidates[0]
        else:
            taken = {entry["line"] for entry in matched.values()}
            matched[name] = place_by_item(path, name, items.get(name), candidates or strays, taken)
    lines = [entry["line"] for entry in matched.values()]
    twice = sorted({line for line in lines if lines.count(line) > 1})
    if twice:
        raise DatasheetError(f"{path}: line {', '.join(map(str, twice))} taken by two rows")
    left = [entry for entry in entries if entry["line"] not in lines]
    if left:
        raise DatasheetError(f"{path}, line {left[0]['line']}: '{left[0]['row']}' is no row of the configuration")
    return matched


# ----------------------------------------------------------------------------
# The run
# ----------------------------------------------------------------------------
def log_figures(path, what):
    text = read_text(path, what)
    try:
        return spice.parse_figures(text)
    except spice.SimulationError as error:
        raise DatasheetError(f"{path}: {error}") from None


class Run:
    """A signoff run's folder: every configuration's values, signoff's
    lines and verdict, and the benches' command logs."""

    def __init__(self, folder, configs):
        self.folder = Path(folder)
        if not self.folder.is_dir():
            raise DatasheetError(f"{self.folder}: no run folder")
        self.corners, self.rows, self.benches = combined(configs)
        self.values, self.signoff, self.verdicts, self.logs = {}, {}, {}, {}
        for config in configs:
            self.read_config(config)
        for name, record in self.values.items():
            unit = self.rows[name].get("unit", "")
            if record["unit"] != unit:
                raise DatasheetError(f"row {name}: unit '{record['unit']}' in the run, '{unit}' in the configuration")
            for corner in self.corners:
                if corner in record["values"] and not self.judged(name, corner):
                    raise DatasheetError(f"row {name} has a figure at {corner}, which it does not judge")
                if self.judged(name, corner) and corner not in record["values"]:
                    raise DatasheetError(f"row {name} has no figure at {corner}")

    def read_config(self, config):
        name, spec = config["name"], self.folder / config["name"] / "spec"
        values = read_values(spec / "values.csv", self.corners)
        for row in values:
            if row not in config["rows"]:
                raise DatasheetError(f"{name}/spec/values.csv: row {row} is not in the configuration {name}")
        missing = [row for row in config["rows"] if row not in values]
        if missing:
            raise DatasheetError(f"{name}/spec/values.csv: no figure of row {', '.join(missing)}")
        self.values.update(values)
        verdict, items = read_report(self.folder / name / "report.json")
        self.verdicts[name] = verdict
        self.signoff.update(match_table(spec / "table.md", config["rows"], read_spec_table(spec / "table.md"), items))

    def bench(self, row):
        return self.rows[row]["figure"].split(".")[0]

    def no_corners(self, bench):
        return bool(self.benches.get(bench, {}).get("no_corners"))

    def judged(self, row, corner):
        """Whether the configuration holds the row at corner. A bench
        without corners runs once, in the first corner's folder."""
        spec = self.rows[row]
        if self.no_corners(self.bench(row)):
            return corner == self.corners[0] and corner in spec.get("corners", self.corners)
        return corner in spec.get("corners", self.corners)

    def log(self, bench, folder, config=BENCH_CONFIG):
        key = (config, bench, folder)
        if key not in self.logs:
            path = self.folder / config / "spec" / bench / folder / "command.log"
            self.logs[key] = (path, log_figures(path, f"command log of {bench} at {folder}"))
        return self.logs[key][1]

    def has_figure(self, bench, folder, name, config=BENCH_CONFIG):
        return name in self.log(bench, folder, config)

    def figure(self, bench, folder, name, config=BENCH_CONFIG):
        figures = self.log(bench, folder, config)
        if name not in figures:
            raise DatasheetError(f"{self.logs[(config, bench, folder)][0]}: no figure {name}")
        return figures[name]

    def samples(self):
        """The mismatch sample count, the same for every sampled row and the
        number of the sampled bench's folders at each corner."""
        counts = {record["count"] for record in self.values.values() if record["count"] is not None}
        if len(counts) != 1:
            raise DatasheetError(f"the run's sampled rows have {len(counts)} sample counts: {sorted(counts)}")
        count = counts.pop()
        folders = self.sample_folders()
        for corner in self.corners:
            if len(folders.get(corner, [])) != count:
                raise DatasheetError(f"{SAMPLED_BENCH} has {len(folders.get(corner, []))} sample folders at "
                                     f"{corner}, and its rows {count} samples")
        return count

    def sample_folders(self):
        spec = self.folder / BENCH_CONFIG / "spec" / SAMPLED_BENCH
        folders = {}
        if spec.is_dir():
            for folder in sorted(p.name for p in spec.iterdir() if p.is_dir()):
                corner = bench_times.corner_of(folder)
                if corner != folder:
                    folders.setdefault(corner, []).append(folder)
        return folders

    def sampled(self, figure, corner):
        """(mean - 3 sigma, mean + 3 sigma) of a log figure over the sampled
        bench's samples at corner, for the figures that no row holds."""
        values = [self.figure(SAMPLED_BENCH, folder, figure) for folder in self.sample_folders().get(corner, [])]
        if len(values) < 2:
            raise DatasheetError(f"{SAMPLED_BENCH} at {corner}: {len(values)} samples of {figure}, at least two needed")
        mean, sigma = statistics.mean(values), statistics.stdev(values)
        return [mean - 3 * sigma, mean + 3 * sigma]
