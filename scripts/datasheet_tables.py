#!/usr/bin/env python3
# ============================================================================
# datasheet_tables.py         The datasheet's and README's tables from a run
# ============================================================================
"""Writes the tables of doc/datasheet.rst and README.md from a signoff run.

The figures come from each configuration's spec/values.csv and the benches'
command logs, and every status and worst figure from signoff's own
spec/table.md. Each table stands in its document between two marker
comments, and only the text between them is replaced. A missing or
unreadable file, an unparsed line or a missing figure is an error, and
nothing is written.
"""
import argparse
import math
import string
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bench_times  # noqa: E402
from datasheet_lines import (BUDGET_ALL, BUDGETS, ELECTRICAL, ELECTRICAL_WIDTHS, FLOW_BENCH,  # noqa: E402
                             FLOW_FIGURES, FLOW_WIDTHS, FORMS, LOGIC_CORNERS, LOGIC_LOCK_DIGITS, POWER_BENCH,
                             POWER_BLOCKS, POWER_LOGIC, POWER_SUM, POWER_TREE, SUMMARY, and_list, bound_text,
                             figure_text, number_text, with_unit)
from datasheet_markers import SCRIPT, check_run_name, grid, write_documents  # noqa: E402
from datasheet_run import BENCH_CONFIG, CONFIGS, ROOT, SAMPLED_BENCH, DatasheetError, Run, configuration  # noqa: E402


def status_text(run, rows):
    """Signoff's status of the rows, once if they share it and after each
    row's name if not."""
    statuses = {row: run.signoff[row]["status"] for row in rows}
    if len(set(statuses.values())) == 1:
        return next(iter(statuses.values()))
    return ", ".join(f"{row} {status}" for row, status in statuses.items())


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
        if line.merge not in ("same", "each"):
            raise DatasheetError(f"line '{line.parameter}': no merge {line.merge}")


def row_cell(run, line, row, corner):
    """One row's figures at one corner, or None where the row is not held there."""
    if not run.judged(row, corner):
        return None
    record = run.values[row]
    text = figure_text(record["values"][corner], line.digits, record["unit"])
    if line.count:
        text = f"{text} of {number_text(run.figure(run.bench(row), corner, line.count), 0)}"
    return text


def electrical_cell(run, line, corner):
    if not line.rows:
        return figure_text(run.sampled(line.figure, corner), line.digits, line.unit)
    bench = FORMS[line.form][0]
    if run.no_corners(bench) and corner != run.corners[0]:
        return "no corner"
    texts = [text for text in (row_cell(run, line, row, corner) for row in line.rows) if text is not None]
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
    body = []
    for line in lines:
        run_text, netlist = run_cells(run, line, samples)
        body.append([", ".join(line.rows) if line.rows else "no row", line.parameter]
                    + [electrical_cell(run, line, corner) for corner in run.corners]
                    + [limit_cell(run, line), status_text(run, line.rows) if line.rows else "no row", run_text,
                       netlist])
    header = ["Row", "Parameter"] + run.corners + ["Limit", "Status", "Run", "Netlist"]
    return grid(header, body, ELECTRICAL_WIDTHS)


# ----------------------------------------------------------------------------
# Sections 7, 8 and 10.3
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
    """The flow table and the short names of the lines that the run's log
    has no figure of."""
    corner = run.corners[0]
    rows, left_out = [], []
    for line in FLOW_FIGURES:
        if line.name and not any(run.has_figure(FLOW_BENCH, corner, name) for name, _, _ in line.figures):
            left_out.append(line.name)
            continue
        rows.append([line.label, ", ".join(with_unit(number_text(run.figure(FLOW_BENCH, corner, name), digits), unit)
                                           for name, digits, unit in line.figures)])
    return grid(["Figure", "Value"], rows, FLOW_WIDTHS), left_out


def budget_text(budget, unit):
    if budget is None:
        return "none in the plan"
    return f"{budget:g}" + (f" a {unit}" if unit else "")


def bench_times_table(run, budgets=BUDGETS, budget_all=BUDGET_ALL):
    samples = {}
    try:
        times = bench_times.bench_times(run.folder / BENCH_CONFIG / "spec", samples)
    except bench_times.TimesError as error:
        raise DatasheetError(str(error)) from None
    missing = [bench for bench, (budget, _) in budgets.items() if bench not in times and budget is not None]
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


# ----------------------------------------------------------------------------
# README
# ----------------------------------------------------------------------------
def summary_part(run, template, row):
    fields = {field for _, field, _, _ in string.Formatter().parse(template) if field}
    allowed = {"logic_lock"} if row is None else {"worst", "where", "range"}
    if fields - allowed:
        raise DatasheetError(f"summary template '{template}': no field {', '.join(sorted(fields - allowed))}")
    found = {}
    if row is not None:
        line = run.signoff[row]
        if not all(line[key] for key in ("worst", "where", "least", "greatest")):
            raise DatasheetError(f"row {row}: table.md gives no worst figure ({line['status']})")
        found["worst"] = with_unit(line["worst"], line["unit"])
        found["where"] = line["where"]
        span = line["least"] if line["least"] == line["greatest"] else f"{line['least']} to {line['greatest']}"
        found["range"] = with_unit(span, line["unit"])
    if "logic_lock" in fields:
        powers = [run.figure(FLOW_BENCH, run.corners[0], figure) for figure, _ in LOGIC_CORNERS.values()]
        found["logic_lock"] = figure_text(powers, LOGIC_LOCK_DIGITS, "mW")
    return template.format(**found)


def summary_table(run, lines=SUMMARY):
    named = {row for line in lines for _, row in line.parts if row is not None}
    absent = sorted(named - set(run.values))
    if absent:
        raise DatasheetError(f"rows of the README's table that are not in the run: {', '.join(absent)}")
    out = [f"| Row | Figure over {and_list(run.corners)} | Limit | Status | Datasheet |", "|---|---|---|---|---|"]
    for line in lines:
        rows = [row for _, row in line.parts if row is not None]
        figures = ", ".join(summary_part(run, template, row) for template, row in line.parts)
        limits = list(dict.fromkeys(bound_text(run.rows[row]) for row in rows))
        cells = [line.label, figures, ", ".join(limits) or "none", status_text(run, rows) if rows else "no row",
                 line.section]
        if any("|" in cell for cell in cells):
            raise DatasheetError(f"README line '{line.label}' has a '|' in a cell")
        out.append("| " + " | ".join(cells) + " |")
    return "\n".join(out)


def verdict_text(run):
    return and_list(f"SIGNOFF {verdict} for {config}" for config, verdict in run.verdicts.items())


def sampled_text(lines):
    """What the intro says of the lines that no row holds, or nothing."""
    figures = [f"{FORMS[line.form][0]}.{line.figure}" for line in lines if not line.rows]
    if not figures:
        return ""
    return (f" The lines without a row ({and_list(figures)}) give the mean and 3 sigma over the {SAMPLED_BENCH} "
            f"bench's samples at each corner, which {SCRIPT} computes from the samples' command logs. No row "
            "limits them.")


def left_out_text(left_out):
    if not left_out:
        return ""
    return (f" The flow bench's log in that run has no figure of the {' or the '.join(left_out)}, so the table "
            f"leaves {'them' if len(left_out) > 1 else 'it'} out.")


def datasheet_blocks(run, run_name, lines=ELECTRICAL):
    flow, left_out = flow_table(run)
    return {
        "electrical": f"The table gives every row at each corner in the {run_name}, from its spec/values.csv and "
                      "the benches' command logs, and signoff's status of each row from its spec/table.md. "
                      f"Signoff ended {verdict_text(run)} in that run.{sampled_text(lines)}\n\n"
                      + electrical_table(run, lines),
        "power": f"The table gives the power of each block group in the {run_name}, from the loop bench's "
                 "command log at each corner and the flow's.\n\n" + power_table(run),
        "flow": f"The table gives the routed figures of the {run_name}, from the flow bench's command log."
                f"{left_out_text(left_out)}\n\n" + flow,
        "bench_times": f"The table gives the CPU minutes of each bench at each corner in the {run_name}, from the "
                       "benches' own figures in their command logs, against the plan's budgets.\n\n"
                       + bench_times_table(run),
    }


def readme_blocks(run, run_name, lines=SUMMARY):
    return {"summary": f"The table gives the main rows over {and_list(run.corners)} in the {run_name}. Each "
                       "row's figure and status are signoff's own, from its configuration's spec/table.md, as the "
                       "row's worst figure with the place where signoff finds it or as its least and greatest. The "
                       "logic's power in lock comes from the flow bench's command log.\n\n"
                       + summary_table(run, lines)}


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
