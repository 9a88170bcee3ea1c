#!/usr/bin/env python3
# ============================================================================
# crossings_table.py          Bench figures at the crossings, as a document
# ============================================================================
"""Writes doc/crossings.rst from the runs of `make crossings`.

Every bench at every crossing leaves, under build/crossings/CROSSING, the
status, commit and log of its signoff sim run and signoff's own folder. The
rows that signoff judged are taken from its spec/table.md as they stand.
Rows judged over mismatch samples are left out by signoff at --samples 0, so
their one figure without mismatch is given unjudged and marked so. The phases
bench also runs over mismatch samples at each crossing (phases_mismatch), and
those rows' figures and verdicts are signoff's over the samples, from that
run's spec/table.md and spec/values.csv as they stand; the figures that no
row limits are given over the samples as mean and 3 sigma. A missing or unreadable run is an
error; a bench that failed is listed.
"""
import argparse
import csv
import re
import statistics
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bench_times  # noqa: E402
import spice  # noqa: E402

ROOT          = Path(__file__).resolve().parent.parent
CONFIGURATION = ROOT / "bench" / "crossings.toml"
NOTES         = ROOT / "doc" / "notes"
TABLE_HEADER  = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
ERROR_LINE    = re.compile(r"^\s*(error\b|Traceback|\w+Error\b)", re.I)
TABLE_BENCH   = "ring_table"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
FAILED_LINE   = re.compile(r"\b\d+ of \d+ runs (failed|gave no value)\b")

# the run of a bench over mismatch samples: (bench, run folder)
MISMATCH      = ("phases", "phases_mismatch")
WORST_LINE    = re.compile(r"^worst duty:\s*(\S+)\s*$", re.M)
ONE_RUN       = "(one run, no mismatch)"

# figures beside the rows: (bench, figure, heading)
OPERATING = (("phases", "band", "Phases band"), ("phases", "vi_v", "Phases vi (V)"),
             ("phases", "ck_cross_ps", "CK crossing (ps)"),
             ("model", "band_n8", "Band, N = 8"), ("model", "vi_lock_n8", "Lock vi, N = 8 (V)"),
             ("model", "band_n16", "Band, N = 16"), ("model", "vi_lock_n16", "Lock vi, N = 16 (V)"))

# figures of the mismatch samples that no row limits, as mean and 3 sigma: (figure, heading)
SAMPLED = (("ck_cross_ps", "CK crossing"), ("diff_quad_error_ps", "Differential quadrature"),
           ("ring_quad_error_ps", "Ring quadrature"), ("ring_diff_quad_error_ps", "Ring differential quadrature"))


class CrossingsError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------
def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingsError(f"{path}: {error}") from None


def config_files(path):
    """[(file, data)] of a configuration and the files it includes, each
    included file ahead of the file that includes it."""
    found, seen = [], set()

    def load(file):
        file = (ROOT / file).resolve() if not Path(file).is_absolute() else Path(file)
        if file in seen:
            raise CrossingsError(f"{file}: included twice")
        seen.add(file)
        data = read_toml(file)
        include = data.get("include", [])
        for child in [include] if isinstance(include, str) else include:
            load(child)
        found.append((file, data))

    load(path)
    return found


def configuration(path=CONFIGURATION):
    """Corners and rows of a configuration with the files it includes."""
    files = config_files(path)
    corners = [corner for _, data in files for corner in data.get("corner", [])]
    rows = [row for _, data in files for row in data.get("spec", [])]
    return {c["name"]: c for c in corners}, rows


def sampled_rows(rows, bench):
    """Rows of bench judged over mismatch samples, which --samples 0 leaves out."""
    return [row for row in rows if row.get("samples") and row["figure"].split(".")[0] == bench]


# ----------------------------------------------------------------------------
# One run
# ----------------------------------------------------------------------------
def read_text(path, what):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CrossingsError(f"no {what}: {error}") from None


def signoff_rows(path):
    """Rows of signoff's spec/table.md as [{column: text}]; its Row column
    holds each row's description (about)."""
    lines = [line.strip() for line in read_text(path, "signoff table").splitlines() if line.strip()]
    if len(lines) < 2:
        raise CrossingsError(f"{path}: no table header")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if header != TABLE_HEADER:
        raise CrossingsError(f"{path}: header {header}, not {TABLE_HEADER}")
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if not line.startswith("|") or len(cells) != len(TABLE_HEADER):
            raise CrossingsError(f"{path}: unreadable line '{line}'")
        rows.append(dict(zip(TABLE_HEADER, cells)))
    return rows


def row_name(rows, bench, about):
    """Name of bench's row described by about."""
    names = [row["name"] for row in rows
             if row["figure"].split(".")[0] == bench and row.get("about") == about]
    if len(names) != 1:
        raise CrossingsError(f"{len(names)} rows of bench {bench} are described as '{about}'")
    return names[0]


def run_files(folder, name, crossing):
    """Exit status, commit and signoff log that `make crossings` leaves beside
    the run name at one crossing."""
    status_text = read_text(folder / f"{name}.status", f"status of {name} at {crossing}").strip()
    try:
        status = int(status_text)
    except ValueError:
        raise CrossingsError(f"{folder / f'{name}.status'}: status '{status_text}'") from None
    commit = read_text(folder / f"{name}.commit", f"commit of {name} at {crossing}").strip()
    if not commit:
        raise CrossingsError(f"{folder / f'{name}.commit'}: empty")
    return status, commit, read_text(folder / f"{name}.log", f"signoff log of {name} at {crossing}")


def run_record(folder, bench, crossing):
    """Status, commit, CPU minutes, figures, signoff's rows and first error of
    one bench at one crossing."""
    folder = Path(folder)
    status, commit, signoff_log = run_files(folder, bench, crossing)
    run = folder / bench / "spec"
    command_log = run / bench / crossing / "command.log"
    text = read_text(command_log, f"command log of {bench} at {crossing}")
    try:
        minutes = bench_times.cpu_minutes(command_log)
    except bench_times.TimesError:
        if status == 0:
            raise
        minutes = None
    try:
        figures = spice.parse_figures(text)
    except spice.SimulationError as error:
        raise CrossingsError(f"{command_log}: {error}") from None
    errors = [line.strip() for line in (text + signoff_log).splitlines() if ERROR_LINE.match(line)]
    return {"label": bench, "status": status, "commit": commit, "minutes": minutes, "figures": figures,
            "rows": signoff_rows(run / "table.md"), "error": errors[-1] if errors else None}


# ----------------------------------------------------------------------------
# The run over mismatch samples
# ----------------------------------------------------------------------------
def signoff_values(path):
    """signoff's spec/values.csv as {row: [(value, where)]}, in its order."""
    lines = read_text(path, "signoff values").splitlines()
    table = list(csv.reader(lines))
    if not table or table[0] != VALUES_HEADER:
        raise CrossingsError(f"{path}: header {table[0] if table else 'none'}, not {VALUES_HEADER}")
    values = {}
    for cells in table[1:]:
        if not cells:
            continue
        if len(cells) != len(VALUES_HEADER):
            raise CrossingsError(f"{path}: unreadable line '{','.join(cells)}'")
        try:
            value = float(cells[2])
        except ValueError:
            raise CrossingsError(f"{path}: value '{cells[2]}' of row {cells[0]}") from None
        if value != value:
            raise CrossingsError(f"{path}: row {cells[0]} has no value")
        values.setdefault(cells[0], []).append((value, cells[1]))
    return values


def sample_folders(spec, bench, crossing):
    """{sample number: folder} of the bench's samples at crossing, in order."""
    pattern = re.compile(rf"^{re.escape(crossing)}_sample_(\d+)$")
    found = {}
    if (spec / bench).is_dir():
        for path in (spec / bench).iterdir():
            match = pattern.match(path.name)
            if match and path.is_dir():
                found[int(match.group(1))] = path
    if not found:
        raise CrossingsError(f"{spec / bench}: no mismatch samples at {crossing}")
    return dict(sorted(found.items()))


def sampled_verdict(row, cells, values, samples, logs, crossing):
    """(figure text, verdict text) of a sampled row, as signoff's table line
    (cells) and values give them; logs ({sample: figures}) name the output of
    the worst duty."""
    n, name = len(samples), row["name"]
    verdict = f"{cells['Status']} over {n} samples"
    if cells["Status"].startswith("not measured"):
        return "none", verdict
    statistic = row.get("statistic", "worst")
    if statistic == "3sigma":
        numbers = [value for value, _ in values]
        if len(numbers) != 2:
            raise CrossingsError(f"row {name} at {crossing}: {len(numbers)} values, not the two 3 sigma bounds")
        low, high = sorted(numbers)
        return f"mean {(low + high) / 2:.4g}, 3 sigma {(high - low) / 2:.4g} ({low:.4g} to {high:.4g})", verdict
    if statistic != "worst":
        raise CrossingsError(f"row {name}: statistic {statistic} is not read here")
    match = re.fullmatch(rf"{re.escape(crossing)} sample (\d+)", cells["Where"])
    if not match:
        raise CrossingsError(f"row {name} at {crossing}: worst at '{cells['Where']}', not at a sample")
    sample = int(match.group(1))
    output = logs.get(sample, {}).get("worst duty")
    return (f"{cells['Worst']} at sample {sample}" + f", {output}" * bool(output)
            + f" (samples from {cells['Least']} to {cells['Greatest']})"), verdict


def mismatch_record(folder, crossing, rows, bench=MISMATCH[0], name=MISMATCH[1]):
    """Status, commit, CPU minutes, sampled verdicts, figures over the samples
    and first error of the bench's run over mismatch samples at one crossing."""
    folder = Path(folder)
    status, commit, signoff_log = run_files(folder, name, crossing)
    spec = folder / name / "spec"
    samples = sample_folders(spec, bench, crossing)

    logs, minutes, failed = {}, [], []
    for k, path in samples.items():
        command_log = path / "command.log"
        text = read_text(command_log, f"command log of {name} at {crossing}, sample {k}")
        try:
            minutes.append(bench_times.cpu_minutes(command_log))
        except bench_times.TimesError:
            if status == 0:
                raise
        try:
            logs[k] = spice.parse_figures(text)
        except spice.SimulationError as error:
            raise CrossingsError(f"{command_log}: {error}") from None
        worst = WORST_LINE.findall(text)
        if worst:
            logs[k]["worst duty"] = worst[-1]
        errors = [line.strip() for line in text.splitlines() if ERROR_LINE.match(line)]
        if errors:
            failed.append(f"sample {k}: {errors[-1]}")
    n = len(samples)
    if failed:
        error = f"{len(failed)} of {n} samples failed; {failed[0]}"
    else:
        lines = [line.strip() for line in signoff_log.splitlines() if ERROR_LINE.match(line)]
        lines = lines or [line.strip() for line in signoff_log.splitlines() if FAILED_LINE.search(line)]
        error = lines[-1] if lines else None

    table = signoff_rows(spec / "table.md")
    values = signoff_values(spec / "values.csv")
    verdicts = {}
    for row in sampled_rows(rows, bench):
        lines = [cells for cells in table if cells["Row"] == row.get("about")]
        if len(lines) != 1:
            raise CrossingsError(f"{spec / 'table.md'}: {len(lines)} lines of row {row['name']}")
        verdicts[row["name"]] = sampled_verdict(row, lines[0], values.get(row["name"], []), samples, logs, crossing)
    unknown = [key for key in values if key not in verdicts]
    if unknown:
        raise CrossingsError(f"{spec / 'values.csv'}: rows {', '.join(unknown)} of no sampled row of {bench}")

    # over the samples that printed the figure, which are all of them unless some failed
    figures = {}
    for figure, _ in SAMPLED:
        own = [logs[k][figure] for k in samples if figure in logs[k]]
        figures[figure] = (statistics.fmean(own), 3 * statistics.stdev(own), len(own)) if len(own) >= 2 else None
    return {"label": f"{bench}, {n} samples", "status": status, "commit": commit,
            "minutes": sum(minutes) if minutes else None, "samples": n, "verdicts": verdicts,
            "sampled": figures, "error": error}


# ----------------------------------------------------------------------------
# Rows at a crossing
# ----------------------------------------------------------------------------
def limit_text(row):
    """A row's limits, worded as signoff words them."""
    if "min" in row and "max" in row:
        return f"at least {row['min']:g}, at most {row['max']:g}"
    return f"at most {row['max']:g}" if "max" in row else f"at least {row['min']:g}"


def crossing_rows(records, rows, benches):
    """[(row, limit, unit, figure text, verdict)] of one crossing, signoff's
    rows first in their bench order, then the sampled rows: signoff's verdict
    over the mismatch samples under the row's name, where the bench has a
    mismatch run, and the one figure without mismatch compared here under
    'NAME, one run'."""
    out = []
    for bench in benches:
        record = records[bench]
        for cells in record["rows"]:
            out.append((row_name(rows, bench, cells["Row"]), cells["Limit"], cells["Unit"], cells["Worst"],
                        cells["Status"]))
        sampled = records.get(MISMATCH[1]) if bench == MISMATCH[0] else None
        for row in sampled_rows(rows, bench):
            if sampled:
                out.append((row["name"], limit_text(row), row.get("unit", ""), *sampled["verdicts"][row["name"]]))
            value = record["figures"].get(row["figure"].split(".", 1)[1])
            figure = "no figure" if value is None or value != value else "not judged"
            out.append((f"{row['name']}, one run", limit_text(row), row.get("unit", ""), figure_text(value),
                        f"{figure} {ONE_RUN}"))
    return out


def note_titles(folder):
    """Titles of the crossings' notes (crossings-*.md), from their first line."""
    titles = []
    for path in sorted(Path(folder).glob("crossings-*.md")):
        first = read_text(path, "note").splitlines()[:1]
        if not first or not first[0].startswith("# ") or not first[0][2:].strip():
            raise CrossingsError(f"{path}: no title line")
        titles.append(first[0][2:].strip())
    return titles


# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------
def figure_text(value):
    return "none" if value is None else f"{value:.4g}"


def grid(header, rows):
    rows = [[str(cell) for cell in row] for row in rows]
    widths = [max(len(r[k]) for r in [header] + rows) for k in range(len(header))]

    def line(char):
        return "+" + "+".join(char * (w + 2) for w in widths) + "+"

    def cells(row):
        return "|" + "|".join(f" {v:<{w}} " for v, w in zip(row, widths)) + "|"

    out = [line("-"), cells(header), line("=")]
    for row in rows:
        out += [cells(row), line("-")]
    return "\n".join(out)


def title(text, char, over=False):
    rule = char * len(text)
    return "\n".join(([rule] if over else []) + [text, rule])


def sampled_text(figure, samples):
    """Mean and 3 sigma of a figure over samples, or over the part of them that printed it."""
    if figure is None:
        return "none"
    mean, spread, count = figure
    return f"mean {mean:.4g}, 3 sigma {spread:.4g}" + f" ({count} of {samples} samples)" * (count != samples)


def sample_count(results):
    """'N samples' where every crossing's mismatch run has N samples, else 'mismatch samples'."""
    counts = {r["samples"] for runs in results.values() for r in runs.values() if "samples" in r}
    return f"{counts.pop()} samples" if len(counts) == 1 else "mismatch samples"


def document(results, corners, rows, benches, notes=()):
    """The RST text. results: {crossing: {bench: record}}; notes: titles of
    the notes on what the crossings found."""
    crossings = list(results)
    mismatch = MISMATCH[0] in benches
    samples = sample_count(results) if mismatch else ""
    out = [".. Generated by scripts/crossings_table.py from the runs of `make crossings`;",
           "   rerun that target rather than editing this file.", "",
           title("BELQ at the crossings of the ranges", "=", over=True), ""]

    out += [title("1. Crossings", "="), "",
            "The sign-off corners put slow devices with high resistance and capacitance at 1.71 V and 105 C, "
            "and fast devices with low ones at 1.89 V and -40 C. The specification's ranges (1.71 to 1.89 V, "
            "-40 to 105 C) also allow the crossings below. Each block's shortest bench was run once at each "
            "of them, without mismatch, through signoff with its own models, netlists and rows"
            + (f", and the phases bench also over {samples} with mismatch, over which its quadrature and duty "
               "cycle rows are judged" if mismatch else "")
            + ". The ring core is simulated as extracted from its layout (capacitance only), the other blocks "
            "from their schematics. The table gives the crossings.", ""]
    out += [grid(["Crossing", "Devices", "Supply (V)", "Temperature (C)", "Resistors and capacitors"],
                 [[name, corners[name]["process"], f"{corners[name]['vdd']:.2f}", corners[name]["temp"],
                   corners[name].get("res", "typical")] for name in crossings]), ""]

    out += [title("2. Rows at each crossing", "="), "",
            "The table gives every row of the benches at each crossing, with its figure and verdict. "
            "Figures and verdicts are signoff's, from one run of each bench without mismatch, except for the "
            "rows judged over mismatch samples (quadrature and duty cycle), which signoff leaves out of a run "
            "without samples."]
    if mismatch:
        out[-1] += (f" Those rows under their own names (quadrature, duty_cycle) give signoff's verdict over "
                    f"the {samples} of the phases bench's mismatch run (mean and 3 sigma of the samples for "
                    "quadrature, the worst output of the worst sample for the duty cycle, with that sample's "
                    "number and output), marked 'over N samples'. The rows named 'quadrature, one run' and "
                    "'duty_cycle, one run' give the one figure of the phases bench's run without mismatch, "
                    "not judged and marked '(one run, no mismatch)'.")
    else:
        out[-1] += " Their one figure without mismatch is given, not judged, and marked so."
    out[-1] += (" Signoff words a verdict 'on the schematic' where any block of the bench is simulated "
                "from its schematic, as the output buffers and prescaler are here.")
    out.append("")
    table_rows, order = {}, []
    for crossing in crossings:
        for name, limit, unit, figure, verdict in crossing_rows(results[crossing], rows, benches):
            if name not in table_rows:
                table_rows[name] = {"limit": limit, "unit": unit}
                order.append(name)
            table_rows[name][crossing] = f"{figure} {verdict}"
    out += [grid(["Row", "Limit", "Unit"] + crossings,
                 [[name, table_rows[name]["limit"], table_rows[name]["unit"]]
                  + [table_rows[name].get(c, "not judged") for c in crossings] for name in order]), ""]

    columns = [item for item in OPERATING if item[0] in benches]
    if columns:
        out += ["The next table gives the operating points behind those rows: the band and vi at which the "
                "phases bench reached 800 MHz on the crossing's ring table, the single-ended crossing of "
                "CK_t and CK_c (ck_cross_ps, which no row limits) in its run without mismatch, and the bands "
                "and lock voltages at which the model bench fitted the loop for N = 8 and 16."
                + (f" The columns marked '{samples}' give, as mean and 3 sigma over the phases bench's "
                   "mismatch samples, figures that the bench prints and no row limits: the single-ended CK "
                   "crossing (ck_cross_ps), the quadrature error between the differential crossings of CK "
                   "and DQS (diff_quad_error_ps), and the single-ended and differential quadrature errors "
                   "at the ring nodes p0, p2, p4 and p6 that drive the output buffers (ring_quad_error_ps, "
                   "ring_diff_quad_error_ps). Quadrature less ring quadrature is the output buffers' share. "
                   "Where samples failed, the figures are over those that ran, and the cell says how many."
                   if mismatch else ""), ""]
        headings = [heading.replace("CK crossing (ps)", "CK crossing, one run (ps)") if mismatch else heading
                    for *_, heading in columns]
        headings += [f"{heading}, {samples} (ps)" for _, heading in SAMPLED] if mismatch else []
        table = []
        for crossing in crossings:
            line = [crossing] + [figure_text(results[crossing][bench]["figures"].get(name))
                                 for bench, name, _ in columns]
            if mismatch:
                record = results[crossing][MISMATCH[1]]
                line += [sampled_text(record["sampled"][name], record["samples"]) for name, _ in SAMPLED]
            table.append(line)
        out += [grid(["Crossing"] + headings, table), ""]

    out += [title("3. Runs", "="), "",
            "Every run without mismatch was made by `signoff sim bench/crossings.toml BENCH --corner CROSSING "
            "--samples 0 -j 1` from `make crossings`, which runs each crossing as `make crossing-CROSSING`"
            + (", and the phases bench's run over mismatch samples by `signoff sim bench/crossings.toml phases "
               f"--corner CROSSING --samples {samples.split()[0] if samples[0].isdigit() else 'N'} -j 4`, with "
               "signoff's fixed seeds (listed as 'phases, N samples')"
               if mismatch else "")
            + ". The ring table bench makes the crossing's ring table, from which the phases bench takes its "
            "band and vi. The table gives each run's exit status (1 where a row was missed or the bench "
            "failed), CPU minutes (the bench's own figure, added up over the samples) and commit.", ""]
    run_rows, total = [], 0.0
    for crossing in crossings:
        for bench, record in results[crossing].items():
            minutes = record["minutes"]
            total += minutes or 0.0
            run_rows.append([crossing, record["label"], record["status"],
                             "none" if minutes is None else f"{minutes:.2f}", record["commit"]])
    out += [grid(["Crossing", "Bench", "Exit status", "CPU minutes", "Commit"], run_rows), "",
            f"The runs took {total:.1f} CPU minutes in all.", ""]

    failures = [(c, r) for c in crossings for r in results[c].values() if r["status"] != 0]
    missed = [(c, name) for c in crossings for name, *_, verdict in crossing_rows(results[c], rows, benches)
              if not verdict.startswith("met") and not verdict.startswith("not judged")]
    out += [title("4. Failures and misses", "="), ""]
    if not failures and not missed:
        out += ["Every bench ran and every row was met at every crossing.", ""]
    else:
        if failures:
            out += ["These runs ended with an error or a failed row:", ""]
            out += [f"- {r['label']} at {c}: {r['error'] or 'no error line in its logs'}" for c, r in failures]
            out.append("")
        one_run = [(c, name) for c, name in missed if table_rows[name][c].endswith(ONE_RUN)]  # no figure
        binding = [(c, name) for c, name in missed
                   if "(stretch)" not in table_rows[name][c] and (c, name) not in one_run]
        stretch = [(c, name) for c, name in missed if (c, name) not in binding + one_run]
        for rows_missed, lead in ((binding, "These rows were not met:"),
                                  (stretch, "These stretch rows, which gate nothing, were not met:"),
                                  (one_run, "These runs without mismatch gave no figure:")):
            if rows_missed:
                out += [lead, ""] + [f"- {name} at {c}: {table_rows[name][c]}" for c, name in rows_missed] + [""]
    if notes:
        out += [title("5. Notes", "="), "", "What the crossings found beyond these runs, with its cause and fix, "
                "is kept in the design notes:", ""]
        out += [f'- "{note}"' for note in notes] + [""]
    return "\n".join(out)


def gather(root, crossings, benches, rows=None):
    """{crossing: {run: record}}: the ring table and each bench, then the
    phases bench's run over mismatch samples where phases is among benches."""
    if rows is None:
        rows = configuration()[1]
    results = {}
    for crossing in crossings:
        folder = Path(root) / crossing
        results[crossing] = {bench: run_record(folder, bench, crossing) for bench in [TABLE_BENCH] + benches}
        if MISMATCH[0] in benches:
            results[crossing][MISMATCH[1]] = mismatch_record(folder, crossing, rows)
    return results


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("root", help="the runs' folder, such as build/crossings")
    parser.add_argument("--crossing", nargs="+", required=True)
    parser.add_argument("--bench", nargs="+", required=True)
    parser.add_argument("--config", default=str(CONFIGURATION))
    parser.add_argument("--notes", default=str(NOTES), help="folder of the design notes")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    try:
        corners, rows = configuration(args.config)
        unknown = [c for c in args.crossing if c not in corners]
        if unknown:
            raise CrossingsError(f"{args.config}: no corner {', '.join(unknown)}")
        results = gather(args.root, args.crossing, args.bench, rows)
        text = document(results, corners, rows, args.bench, note_titles(args.notes))
    except CrossingsError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    print(f"{args.out}: {len(args.crossing)} crossings")
    return 0


if __name__ == "__main__":
    sys.exit(main())
