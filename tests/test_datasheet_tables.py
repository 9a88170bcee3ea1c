# ============================================================================
# test_datasheet_tables.py    Datasheet and README tables from a run
# ============================================================================
import re
import shutil

import pytest

import datasheet_tables
from datasheet_tables import DatasheetError, Line, Summary

RUN_NAME = "test run of commit 0000000"

# The test run's lines, in the form of datasheet_tables.ELECTRICAL and SUMMARY.
LINES = (
    Line(("range_low",), "Slowest band at vi = 0.5 V", "vco", 1),
    Line(("range_high",), "Fastest band at vi = 1.2 V", "vco", 1),
    Line(("vco_start_state",), "Band frequency after two start states, 100 ns", "vco", 3),
    Line(("ring_range_margin",), "Ring core alone, slow corner margin", "ring", 1),
    Line(("quadrature",), "Quadrature error, mean and 3 sigma", "phases", 1),
    Line(("duty_cycle",), "Duty cycle, every output and sample", "phases", 1),
    Line((), "Differential quadrature error, mean and 3 sigma", "phases", 1, figure="diff_quad_error_ps", unit="ps"),
    Line(("lock_typical", "lock_corners"), "Lock residual", "settling", 2),
    Line(("power",), "Power at 800 MHz", "transistor", 2, unjudged="log"),
    Line(("bandwidth_n8_tight",), "Bandwidth within 10% of 2 MHz", "model", 3, merge="verdict"),
    Line(("logic_bench",), "Failed logic bench cases", "logic", 0, count="cases"),
    Line(("flow_setup_slow",), "Setup slack, slow corner", "flow", 3),
    Line(("flow_route",), "Violations left by the detailed router", "route", 0),
)
SUMMARY = (
    Summary("Output range", (("slowest band {worst_at}", ("range_low",), 1),
                             ("fastest {worst_at}", ("range_high",), 1)), "5"),
    Summary("Quadrature, mean and 3 sigma of {samples} samples", (("{worst_corner}", ("quadrature",), 1),), "5"),
    Summary("Duty cycle", (("{range}", ("duty_cycle",), 1),), "5"),
    Summary("Lock residual", (("{worst_at}", ("lock_typical", "lock_corners"), 2),), "5"),
    Summary("Power at 800 MHz, tt", (("{worst} analog", ("power",), 2), ("{logic_lock} logic in lock", (), 2)),
            "5, 7"),
    Summary("Logic flow", (("{worst} least slack", ("flow_setup_slow",), 3),
                           ("{worst} violations", ("flow_route",), 0)), "8"),
)


@pytest.fixture
def case(cases, tmp_path):
    shutil.copytree(cases / "datasheet", tmp_path / "datasheet")
    return tmp_path / "datasheet"


def configs(case):
    return [datasheet_tables.configuration(case / "config" / name) for name in ("belq.toml", "ring_core.toml")]


def load(case):
    return datasheet_tables.Run(case / "run", configs(case))


def write(case, lines=LINES, summary=SUMMARY):
    run = load(case)
    datasheet_tables.write_documents(
        [(case / "datasheet.rst", "rst", datasheet_tables.datasheet_blocks(run, RUN_NAME, lines)),
         (case / "README.md", "md", datasheet_tables.readme_blocks(run, RUN_NAME, summary))], RUN_NAME)


def values_file(case):
    return case / "run" / "belq" / "spec" / "values.csv"


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


# ----------------------------------------------------------------------------
# The known run
# ----------------------------------------------------------------------------
def test_known_run_gives_known_documents(case, cases):
    write(case)
    assert (case / "datasheet.rst").read_text() == (cases / "datasheet" / "expected" / "datasheet.rst").read_text()
    assert (case / "README.md").read_text() == (cases / "datasheet" / "expected" / "README.md").read_text()


def test_rerun_changes_nothing(case):
    write(case)
    first = [(case / name).read_text() for name in ("datasheet.rst", "README.md")]
    write(case)
    assert [(case / name).read_text() for name in ("datasheet.rst", "README.md")] == first


def test_grid_lines_line_up(case):
    run = load(case)
    for name, block in datasheet_tables.datasheet_blocks(run, RUN_NAME, LINES).items():
        table = [line for line in block.splitlines() if line.startswith(("+", "|"))]
        assert len({len(line) for line in table}) == 1, name
        columns = [k for k, char in enumerate(table[0]) if char == "+"]
        for line in table:
            assert [line[k] for k in columns] == [line[0]] * len(columns), (name, line)


def test_without_widths_the_grid_is_crossings_table_grid():
    header, rows = ["Bench", "tt"], [["vco", "0.8"], ["phases", "2.9 (20 samples)"]]
    assert datasheet_tables.grid(header, rows) == datasheet_tables.crossings_table.grid(header, rows)


def test_a_long_cell_is_wrapped_in_its_column():
    text = datasheet_tables.grid(["A", "B"], [["x", "one two three four"]], [3, 9])
    assert text.splitlines()[3:5] == ["| x   | one two   |", "|     | three     |"]


def test_the_real_mapping_names_rows_the_test_run_lacks(case, capsys):
    status = datasheet_tables.main([str(case / "run"), "--run-name", RUN_NAME, "--config",
                                    str(case / "config" / "belq.toml"), str(case / "config" / "ring_core.toml"),
                                    "--datasheet", str(case / "datasheet.rst"), "--readme", str(case / "README.md")])
    assert status == 1
    error = capsys.readouterr().err
    assert "rows of the table that are not in the run:" in error and "band_overlap" in error
    assert "older run" in (case / "datasheet.rst").read_text()


def test_the_real_mapping_covers_the_configurations():
    rows = {}
    for path in datasheet_tables.CONFIGS:
        rows.update(datasheet_tables.configuration(path)["rows"])
    named = [row for line in datasheet_tables.ELECTRICAL for row in line.rows]
    assert sorted(named) == sorted(rows)
    summary = {row for line in datasheet_tables.SUMMARY for _, part, _ in line.parts for row in part}
    assert summary <= set(rows)


# ----------------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------------
def test_missing_values_file_fails(case):
    values_file(case).unlink()
    with pytest.raises(DatasheetError, match="no values file"):
        load(case)


def test_text_in_the_value_column_fails(case):
    edit(values_file(case), "range_low,ss,170.677,", "range_low,ss,fast,")
    with pytest.raises(DatasheetError, match=r"line 3: value 'fast' of range_low is not a number"):
        load(case)


def test_short_row_fails(case):
    edit(values_file(case), "range_high,tt,1200.48,MHz,schematic", "range_high,tt,1200.48")
    with pytest.raises(DatasheetError, match=r"line 5: 3 fields, not 5"):
        load(case)


def test_unreadable_where_fails(case):
    edit(values_file(case), "range_high,tt,", "range_high,tt at noon,")
    with pytest.raises(DatasheetError, match="unreadable row"):
        load(case)


def test_wrong_header_fails(case):
    edit(values_file(case), "row,where,value,unit,netlist", "row,where,value")
    with pytest.raises(DatasheetError, match="header"):
        load(case)


def test_row_at_a_corner_twice_fails(case):
    edit(values_file(case), "range_low,ff,337.445", "range_low,ss,337.445")
    with pytest.raises(DatasheetError, match="range_low at ss twice"):
        load(case)


def test_row_without_a_corner_it_judges_fails(case):
    edit(values_file(case), "range_low,ff,337.445,MHz,schematic\n", "")
    with pytest.raises(DatasheetError, match="row range_low has no figure at ff"):
        load(case)


def test_row_not_in_the_configuration_fails(case):
    edit(values_file(case), "flow_route,tt,0.0,,configured\n",
         "flow_route,tt,0.0,,configured\nbogus,tt,1.0,,configured\n")
    with pytest.raises(DatasheetError, match="row bogus is not in the configuration belq"):
        load(case)


def test_row_missing_from_the_mapping_fails(case):
    lines = tuple(line for line in LINES if line.rows != ("power",))
    with pytest.raises(DatasheetError, match="rows of the run without a line in the table: power"):
        datasheet_tables.electrical_table(load(case), lines)


def test_mapping_row_absent_from_the_run_fails(case):
    lines = LINES + (Line(("band_overlap",), "Overlap", "vco", 1),)
    with pytest.raises(DatasheetError, match="rows of the table that are not in the run: band_overlap"):
        datasheet_tables.electrical_table(load(case), lines)


def test_missing_log_figure_fails(case):
    edit(case / "run" / "belq" / "spec" / "loop" / "ss" / "command.log", "power_mw = 3.92381\n", "")
    run = load(case)
    with pytest.raises(DatasheetError, match=r"loop/ss/command.log: no figure power_mw"):
        datasheet_tables.power_table(run)
    with pytest.raises(DatasheetError, match="no figure power_mw"):
        datasheet_tables.electrical_table(run, LINES)


def test_garbled_log_figure_fails(case):
    edit(case / "run" / "belq" / "spec" / "flow" / "tt" / "command.log", "cells = 2287", "cells = 2287xyz")
    with pytest.raises(DatasheetError, match="unreadable figure line: cells = 2287xyz"):
        datasheet_tables.flow_table(load(case))


def test_missing_sample_log_fails(case):
    (case / "run" / "belq" / "spec" / "phases" / "ss_sample_2" / "command.log").unlink()
    with pytest.raises(DatasheetError, match="no command log of phases at ss_sample_2"):
        datasheet_tables.electrical_table(load(case), LINES)


def test_statistic_other_than_the_samples_fails(case):
    edit(values_file(case), "-2.0,ps", "-2.5,ps")
    with pytest.raises(DatasheetError, match="row quadrature at ff: bounds"):
        datasheet_tables.electrical_table(load(case), LINES)


def test_flow_log_must_agree_with_the_rows(case):
    edit(values_file(case), "flow_setup_slow,tt,0.076", "flow_setup_slow,tt,0.075")
    with pytest.raises(DatasheetError, match="flow_setup_slow is 0.075"):
        datasheet_tables.flow_table(load(case))


def test_power_blocks_must_add_up(case):
    edit(case / "run" / "belq" / "spec" / "loop" / "ff" / "command.log", "power_ring_mw = 4.03909",
         "power_ring_mw = 3.5")
    with pytest.raises(DatasheetError, match="loop at ff: power_mw 6.43299 is not the sum"):
        datasheet_tables.power_table(load(case))


def test_bench_without_a_budget_fails(case):
    shutil.copytree(case / "run" / "belq" / "spec" / "vco", case / "run" / "belq" / "spec" / "extra")
    with pytest.raises(DatasheetError, match=r"benches run without a budget: \['extra'\]"):
        datasheet_tables.bench_times_table(load(case))


def test_missing_report_fails(case):
    (case / "run" / "ring_core" / "report.json").write_text("{")
    with pytest.raises(DatasheetError, match="ring_core/report.json: no verdict"):
        load(case)


# ----------------------------------------------------------------------------
# The worst figure of the README's table
# ----------------------------------------------------------------------------
def summary_figures(case):
    return {line.split(" | ")[0].lstrip("| "): line.split(" | ")[1]
            for line in datasheet_tables.summary_table(load(case), SUMMARY).splitlines()[2:]}


@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_worst_figure_of_a_max_and_a_min_row(case, order):
    if order == "reversed":
        lines = values_file(case).read_text().splitlines()
        values_file(case).write_text("\n".join([lines[0]] + lines[1:][::-1]) + "\n")
    figures = summary_figures(case)
    # range_low has a maximum: its greatest figure (ff); range_high a minimum: its least (ss)
    assert figures["Output range"] == "slowest band 337.4 MHz at worst, fastest 944.7 MHz at worst"
    assert figures["Quadrature, mean and 3 sigma of 3 samples"] == "-5.0 to 8.0 ps at ss, the worst corner"
    assert figures["Lock residual"] == "1.65 ps at worst"


@pytest.mark.parametrize("values", [[170.7, 337.4, 235.6], [337.4, 235.6, 170.7]])
def test_worst_value_in_both_orders(values):
    assert datasheet_tables.worst_value({"name": "range_low", "max": 400}, values) == 337.4
    assert datasheet_tables.worst_value({"name": "range_high", "min": 800}, values) == 170.7
    assert datasheet_tables.worst_value({"name": "static_phase", "min": -50, "max": 50}, [-6.4, 8.7, -1.9]) == 8.7


def test_equal_figures_are_not_called_worst(case):
    for corner, value in (("ss", "0.875785"), ("ff", "1.64834")):
        edit(values_file(case), f"lock_corners,{corner},{value}", f"lock_corners,{corner},0.461051")
    assert summary_figures(case)["Lock residual"] == "0.46 ps"


# ----------------------------------------------------------------------------
# Markers
# ----------------------------------------------------------------------------
def test_markers_missing_fail(case):
    run = load(case)
    blocks = datasheet_tables.readme_blocks(run, RUN_NAME, SUMMARY)
    with pytest.raises(DatasheetError, match="no markers for table summary"):
        datasheet_tables.replace_tables("# README\n\nNo markers here.\n", blocks, RUN_NAME, "md")
    text = (case / "README.md").read_text()
    end = "<!-- end of the summary table generated by scripts/datasheet_tables.py -->\n"
    with pytest.raises(DatasheetError, match="start marker without an end marker"):
        datasheet_tables.replace_tables(text.replace(end, ""), blocks, RUN_NAME, "md")
    start = text.splitlines(keepends=True)[4]
    with pytest.raises(DatasheetError, match="end marker of summary without a start marker"):
        datasheet_tables.replace_tables(text.replace(start, ""), blocks, RUN_NAME, "md")
    with pytest.raises(DatasheetError, match="no table flow for this document"):
        datasheet_tables.replace_tables(text.replace("the summary table", "the flow table"), blocks, RUN_NAME, "md")


def test_a_document_without_markers_is_not_written(case):
    readme = case / "README.md"
    readme.write_text("# README without markers\n")
    datasheet = (case / "datasheet.rst").read_text()
    with pytest.raises(DatasheetError, match="no markers for table summary"):
        write(case)
    assert (case / "datasheet.rst").read_text() == datasheet


def test_only_the_text_between_markers_changes(case):
    run = load(case)
    blocks = datasheet_tables.datasheet_blocks(run, RUN_NAME, LINES)
    before = "Prose with a trailing space \nand\ttabs, CRLF\r\n\n\n"
    between = "\nstale table\n\n"
    after = "\nProse after, no final newline"
    text = ""
    for name in blocks:
        text += (before + ".. generated by scripts/datasheet_tables.py from old; rerun make datasheet rather than "
                 f"editing\n{between}.. end of the {name} table generated by scripts/datasheet_tables.py\n")
    text += after
    out = datasheet_tables.replace_tables(text, blocks, RUN_NAME, "rst")
    assert out.startswith(before) and out.endswith(after)
    assert outside(out) == outside(text) and outside(text).count("MARKED") == len(blocks)
    assert "stale table" not in out and "from old;" not in out
    assert out.count(f".. generated by scripts/datasheet_tables.py from {RUN_NAME}; rerun make datasheet") == 4


def outside(text):
    """The text with each marked block, markers included, as MARKED."""
    return re.sub(r"^\.\. generated by scripts/datasheet_tables\.py from .*?"
                  r"^\.\. end of the \w+ table generated by scripts/datasheet_tables\.py$", "MARKED", text,
                  flags=re.S | re.M)


def test_run_name_is_checked():
    for name in ("", "two\nlines", "a -- b"):
        with pytest.raises(DatasheetError, match="run name"):
            datasheet_tables.check_run_name(name)
