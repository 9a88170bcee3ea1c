#!/usr/bin/env python3
# ============================================================================
# datasheet_tables.py         The datasheet's and README's tables from a run
# ============================================================================
"""Writes the tables of doc/datasheet.rst and README.md from a signoff run.

The run is a folder such as build/signoff, with one folder for each
sign-off configuration (belq, ring_core). The rows come from each
configuration's spec/values.csv, their limits from the configurations in
signoff/, and the figures without a row (power by block, the flow's cells,
area and time, the phases bench's differential figures, CPU minutes) from
the benches' command logs under spec/BENCH/CORNER/command.log. Each table
stands in its document between two marker comments, and only the text
between them is replaced.

Every row of the run must have a line in ELECTRICAL, and every row named
there must be in the run. A missing or unreadable file, an unparsed line or
a missing figure is an error, and nothing is written.
"""
import argparse
import csv
import decimal
import io
import json
import math
import re
import statistics
import string
import sys
import textwrap
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bench_times  # noqa: E402
import crossings_table  # noqa: E402
import spice  # noqa: E402

ROOT     = Path(__file__).resolve().parent.parent
CONFIGS  = (ROOT / "signoff" / "belq.toml", ROOT / "signoff" / "ring_core.toml")
SCRIPT   = "scripts/datasheet_tables.py"
HEADER   = ["row", "where", "value", "unit", "netlist"]
WHERE    = re.compile(r"^(?P<corner>[A-Za-z]\w*)"
                      r"(?:, (?P<statistic>\w+) of (?P<count>\d+) samples| sample (?P<sample>\d+))?$")
SAMPLED_BENCH = "phases"
BENCH_CONFIG  = "belq"     # the configuration whose benches' command logs the tables read


class DatasheetError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# What each table holds
# ----------------------------------------------------------------------------
# Each form of a bench: (bench, run text, {netlist column of values.csv:
# netlist text}). {samples} in a run text is the run's mismatch sample count.
FORMS = {
    "vco":        ("vco", "vco bench", {"schematic": "extracted ring core, other blocks schematic"}),
    "ring":       ("ring", "ring bench", {"layout": "extracted ring core"}),
    "phases":     ("phases", "phases bench, {samples} mismatch samples",
                   {"schematic": "extracted ring core, other blocks schematic"}),
    "settling":   ("loop", "loop bench, settling run",
                   {"schematic": "schematics with an oscillator fitted to the extracted ring"}),
    "transistor": ("loop", "loop bench, whole transistor loop",
                   {"schematic": "extracted ring core, other blocks schematic"}),
    "step":       ("loop", "loop bench, whole transistor loop against the model",
                   {"schematic": "extracted ring core, other blocks schematic; model"}),
    "lms":        ("loop", "loop bench, settling form with dither and LMS",
                   {"schematic": "schematics with an oscillator fitted to the extracted ring"}),
    "spur":       ("loop", "loop bench, settling run, vi and vp ripple at 50 MHz times Kv",
                   {"schematic": "schematics; Kv fitted on the extracted ring"}),
    "model":      ("model", "model bench", {"schematic": "model fitted at the corner"}),
    "jitter":     ("model", "model bench, from simulated sensitivities and device noise",
                   {"schematic": "noise of the extracted ring core and schematic blocks, model loop"}),
    "cold start": ("model", "model bench, cold starts on the corner band table", {"schematic": "model with the RTL"}),
    "logic":      ("logic", "logic bench", {"configured": "model with the RTL"}),
    "reset":      ("logic", "Icarus reset test", {"configured": "RTL"}),
    "flow":       ("flow", "OpenROAD flow", {"configured": "routed netlist with parasitics"}),
    "route":      ("flow", "OpenROAD flow", {"configured": "routed database"}),
}


@dataclass(frozen=True)
class Line:
    """One line of the electrical table.

    rows: the spec rows it shows, or () for a figure of the sampled bench
    without a row (figure, mean and 3 sigma over the samples). merge, for
    two rows: "same" shows their one figure, "each" both, "verdict" each
    row's met or missed. unjudged "log" takes the figure at a corner that
    the row does not judge from the bench's log. count names a log figure
    shown after the value as "of N"."""
    rows: tuple
    parameter: str
    form: str
    digits: int
    merge: str = "same"
    figure: str = ""
    unit: str = ""
    unjudged: str = ""
    count: str = ""


ELECTRICAL = (
    Line(("range_low",), "Slowest band at vi = 0.5 V", "vco", 1),
    Line(("range_high",), "Fastest band at vi = 1.2 V", "vco", 1),
    Line(("band_overlap",), "Overlap of adjacent bands, worst pair", "vco", 1),
    Line(("vco_start_state",), "Band frequency after two start states, 100 ns", "vco", 3),
    Line(("vco_switch_plate",), "Lowest plate of a closed band switch, top of vi in every band", "vco", 3),
    Line(("ring_range_high",), "Ring core alone, band 15 at vi = 1.2 V, four balanced output buffers", "ring", 1),
    Line(("ring_range_margin",), "Same, slow corner margin", "ring", 1),
    Line(("quadrature",), "Quadrature error at 800 MHz, mean and 3 sigma", "phases", 1),
    Line(("duty_cycle",), "Duty cycle at 800 MHz, every output and sample", "phases", 1),
    Line((), "Differential quadrature error, CK_t/CK_c crossing to DQS_t/DQS_c crossing less a quarter "
         "period, mean and 3 sigma", "phases", 1, figure="diff_quad_error_ps", unit="ps"),
    Line((), "CK crossing offset, CK_c fall less CK_t rise, mean and 3 sigma", "phases", 1, figure="ck_cross_ps",
         unit="ps"),
    Line(("lock_typical", "lock_corners"), "Lock residual, peak to peak over the last 16 cycles", "settling", 2),
    Line(("static_phase",), "Static phase error", "settling", 2),
    Line(("divider_count",), "Count error", "transistor", 0),
    Line(("phase_order",), "Output edges out of order after lock", "transistor", 0),
    Line(("runt_free",), "Runt pulses after lock", "transistor", 0),
    Line(("power",), "Power at 800 MHz, outputs on their loads, logic not included", "transistor", 2,
         unjudged="log"),
    Line(("model_agreement",), "Step response, RMS difference over ten cycles", "step", 2),
    Line(("model_step_time",), "Step response, 37% time ratio", "step", 2),
    Line(("loop_frequency_error",), "Ring frequency error at the start of the whole run", "transistor", 0),
    Line(("lms_sign_transistor",), "LMS windows that miss a step toward the null", "lms", 0),
    Line(("ref_spur",), "Reference spur at f_out +- 50 MHz, dither off", "spur", 1),
    Line(("bandwidth_n8",), "Bandwidth after trim, N = 8, every band the search can take", "model", 3),
    Line(("bandwidth_n16",), "Bandwidth after trim, N = 16, every band the search can take", "model", 3),
    Line(("bandwidth_n8_tight", "bandwidth_n16_tight"), "Bandwidth within 10% of 2 MHz", "model", 3,
         merge="verdict"),
    Line(("model_null_n8", "model_null_n16"), "Calibration null crossings", "model", 0, merge="each"),
    Line(("jitter_n8",), "Random jitter 100 kHz to 25 MHz, N = 8, estimate", "jitter", 2),
    Line(("jitter_n16",), "Random jitter 100 kHz to 25 MHz, N = 16, estimate", "jitter", 2),
    Line(("lock_time",), "Reset release to lock, M = 4 to 8", "cold start", 2),
    Line(("model_corner_lock",), "Cold starts that never lock, M = 4 to 8", "cold start", 0),
    Line(("logic_bench",), "Failed logic bench cases", "logic", 0, count="cases"),
    Line(("logic_reset",), "Outputs unknown after reset", "reset", 0),
    Line(("flow_setup_slow",), "Setup slack, slow corner, 5% derate", "flow", 3),
    Line(("flow_hold_slow",), "Hold slack, slow corner, 5% derate", "flow", 3),
    Line(("flow_setup_fast",), "Setup slack, fast corner, 5% derate", "flow", 3),
    Line(("flow_hold_fast",), "Hold slack, fast corner, 5% derate", "flow", 3),
    Line(("flow_route",), "Violations left by the detailed router", "route", 0),
)
ELECTRICAL_WIDTHS = [20, 24, 12, 12, 12, 16, 22, 22]


@dataclass(frozen=True)
class Summary:
    """One line of the README's table. parts: ((template, rows, digits), ...),
    whose texts are joined by ", ". A template takes {worst} (the worst
    figure over the rows and corners), {worst_at} (the same, "at worst" when
    the figures differ), {range} (least to greatest), {worst_corner} (the
    figures of the corner that holds the worst one) and {logic_lock} (the
    flow's power in lock at its two corners). {samples} in the label is the
    run's mismatch sample count."""
    label: str
    parts: tuple
    section: str


SUMMARY = (
    Summary("Output range", (("slowest band {worst_at}", ("range_low",), 1),
                             ("fastest {worst_at}", ("range_high",), 1)), "5"),
    Summary("Band overlap", (("{worst_at}", ("band_overlap",), 1),), "5"),
    Summary("Quadrature, mean and 3 sigma of {samples} samples, extracted ring",
            (("{worst_corner}", ("quadrature",), 1),), "5"),
    Summary("Duty cycle, every output and sample", (("{range}", ("duty_cycle",), 1),), "5"),
    Summary("Static phase error", (("{range}", ("static_phase",), 1),), "5"),
    Summary("Lock residual", (("{worst_at}", ("lock_typical", "lock_corners"), 2),), "5"),
    Summary("Bandwidth after trim, N = 8 and 16", (("{range}", ("bandwidth_n8", "bandwidth_n16"), 2),), "5"),
    Summary("Random jitter estimate, N = 8 and 16", (("{worst_at}", ("jitter_n8", "jitter_n16"), 2),), "5"),
    Summary("Reset to lock, M = 4 to 8", (("{worst_at}", ("lock_time",), 2),), "4.1, 5"),
    Summary("Power at 800 MHz, tt", (("{worst} analog", ("power",), 2), ("{logic_lock} logic in lock", (), 2)),
            "5, 7"),
    Summary("Reference spur, dither off (stretch)", (("{worst_at}", ("ref_spur",), 1),), "5"),
    Summary("Model and transistor step responses", (("{worst_at}", ("model_agreement",), 2),), "5"),
    Summary("Logic flow: setup and hold slack, router violations",
            (("{worst} least slack", ("flow_setup_slow", "flow_hold_slow", "flow_setup_fast", "flow_hold_fast"), 3),
             ("{worst} violations", ("flow_route",), 0)), "8"),
)

# Power of each block group: (label, loop bench figure, digits, budget at tt in mW or None)
POWER_BLOCKS = (
    ("Ring core and its control", "power_ring_mw", 3, 3.5),
    ("Output buffers on their loads", "power_outbuf_mw", 3, 4.0),
    ("Prescaler and counter", "power_divider_mw", 3, 1.5),
    ("Reference buffer, PFD and sampler", "power_reference_mw", 3, 0.5),
    ("Pumps, bias and buffer amplifier", "power_pumps_mw", 3, 0.7),
    ("Buffers of the logic outputs", "power_buffers_mw", 5, None),
)
POWER_SUM    = ("Analog blocks, the sum (row power)", "power_mw", 3)
POWER_LOGIC  = ("Logic in lock at 50 MHz, from the flow report", 2, 1.0)
POWER_TREE   = ("Clock-tree input models, outside the IP", "power_tree_mw", 3)
POWER_BENCH  = "loop"
# The flow's Liberty corners beside the sign-off corners: {corner: (flow figure, name)}
LOGIC_CORNERS = {"ss": ("power_lock_slow_mw", "slow Liberty corner"), "ff": ("power_lock_mw", "fast Liberty corner")}

# Figures of the flow bench's log: (label, ((figure, digits, unit), ...), joiner)
FLOW_FIGURES = (
    ("Cells, without tap and fill cells", (("cells", 0, ""),), ", "),
    ("Cell area, without tap and fill cells", (("area_um2", 0, "um2"),), ", "),
    ("Setup and hold slack, slow corner (ss, 100 C, 1.60 V)",
     (("setup_slack_slow_ns", 3, "ns"), ("hold_slack_slow_ns", 3, "ns")), ", "),
    ("Setup and hold slack, fast corner (ff, -40 C, 1.95 V)",
     (("setup_slack_fast_ns", 3, "ns"), ("hold_slack_fast_ns", 3, "ns")), ", "),
    ("Detailed router violations", (("route_violations", 0, ""),), ", "),
    ("Power in lock (both clocks at 50 MHz), slow and fast corners",
     (("power_lock_slow_mw", 2, "mW"), ("power_lock_mw", 2, "mW")), ", "),
    ("Power at the clocks of the constraints (feedback at 250 MHz), slow and fast corners",
     (("power_slow_mw", 2, "mW"), ("power_mw", 2, "mW")), ", "),
    ("CPU and wall time", (("cpu_minutes", 2, "CPU minutes"), ("wall_minutes", 2, "minutes of wall time")), ", "),
)
FLOW_BENCH = "flow"
FLOW_WIDTHS = [56, 50]

# CPU minutes of the plan: {bench: (budget, unit of the budget: "" for the
# bench's one run, "corner" or "sample")}, and the benches in all.
BUDGETS = {"flow": (10, ""), "logic": (1, ""), "loop": (20, "corner"), "model": (7, "corner"),
           "phases": (0.5, "sample"), "vco": (3, "corner")}
BUDGET_ALL = 130


# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------
def read_text(path, what):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"no {what}: {error}") from None


def read_toml(path):
    try:
        return crossings_table.read_toml(path)
    except crossings_table.CrossingsError as error:
        raise DatasheetError(str(error)) from None


def configuration(path):
    """{"name", "corners": [names], "rows": {name: spec}, "benches": {name:
    bench}} of one sign-off configuration with the files it includes. A row
    from a file other than a .limits.toml is a project row."""
    corners, rows, benches, seen = [], {}, {}, set()

    def load(file):
        file = (ROOT / file).resolve() if not Path(file).is_absolute() else Path(file)
        if file in seen:
            raise DatasheetError(f"{file}: included twice")
        seen.add(file)
        data = read_toml(file)
        include = data.get("include", [])
        for child in [include] if isinstance(include, str) else include:
            load(child)
        corners.extend(c["name"] for c in data.get("corner", []))
        for row in data.get("spec", []):
            if row.get("name") in rows:
                raise DatasheetError(f"{file}: row {row.get('name')} defined twice")
            if "figure" not in row or "." not in row["figure"]:
                raise DatasheetError(f"{file}: row {row.get('name')} without a bench figure")
            rows[row["name"]] = dict(row, project=not file.name.endswith(".limits.toml"))
        benches.update({bench["name"]: bench for bench in data.get("bench", [])})
        return data

    data = load(path)
    if "name" not in data:
        raise DatasheetError(f"{path}: no name")
    if not corners:
        raise DatasheetError(f"{path}: no corners")
    return {"name": data["name"], "corners": corners, "rows": rows, "benches": benches}


def combined(configs):
    """Corners, rows (each with its configuration's name) and benches of the
    configurations together."""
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
# The run
# ----------------------------------------------------------------------------
def read_values(path, corners):
    """{row: {"unit", "netlist", "values": {corner: [value]}, "count"}} of a
    values.csv. A row judged over samples has a count (its sample count): two
    lines a corner for a statistic (least and greatest bound) or one line a
    sample."""
    text = read_text(path, "values file")
    try:
        lines = list(csv.reader(io.StringIO(text)))
    except csv.Error as error:
        raise DatasheetError(f"{path}: {error}") from None
    if not lines or lines[0] != HEADER:
        raise DatasheetError(f"{path}: header {lines[0] if lines else 'missing'}, not {HEADER}")
    records = {}
    for number, cells in enumerate(lines[1:], start=2):
        where_text = f"{path}, line {number}"
        if len(cells) != len(HEADER):
            raise DatasheetError(f"{where_text}: {len(cells)} fields, not {len(HEADER)}: '{','.join(cells)}'")
        name, where, value_text, unit, netlist = cells
        match = WHERE.match(where)
        if not name or not match:
            raise DatasheetError(f"{where_text}: unreadable row '{','.join(cells)}'")
        try:
            value = float(value_text)
        except ValueError:
            raise DatasheetError(f"{where_text}: value '{value_text}' of {name} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{where_text}: value '{value_text}' of {name} is not finite")
        corner = match["corner"]
        if corner not in corners:
            raise DatasheetError(f"{where_text}: corner '{corner}' of {name} is not one of {corners}")
        kind = "statistic" if match["statistic"] else "sample" if match["sample"] else "single"
        record = records.setdefault(name, {"unit": unit, "netlist": netlist, "kind": kind, "values": {},
                                           "count": None, "samples": {}})
        for field, got in (("unit", unit), ("netlist", netlist), ("kind", kind)):
            if record[field] != got:
                raise DatasheetError(f"{where_text}: {field} '{got}' of {name}, not '{record[field]}' as above")
        record["values"].setdefault(corner, []).append(value)
        if kind == "statistic":
            count = int(match["count"])
            if record["count"] not in (None, count):
                raise DatasheetError(f"{where_text}: {name} over {count} samples, not {record['count']}")
            record["count"] = count
            if len(record["values"][corner]) > 2:
                raise DatasheetError(f"{where_text}: more than two bounds of {name} at {corner}")
        elif kind == "sample":
            samples = record["samples"].setdefault(corner, set())
            if int(match["sample"]) in samples:
                raise DatasheetError(f"{where_text}: sample {match['sample']} of {name} at {corner} twice")
            samples.add(int(match["sample"]))
        elif len(record["values"][corner]) > 1:
            raise DatasheetError(f"{where_text}: {name} at {corner} twice")
    for name, record in records.items():
        for corner, values in record["values"].items():
            if record["kind"] == "statistic" and len(values) != 2:
                raise DatasheetError(f"{path}: {name} at {corner} has {len(values)} bounds, not two")
            if record["kind"] == "statistic":
                record["values"][corner] = sorted(values)
        if record["kind"] == "sample":
            counts = {len(samples) for samples in record["samples"].values()}
            numbered = all(samples == set(range(1, len(samples) + 1)) for samples in record["samples"].values())
            if len(counts) != 1 or not numbered:
                raise DatasheetError(f"{path}: samples of {name} are not numbered 1 to N at every corner")
            record["count"] = counts.pop()
    if not records:
        raise DatasheetError(f"{path}: no rows")
    return records


def log_figures(path, what):
    """The figures printed as 'name = number' in a command log."""
    text = read_text(path, what)
    try:
        return spice.parse_figures(text)
    except spice.SimulationError as error:
        raise DatasheetError(f"{path}: {error}") from None


class Run:
    """A signoff run's folder: values of every configuration and the
    benches' command logs."""

    def __init__(self, folder, configs):
        self.folder = Path(folder)
        if not self.folder.is_dir():
            raise DatasheetError(f"{self.folder}: no run folder")
        self.corners, self.rows, self.benches = combined(configs)
        self.values, self.verdicts, self.logs = {}, {}, {}
        for config in configs:
            values = read_values(self.folder / config["name"] / "spec" / "values.csv", self.corners)
            for name in values:
                if name not in config["rows"]:
                    raise DatasheetError(f"{config['name']}/spec/values.csv: row {name} is not in the "
                                         f"configuration {config['name']}")
            missing = [name for name in config["rows"] if name not in values]
            if missing:
                raise DatasheetError(f"{config['name']}/spec/values.csv: no figure of row {', '.join(missing)}")
            self.values.update(values)
            self.verdicts[config["name"]] = self.verdict(config["name"])
        for name, record in self.values.items():
            row = self.rows[name]
            unit = row.get("unit", "")
            if record["unit"] != unit:
                raise DatasheetError(f"row {name}: unit '{record['unit']}' in the run, '{unit}' in the configuration")
            judged = [c for c in self.corners if self.judged(name, c)]
            for corner in self.corners:
                if corner in record["values"] and corner not in judged:
                    raise DatasheetError(f"row {name} has a figure at {corner}, which it does not judge")
                if corner in judged and corner not in record["values"]:
                    raise DatasheetError(f"row {name} has no figure at {corner}")

    def verdict(self, config):
        path = self.folder / config / "report.json"
        try:
            verdict = json.loads(read_text(path, f"report of {config}"))["verdict"]
        except (json.JSONDecodeError, KeyError, TypeError):
            raise DatasheetError(f"{path}: no verdict") from None
        if not isinstance(verdict, str) or not verdict:
            raise DatasheetError(f"{path}: verdict '{verdict}'")
        return verdict

    def bench(self, row):
        return self.rows[row]["figure"].split(".")[0]

    def no_corners(self, bench):
        return bool(self.benches.get(bench, {}).get("no_corners"))

    def judged(self, row, corner):
        """Whether the row is judged at corner. A bench without corners runs
        once, in the first corner's folder."""
        spec = self.rows[row]
        if self.no_corners(self.bench(row)):
            return corner == self.corners[0] and corner in spec.get("corners", self.corners)
        return corner in spec.get("corners", self.corners)

    def log(self, bench, folder, config=BENCH_CONFIG):
        """Figures of the command log of bench in its folder CORNER or
        CORNER_sample_N."""
        key = (config, bench, folder)
        if key not in self.logs:
            path = self.folder / config / "spec" / bench / folder / "command.log"
            self.logs[key] = (path, log_figures(path, f"command log of {bench} at {folder}"))
        return self.logs[key][1]

    def figure(self, bench, folder, name, config=BENCH_CONFIG):
        figures = self.log(bench, folder, config)
        if name not in figures:
            path = self.logs[(config, bench, folder)][0]
            raise DatasheetError(f"{path}: no figure {name}")
        return figures[name]

    def samples(self):
        """The run's mismatch sample count, the same for every sampled row
        and the number of the sampled bench's folders at each corner."""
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
        """(mean - 3 sigma, mean + 3 sigma) of a figure over the sampled
        bench's samples at corner."""
        values = [self.figure(SAMPLED_BENCH, folder, figure) for folder in self.sample_folders().get(corner, [])]
        if len(values) < 2:
            raise DatasheetError(f"{SAMPLED_BENCH} at {corner}: {len(values)} samples of {figure}, at least two needed")
        mean, sigma = statistics.mean(values), statistics.stdev(values)
        return [mean - 3 * sigma, mean + 3 * sigma]

    def check_statistic(self):
        """The rows given as mean and 3 sigma must be what sampled() makes of
        their figure, so that the figures without a row are taken alike."""
        for name, record in self.values.items():
            if record["kind"] != "statistic":
                continue
            if self.rows[name].get("statistic", "3sigma") != "3sigma":
                raise DatasheetError(f"row {name}: statistic {self.rows[name]['statistic']}, not 3sigma")
            figure = self.rows[name]["figure"].split(".", 1)[1]
            for corner, bounds in record["values"].items():
                ours = self.sampled(figure, corner)
                if any(not math.isclose(a, b, rel_tol=1e-6, abs_tol=1e-9) for a, b in zip(ours, bounds)):
                    raise DatasheetError(f"row {name} at {corner}: bounds {bounds} in the run, {ours} as mean and "
                                         f"3 sigma of the samples' {figure}")


# ----------------------------------------------------------------------------
# Figures as text
# ----------------------------------------------------------------------------
def number_text(value, digits):
    """value to digits decimals, rounded half up from its shortest decimal
    form (3.855 to 3.86, as the log prints it), without a sign on zero."""
    rounded = decimal.Decimal(repr(float(value))).quantize(decimal.Decimal(1).scaleb(-digits), decimal.ROUND_HALF_UP)
    text = f"{rounded:f}"
    return text[1:] if re.fullmatch(r"-0\.?0*", text) else text


def with_unit(text, unit):
    if not unit:
        return text
    return f"{text}{unit}" if unit == "%" else f"{text} {unit}"


def figure_text(values, digits, unit):
    """One figure, or least to greatest of several that differ as written."""
    low, high = number_text(min(values), digits), number_text(max(values), digits)
    return with_unit(low if low == high else f"{low} to {high}", unit)


def inside(spec, value):
    return spec.get("min", -math.inf) <= value <= spec.get("max", math.inf)


def bound_text(spec):
    """A row's limits without their corners: 'at most 400 MHz', '47 to 53%',
    'within 10 ps', 'exactly 1', '0' for a count that must be none."""
    unit = spec.get("unit", "")

    def quantity(value):
        return f"{value:g}" if value == 0 else with_unit(f"{value:g}", unit)

    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        if low == high:
            return f"exactly {quantity(low)}"
        if low == -high:
            return f"within {quantity(high)}"
        return with_unit(f"{low:g} to {high:g}", unit)
    if high is not None:
        return "0" if high == 0 and not unit else f"at most {quantity(high)}"
    if low is not None:
        return f"at least {quantity(low)}"
    raise DatasheetError(f"row {spec['name']} has no limit")


def and_list(items):
    items = list(items)
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


# ----------------------------------------------------------------------------
# Section 5: every row at every corner
# ----------------------------------------------------------------------------
def check_mapping(run, lines):
    """Every row of the run in exactly one line, and every line's rows in the run."""
    named = [row for line in lines for row in line.rows]
    twice = sorted({row for row in named if named.count(row) > 1})
    if twice:
        raise DatasheetError(f"rows in more than one line of the table: {', '.join(twice)}")
    absent = [row for row in named if row not in run.values]
    if absent:
        raise DatasheetError(f"rows of the table that are not in the run: {', '.join(absent)}")
    unmapped = [row for row in run.values if row not in named]
    if unmapped:
        raise DatasheetError(f"rows of the run without a line in the table: {', '.join(unmapped)}")
    for line in lines:
        if line.form not in FORMS:
            raise DatasheetError(f"line '{line.parameter}': no form {line.form}")
        bench = FORMS[line.form][0]
        for row in line.rows:
            if run.bench(row) != bench:
                raise DatasheetError(f"row {row} is of bench {run.bench(row)}, and its line's form {line.form} "
                                     f"of bench {bench}")
        if not line.rows and not line.figure:
            raise DatasheetError(f"line '{line.parameter}' has neither rows nor a figure")
        if line.merge not in ("same", "each", "verdict"):
            raise DatasheetError(f"line '{line.parameter}': no merge {line.merge}")


def row_cell(run, line, row, corner):
    """One row's text at one corner, or None where the row is not judged."""
    spec, record = run.rows[row], run.values[row]
    if not run.judged(row, corner):
        return None
    values = record["values"][corner]
    if line.merge == "verdict":
        return "met" if all(inside(spec, v) for v in values) else "missed"
    text = figure_text(values, line.digits, record["unit"])
    if line.count:
        count = run.figure(run.bench(row), corner, line.count)
        text = f"{text} of {number_text(count, 0)}"
    return text if all(inside(spec, v) for v in values) else f"{text} (missed)"


def electrical_cell(run, line, corner):
    if not line.rows:
        return figure_text(run.sampled(line.figure, corner), line.digits, line.unit)
    bench = FORMS[line.form][0]
    if run.no_corners(bench) and corner != run.corners[0]:
        return "no corner"
    texts = [run_text for run_text in (row_cell(run, line, row, corner) for row in line.rows) if run_text is not None]
    if not texts:
        if line.unjudged == "log":
            row = line.rows[0]
            value = run.figure(bench, corner, run.rows[row]["figure"].split(".", 1)[1])
            return f"{figure_text([value], line.digits, run.values[row]['unit'])} (not judged)"
        return "not judged"
    if line.merge == "same":
        if len(set(texts)) != 1:
            raise DatasheetError(f"rows {', '.join(line.rows)} differ at {corner}: {', '.join(texts)}")
        return texts[0]
    return ", ".join(texts)


def limit_cell(run, line):
    if not line.rows:
        return "none"
    bench = FORMS[line.form][0]
    texts, bare = set(), set()
    for row in line.rows:
        spec = run.rows[row]
        corners = spec.get("corners", run.corners)
        clause = "" if run.no_corners(bench) or list(corners) == list(run.corners) else f" at {and_list(corners)}"
        texts.add(bound_text(spec) + clause)
        bare.add(bound_text(spec))
    if len(texts) == 1:
        text = texts.pop()
    elif len(bare) == 1:
        text = bare.pop()
    else:
        raise DatasheetError(f"rows {', '.join(line.rows)} of one line have different limits")
    plural = "s" if len(line.rows) > 1 else ""
    stretch = {bool(run.rows[row].get("stretch")) for row in line.rows}
    project = {run.rows[row]["project"] for row in line.rows}
    if len(stretch) != 1 or len(project) != 1:
        raise DatasheetError(f"rows {', '.join(line.rows)} of one line are not all stretch or all project rows")
    if stretch.pop():
        text += " (stretch)"
    elif project.pop():
        text += f" (project row{plural})"
    return text


def run_cells(run, line, samples):
    bench, run_text, netlists = FORMS[line.form]
    rows = line.rows or [row for row in run.values if run.bench(row) == bench]
    kinds = {run.values[row]["netlist"] for row in rows}
    if len(kinds) != 1:
        raise DatasheetError(f"line '{line.parameter}': netlists {sorted(kinds)} of bench {bench}")
    kind = kinds.pop()
    if kind not in netlists:
        raise DatasheetError(f"line '{line.parameter}': no netlist text for '{kind}' of form {line.form}")
    if "{samples}" in run_text:
        run_text = run_text.format(samples=samples)
    return run_text, netlists[kind]


def electrical_table(run, lines=ELECTRICAL):
    check_mapping(run, lines)
    samples = run.samples() if any("{samples}" in FORMS[line.form][1] for line in lines) else None
    if any(not line.rows for line in lines) or any(r["kind"] == "statistic" for r in run.values.values()):
        run.check_statistic()
    body = []
    for line in lines:
        run_text, netlist = run_cells(run, line, samples)
        body.append([", ".join(line.rows) if line.rows else "no row", line.parameter]
                    + [electrical_cell(run, line, corner) for corner in run.corners]
                    + [limit_cell(run, line), run_text, netlist])
    header = ["Row", "Parameter"] + run.corners + ["Limit", "Run", "Netlist"]
    return grid(header, body, ELECTRICAL_WIDTHS)


# ----------------------------------------------------------------------------
# Sections 7, 8 and 10.3 and the README
# ----------------------------------------------------------------------------
def power_table(run):
    rows = []
    for label, figure, digits, budget in POWER_BLOCKS:
        rows.append([label] + [number_text(run.figure(POWER_BENCH, c, figure), digits) for c in run.corners]
                    + [f"{budget:.1f}" if budget is not None else "none"])
    label, figure, digits = POWER_SUM
    sums = []
    for corner in run.corners:
        total = run.figure(POWER_BENCH, corner, figure)
        parts = sum(run.figure(POWER_BENCH, corner, item[1]) for item in POWER_BLOCKS)
        if not math.isclose(total, parts, rel_tol=1e-3):
            raise DatasheetError(f"{POWER_BENCH} at {corner}: {figure} {total} is not the sum of its blocks, "
                                 f"{parts:.6g}")
        sums.append(number_text(total, digits))
    rows.append([label] + sums + [f"{sum(b for *_, b in POWER_BLOCKS if b is not None):.1f}"])
    label, digits, budget = POWER_LOGIC
    logic = []
    for corner in run.corners:
        if corner in LOGIC_CORNERS:
            figure, name = LOGIC_CORNERS[corner]
            logic.append(f"{number_text(run.figure(FLOW_BENCH, run.corners[0], figure), digits)} ({name})")
        else:
            logic.append(f"no {corner} Liberty corner")
    rows.append([label] + logic + [f"{budget:.1f}"])
    label, figure, digits = POWER_TREE
    rows.append([label] + [number_text(run.figure(POWER_BENCH, c, figure), digits) for c in run.corners] + ["none"])
    return grid(["Block"] + [f"{c} (mW)" for c in run.corners] + ["Budget at tt (mW)"], rows)


def flow_table(run):
    corner = run.corners[0]
    for name, spec in run.rows.items():
        if run.bench(name) == FLOW_BENCH and name in run.values:
            figure = spec["figure"].split(".", 1)[1]
            logged, value = run.figure(FLOW_BENCH, corner, figure), run.values[name]["values"][corner][0]
            if not math.isclose(logged, value, rel_tol=1e-9, abs_tol=1e-12):
                raise DatasheetError(f"row {name} is {value} in the run's values and {figure} = {logged} in the "
                                     "flow's log")
    rows = []
    for label, figures, joiner in FLOW_FIGURES:
        rows.append([label, joiner.join(with_unit(number_text(run.figure(FLOW_BENCH, corner, figure), digits), unit)
                                        for figure, digits, unit in figures)])
    return grid(["Figure", "Value"], rows, FLOW_WIDTHS)


def budget_text(budget, unit):
    return f"{budget:g}" + (f" a {unit}" if unit else "")


def bench_times_table(run, budgets=BUDGETS, budget_all=BUDGET_ALL):
    samples = {}
    try:
        times = bench_times.bench_times(run.folder / BENCH_CONFIG / "spec", samples)
    except bench_times.TimesError as error:
        raise DatasheetError(str(error)) from None
    missing = [bench for bench in budgets if bench not in times]
    extra = [bench for bench in times if bench not in budgets]
    if missing or extra:
        raise DatasheetError(f"benches with a budget and no run: {missing}; benches run without a budget: {extra}")
    rows, corner_sums = [], dict.fromkeys(run.corners, 0.0)
    for bench, row in times.items():
        unknown = [c for c in row if c not in run.corners]
        if unknown:
            raise DatasheetError(f"bench {bench} ran at {', '.join(unknown)}, not a corner of the run")
        cells = []
        for corner in run.corners:
            if corner in row:
                count = samples.get(bench, {}).get(corner)
                cells.append(number_text(row[corner], 1) + (f" ({count} samples)" if count else ""))
                corner_sums[corner] += row[corner]
            elif run.no_corners(bench):
                cells.append("no corner")
            else:
                raise DatasheetError(f"bench {bench} has no CPU time at {corner}")
        rows.append([bench] + cells + [number_text(sum(row.values()), 1), budget_text(*budgets[bench])])
    total = sum(corner_sums.values())
    rows.append(["All benches"] + [number_text(corner_sums[c], 1) for c in run.corners]
                + [number_text(total, 1), f"{budget_all:g} in all"])
    return grid(["Bench"] + run.corners + ["All corners", "Budget"], rows)


def margin_of(spec, value):
    """How far value lies inside the row's limits, negative beyond them."""
    if "min" not in spec and "max" not in spec:
        raise DatasheetError(f"row {spec['name']} has no limit")
    return min(value - spec.get("min", -math.inf), spec.get("max", math.inf) - value)


def worst_value(spec, values):
    """The figure nearest the row's limits, or furthest beyond them: the
    greatest for a row with a maximum, the least for one with a minimum."""
    return min(values, key=lambda value: margin_of(spec, value))


def summary_part(run, template, rows, digits):
    fields = {field for _, field, _, _ in string.Formatter().parse(template) if field}
    unknown = fields - {"worst", "worst_at", "range", "worst_corner", "logic_lock"}
    if unknown:
        raise DatasheetError(f"summary template '{template}': no field {', '.join(sorted(unknown))}")
    judged = [(row, corner, value) for row in rows for corner in run.corners if run.judged(row, corner)
              for value in run.values[row]["values"][corner]]
    if rows and not judged:
        raise DatasheetError(f"rows {', '.join(rows)} have no figure")
    units = {run.values[row]["unit"] for row in rows}
    if len(units) > 1:
        raise DatasheetError(f"rows {', '.join(rows)} have units {sorted(units)}")
    unit = units.pop() if units else ""
    found = {}
    if fields & {"worst", "worst_at", "worst_corner"}:
        worst = []
        for name in rows:
            found_at = [(c, v) for r, c, v in judged if r == name]
            value = worst_value(run.rows[name], [v for _, v in found_at])
            worst.append((name, next(c for c, v in found_at if v == value), value))
        # over the rows, the one whose worst figure lies nearest its own limits
        row, corner, value = min(worst, key=lambda item: margin_of(run.rows[item[0]], item[2]))
        found["worst"] = with_unit(number_text(value, digits), unit)
        same = len({number_text(v, digits) for *_, v in judged}) == 1
        found["worst_at"] = found["worst"] + ("" if same else " at worst")
        found["worst_corner"] = f"{figure_text(run.values[row]['values'][corner], digits, unit)} at {corner}, " \
                                "the worst corner"
    if "range" in fields:
        found["range"] = figure_text([v for *_, v in judged], digits, unit)
    if "logic_lock" in fields:
        powers = [run.figure(FLOW_BENCH, run.corners[0], figure) for figure, _ in LOGIC_CORNERS.values()]
        found["logic_lock"] = figure_text(powers, digits, "mW")
    return template.format(**found)


def summary_table(run, lines=SUMMARY):
    named = {row for line in lines for _, rows, _ in line.parts for row in rows}
    absent = sorted(named - set(run.values))
    if absent:
        raise DatasheetError(f"rows of the README's table that are not in the run: {', '.join(absent)}")
    out = [f"| Row | Figure over {and_list(run.corners)} | Limit | Datasheet |", "|---|---|---|---|"]
    for line in lines:
        label = line.label.format(samples=run.samples()) if "{samples}" in line.label else line.label
        figures = ", ".join(summary_part(run, template, rows, digits) for template, rows, digits in line.parts)
        limits = list(dict.fromkeys(bound_text(run.rows[row]) for _, rows, _ in line.parts for row in rows))
        cells = [label, figures, ", ".join(limits) or "none", line.section]
        if any("|" in cell for cell in cells):
            raise DatasheetError(f"README line '{label}' has a '|' in a cell")
        out.append("| " + " | ".join(cells) + " |")
    return "\n".join(out)


# ----------------------------------------------------------------------------
# Grid tables and documents
# ----------------------------------------------------------------------------
def grid(header, rows, widths=None):
    """An RST grid table. Without widths it is crossings_table's grid, one
    line a row; with widths each cell is wrapped to its column's width (or
    its longest word), in the same form."""
    rows = [[str(cell) for cell in row] for row in rows]
    for row in [header] + rows:
        if len(row) != len(header):
            raise DatasheetError(f"table row {row} has {len(row)} cells, not {len(header)}")
        if any(not cell.strip() for cell in row):
            raise DatasheetError(f"table row {row} has an empty cell")
    if widths is None:
        return crossings_table.grid(header, rows)

    def wrap(cell, width):
        return textwrap.wrap(cell, width, break_long_words=False, break_on_hyphens=False) or [""]

    wrapped = [[wrap(cell, width) for cell, width in zip(row, widths)] for row in [header] + rows]
    widths = [max([width] + [len(text) for row in wrapped for text in row[k]]) for k, width in enumerate(widths)]

    def line(char):
        return "+" + "+".join(char * (w + 2) for w in widths) + "+"

    def cells(row):
        height = max(len(cell) for cell in row)
        return ["|" + "|".join(f" {(cell[k] if k < len(cell) else ''):<{w}} " for cell, w in zip(row, widths)) + "|"
                for k in range(height)]

    out = [line("-")] + cells(wrapped[0]) + [line("=")]
    for row in wrapped[1:]:
        out += cells(row) + [line("-")]
    return "\n".join(out)


def start_marker(style, run_name):
    text = f"generated by {SCRIPT} from {run_name}; rerun make datasheet rather than editing"
    return f".. {text}" if style == "rst" else f"<!-- {text} -->"


def end_marker(style, table):
    text = f"end of the {table} table generated by {SCRIPT}"
    return f".. {text}" if style == "rst" else f"<!-- {text} -->"


def marker_patterns(style):
    start = re.escape(start_marker(style, "RUN")).replace("RUN", "(.+)")
    end = re.escape(end_marker(style, "TABLE")).replace("TABLE", r"(\w+)")
    return re.compile(f"^{start}$"), re.compile(f"^{end}$")


def replace_tables(text, tables, run_name, style, where="document"):
    """The document with each table's block (its intro sentence and table)
    between its markers, the start marker naming the run. Everything outside
    the markers is kept byte for byte."""
    start, end = marker_patterns(style)
    lines = text.splitlines(keepends=True)
    out, found, open_at = [], [], None
    for number, line in enumerate(lines, start=1):
        bare = line.rstrip("\r\n")
        if start.match(bare):
            if open_at is not None:
                raise DatasheetError(f"{where}, line {number}: a start marker inside the one of line {open_at}")
            open_at = number
            out.append(start_marker(style, run_name) + "\n")
            continue
        match = end.match(bare)
        if match:
            table = match[1]
            if open_at is None:
                raise DatasheetError(f"{where}, line {number}: end marker of {table} without a start marker")
            if table not in tables:
                raise DatasheetError(f"{where}, line {number}: no table {table} for this document")
            if table in found:
                raise DatasheetError(f"{where}, line {number}: table {table} twice")
            found.append(table)
            out.append("\n" + tables[table].rstrip("\n") + "\n\n" + line)
            open_at = None
            continue
        if open_at is None:
            out.append(line)
    if open_at is not None:
        raise DatasheetError(f"{where}, line {open_at}: start marker without an end marker")
    missing = [table for table in tables if table not in found]
    if missing:
        raise DatasheetError(f"{where}: no markers for table {', '.join(missing)}")
    return "".join(out)


def check_run_name(run_name):
    if not run_name or not run_name.strip() or "\n" in run_name or "--" in run_name or run_name != run_name.strip():
        raise DatasheetError(f"run name '{run_name}' is empty, spans lines or holds '--'")


def verdict_text(run):
    return and_list(f"SIGNOFF {verdict} for {config}" for config, verdict in run.verdicts.items())


def datasheet_blocks(run, run_name, lines=ELECTRICAL):
    return {
        "electrical": f"The table gives every row at each corner in the {run_name}, from its spec/values.csv and "
                      f"the benches' command logs. Signoff ended {verdict_text(run)} in that run.\n\n"
                      + electrical_table(run, lines),
        "power": f"The table gives the power of each block group in the {run_name}, from the loop bench's "
                 "command log at each corner and the flow's.\n\n" + power_table(run),
        "flow": f"The table gives the routed figures of the {run_name}, from the flow bench's command log.\n\n"
                + flow_table(run),
        "bench_times": f"The table gives the CPU minutes of each bench at each corner in the {run_name}, from the "
                       "benches' own figures in their command logs, against the plan's budgets.\n\n"
                       + bench_times_table(run),
    }


def readme_blocks(run, run_name, lines=SUMMARY):
    return {"summary": f"The table gives the worst figure of the main rows over {and_list(run.corners)} in the "
                       f"{run_name}, and the datasheet section that holds them.\n\n" + summary_table(run, lines)}


def write_documents(targets, run_name):
    """targets: [(path, style, tables)]. Every document is made before any
    is written."""
    texts = []
    for path, style, tables in targets:
        text = read_text(path, "document")
        texts.append((path, replace_tables(text, tables, run_name, style, str(path))))
    for path, text in texts:
        Path(path).write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", help="a signoff run's folder, such as build/signoff")
    parser.add_argument("--run-name", required=True,
                        help="the run as the tables name it after 'the', such as 'clean-clone CI run of commit X'")
    parser.add_argument("--config", nargs="+", default=[str(c) for c in CONFIGS])
    parser.add_argument("--datasheet", default=str(ROOT / "doc" / "datasheet.rst"))
    parser.add_argument("--readme", default=str(ROOT / "README.md"))
    args = parser.parse_args(argv)
    try:
        check_run_name(args.run_name)
        run = Run(args.run, [configuration(path) for path in args.config])
        targets = [(args.datasheet, "rst", datasheet_blocks(run, args.run_name)),
                   (args.readme, "md", readme_blocks(run, args.run_name))]
        write_documents(targets, args.run_name)
    except DatasheetError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for path, _, tables in targets:
        print(f"{path}: {', '.join(tables)} from {args.run}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
