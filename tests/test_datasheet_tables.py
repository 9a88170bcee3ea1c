# ============================================================================
# test_datasheet_tables.py    Datasheet and README tables from a run
# ============================================================================
import re
import shutil

import pytest

import datasheet_lines
import datasheet_markers
import datasheet_run
import datasheet_tables
from datasheet_lines import Line, Summary
from datasheet_run import DatasheetError

RUN_NAME = "test run of commit 0000000"

# The test run's lines, in the form of datasheet_lines.ELECTRICAL and SUMMARY.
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
    Line(("bandwidth_n8_tight",), "Bandwidth within 10% of 2 MHz", "model", 3),
    Line(("logic_bench",), "Failed logic bench cases", "logic", 0, count="cases"),
    Line(("flow_setup_slow",), "Setup slack, slow corner", "flow", 3),
    Line(("flow_route",), "Violations left by the detailed router", "route", 0),
)
SUMMARY = (
    Summary("Output range", (("slowest band {worst} at {where}", "range_low"),
                             ("fastest {worst} at {where}", "range_high")), "5"),
    Summary("Quadrature", (("{worst} at {where}", "quadrature"),), "5"),
    Summary("Duty cycle", (("{range}", "duty_cycle"),), "5"),
    Summary("Lock residual", (("{worst} at {where}", "lock_typical"), ("{worst} at {where}", "lock_corners")), "5"),
    Summary("Power at 800 MHz, tt", (("{worst} analog", "power"), ("{logic_lock} logic in lock", None)), "5, 7"),
    Summary("Ring margin", (("{worst} at {where}", "ring_range_margin"),), "5"),
    Summary("Logic flow", (("setup {worst}", "flow_setup_slow"), ("{worst} violations", "flow_route")), "8"),
)


@pytest.fixture
def case(cases, tmp_path):
    shutil.copytree(cases / "datasheet", tmp_path / "datasheet")
    return tmp_path / "datasheet"


def configs(case):
    return [datasheet_run.configuration(case / "config" / name) for name in ("belq.toml", "ring_core.toml")]


def load(case):
    return datasheet_run.Run(case / "run", configs(case))


def write(case, lines=LINES, summary=SUMMARY):
    run = load(case)
    datasheet_markers.write_documents(
        [(case / "datasheet.rst", "rst", datasheet_tables.datasheet_blocks(run, RUN_NAME, lines)),
         (case / "README.md", "md", datasheet_tables.readme_blocks(run, RUN_NAME, summary))], RUN_NAME)


def main_with_case(case):
    return datasheet_tables.main([str(case / "run"), "--run-name", RUN_NAME, "--config",
                                  str(case / "config" / "belq.toml"), str(case / "config" / "ring_core.toml"),
                                  "--datasheet", str(case / "datasheet.rst"), "--readme", str(case / "README.md")])


def run_file(case, config, name):
    return case / "run" / config / ("report.json" if name == "report.json" else f"spec/{name}")


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def summary_cells(case):
    return {line.split(" | ")[0].lstrip("| "): line.split(" | ")[1:4]
            for line in datasheet_tables.summary_table(load(case), SUMMARY).splitlines()[2:]}


def electrical_rows(case):
    """{first Row cell: [first line of each cell]} of the electrical table."""
    table = datasheet_tables.electrical_table(load(case), LINES).splitlines()
    return {cells[0]: cells for cells in ([cell.strip() for cell in line.split("|")[1:-1]] for line in table
                                          if line.startswith("| ") and not line.startswith("|  "))}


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
    assert datasheet_markers.grid(header, rows) == datasheet_markers.crossings_table.grid(header, rows)


def test_a_long_cell_is_wrapped_in_its_column():
    text = datasheet_markers.grid(["A", "B"], [["x", "one two three four"]], [3, 9])
    assert text.splitlines()[3:5] == ["| x   | one two   |", "|     | three     |"]


def test_the_real_mapping_names_rows_the_test_run_lacks(case, capsys):
    assert main_with_case(case) == 1
    error = capsys.readouterr().err
    assert "rows of the table that are not in the run:" in error and "band_overlap" in error
    assert "older run" in (case / "datasheet.rst").read_text()


def test_the_real_mapping_covers_the_configurations():
    rows = {}
    for path in datasheet_run.CONFIGS:
        rows.update(datasheet_run.configuration(path)["rows"])
    named = [row for line in datasheet_lines.ELECTRICAL for row in line.rows]
    assert sorted(named) == sorted(rows)
    summary = {row for line in datasheet_lines.SUMMARY for _, row in line.parts if row is not None}
    assert summary <= set(rows)


# ----------------------------------------------------------------------------
# Signoff's status and worst figures
# ----------------------------------------------------------------------------
def test_worst_and_status_are_signoffs_own(case):
    edit(run_file(case, "belq", "table.md"), "| at most 400 | 337.44 | MHz | ff | 170.68 | 337.44 | met on the schematic |",
         "| at most 400 | 401.5 | MHz | tt | 170.68 | 401.5 | missed on the schematic |")
    figure, _, status = summary_cells(case)["Output range"]
    assert figure == "slowest band 401.5 MHz at tt, fastest 944.74 MHz at ss"
    assert status == "range_low missed on the schematic, range_high met on the schematic"
    cells = electrical_rows(case)["range_low"]
    assert cells[2:5] == ["235.6 MHz", "170.7 MHz", "337.4 MHz"]
    assert cells[6] == "missed on the"


def test_corner_cells_carry_no_verdict(case):
    rows = electrical_rows(case)
    assert rows["ring_range_margin"][3] == "830.3 MHz" and rows["ring_range_margin"][6] == "missed"
    assert rows["bandwidth_n8_tight"][2:5] == ["2.066 MHz", "2.225 MHz", "1.627 MHz"]
    table = datasheet_tables.electrical_table(load(case), LINES)
    corner_cells = [cell for line in table.splitlines() if line.startswith("|") for cell in line.split("|")[3:6]]
    assert len(corner_cells) > 3 * len(LINES)
    assert not [cell for cell in corner_cells if re.search(r"\b(met|missed)\b", cell)]


@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_rows_of_one_text_are_placed_by_their_items(case, order):
    if order == "reversed":
        path = run_file(case, "belq", "table.md")
        lines = path.read_text().splitlines()
        path.write_text("\n".join(lines[:2] + lines[2:][::-1]) + "\n")
    run = load(case)
    assert (run.signoff["lock_typical"]["worst"], run.signoff["lock_typical"]["where"]) == ("0.46105", "tt")
    assert (run.signoff["lock_corners"]["worst"], run.signoff["lock_corners"]["where"]) == ("1.6483", "ff")
    assert summary_cells(case)["Lock residual"][0] == "0.46105 ps at tt, 1.6483 ps at ff"


def test_rows_of_one_text_with_alike_lines_are_both_placed(case):
    # the worst of every corner at tt, as for lock_typical alone
    edit(run_file(case, "belq", "table.md"),
         "| 1.6483 | ps | ff | 0.46105 | 1.6483 | met on the schematic |",
         "| 0.46105 | ps | tt | 0.46105 | 0.46105 | met on the schematic |")
    edit(run_file(case, "belq", "report.json"), "1.64834 ps (at most 20) at ff; 3 values from 0.46105 to 1.6483",
         "0.461051 ps (at most 20) at tt")
    run = load(case)
    assert run.signoff["lock_typical"]["line"] != run.signoff["lock_corners"]["line"]
    assert (run.signoff["lock_corners"]["worst"], run.signoff["lock_corners"]["where"]) == ("0.46105", "tt")


@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_rows_of_one_text_at_one_place_are_told_apart_by_their_range(case, order):
    # lock_corners' worst at tt too, where only its range differs from lock_typical's line
    edit(run_file(case, "belq", "table.md"), "| 1.6483 | ps | ff | 0.46105 | 1.6483 |", "| 1.6483 | ps | tt | 0.21 | 1.6483 |")
    edit(run_file(case, "belq", "table.md"), "| 0.46105 | ps | tt | 0.46105 | 0.46105 |", "| 1.6483 | ps | tt | 1.6483 | 1.6483 |")
    edit(run_file(case, "belq", "report.json"), "0.461051 ps (at most 20) at tt", "1.64834 ps (at most 20) at tt")
    edit(run_file(case, "belq", "report.json"), "1.64834 ps (at most 20) at ff; 3 values from 0.46105 to 1.6483",
         "1.64834 ps (at most 20) at tt; 3 values from 0.21 to 1.6483")
    if order == "reversed":
        path = run_file(case, "belq", "table.md")
        lines = path.read_text().splitlines()
        path.write_text("\n".join(lines[:2] + lines[2:][::-1]) + "\n")
    run = load(case)
    assert (run.signoff["lock_typical"]["least"], run.signoff["lock_corners"]["least"]) == ("1.6483", "0.21")


def test_a_row_whose_text_changed_is_placed_by_its_item(case):
    run = load(case)
    assert run.signoff["ring_range_margin"]["row"] == "Fastest band, ring core with eight buffers, slow corner"
    assert summary_cells(case)["Ring margin"] == ["830.25 MHz at ss", "at least 840 MHz", "missed"]


def test_a_row_without_its_line_fails(case):
    edit(run_file(case, "belq", "table.md"),
         "| Highest output frequency, fastest band | at least 800 | 944.74 | MHz | ss | 944.74 | 1587 | "
         "met on the schematic |\n", "")
    with pytest.raises(DatasheetError, match="table.md: no line of row range_high"):
        load(case)


def test_a_row_of_one_text_without_its_item_fails(case):
    edit(run_file(case, "belq", "report.json"), '"name": "lock_corners"', '"name": "lock_elsewhere"')
    with pytest.raises(DatasheetError, match="row lock_corners has no line of its own text and no report item"):
        load(case)


def test_an_item_that_fits_no_line_fails(case):
    edit(run_file(case, "ring_core", "report.json"), "(at least 840) at ss", "(at least 800) at ss")
    with pytest.raises(DatasheetError, match="0 lines fit row ring_range_margin's report item"):
        load(case)


def test_a_line_of_no_row_fails(case):
    path = run_file(case, "belq", "table.md")
    path.write_text(path.read_text() + "| Unknown row | at most 1 | 0 |  | tt | 0 | 0 | met |\n")
    with pytest.raises(DatasheetError, match=r"table.md, line 15: 'Unknown row' is no row of the configuration"):
        load(case)


def test_a_row_without_a_worst_figure_fails_in_the_readme(case):
    edit(run_file(case, "belq", "table.md"), "| at most 14 | 5.2664 | mW | tt | 5.2664 | 5.2664 |",
         "| at most 14 |  | mW |  |  |  |")
    with pytest.raises(DatasheetError, match=r"row power: table.md gives no worst figure \(met on the schematic\)"):
        summary_cells(case)


# ----------------------------------------------------------------------------
# Figures that no row holds
# ----------------------------------------------------------------------------
# tt samples 2.0, -1.0 and 0.5 (mean 0.5, sigma 1.5), ff 0.0, 1.5 and -1.5 (mean 0, sigma 1.5)
@pytest.mark.parametrize("corner, bounds", [("tt", [-4.0, 5.0]), ("ff", [-4.5, 4.5])])
def test_sampled_figure_known_answer(case, corner, bounds):
    assert load(case).sampled("diff_quad_error_ps", corner) == pytest.approx(bounds)


def test_sampled_lines_are_said_to_be_computed_here(case):
    block = datasheet_tables.datasheet_blocks(load(case), RUN_NAME, LINES)["electrical"]
    intro = block.split("\n\n")[0]
    assert "(phases.diff_quad_error_ps)" in intro
    assert "which scripts/datasheet_tables.py computes from the samples' command logs. No row limits them." in intro


def test_one_sample_is_too_few(case):
    for folder in ("ff_sample_2", "ff_sample_3"):
        shutil.rmtree(case / "run" / "belq" / "spec" / "phases" / folder)
    with pytest.raises(DatasheetError, match="1 samples of diff_quad_error_ps, at least two needed"):
        load(case).sampled("diff_quad_error_ps", "ff")


# ----------------------------------------------------------------------------
# The flow's die
# ----------------------------------------------------------------------------
def flow_log(case):
    return case / "run" / "belq" / "spec" / "flow" / "tt" / "command.log"


def test_flow_table_gives_the_die(case):
    table, left_out = datasheet_tables.flow_table(load(case))
    assert "| Die area " in table and "| 55538 um2 " in table and "| 43.0% " in table
    assert left_out == []


def test_a_log_without_the_die_leaves_it_out_and_says_so(case):
    edit(flow_log(case), "die_area_um2 = 55538.0\ncore_utilization_pct = 43.0\n", "")
    block = datasheet_tables.datasheet_blocks(load(case), RUN_NAME, LINES)["flow"]
    assert ("The flow bench's log in that run has no figure of the die area or the core utilization, so the table "
            "leaves them out.") in block
    assert "Die area" not in block and "Core utilization" not in block


def test_a_log_without_one_die_figure_leaves_out_only_that(case):
    edit(flow_log(case), "core_utilization_pct = 43.0\n", "")
    block = datasheet_tables.datasheet_blocks(load(case), RUN_NAME, LINES)["flow"]
    assert "has no figure of the core utilization, so the table leaves it out." in block
    assert "| 55538 um2 " in block


def test_a_log_without_a_required_flow_figure_fails(case):
    edit(flow_log(case), "cells = 2287\n", "")
    with pytest.raises(DatasheetError, match="flow/tt/command.log: no figure cells"):
        datasheet_tables.flow_table(load(case))


def test_garbled_die_figure_fails(case):
    edit(flow_log(case), "die_area_um2 = 55538.0", "die_area_um2 = 55538x")
    with pytest.raises(DatasheetError, match="unreadable figure line: die_area_um2 = 55538x"):
        datasheet_tables.flow_table(load(case))


# ----------------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------------
def test_missing_values_file_fails(case):
    run_file(case, "belq", "values.csv").unlink()
    with pytest.raises(DatasheetError, match="no values file"):
        load(case)


def test_text_in_the_value_column_fails(case):
    edit(run_file(case, "belq", "values.csv"), "range_low,ss,170.677,", "range_low,ss,fast,")
    with pytest.raises(DatasheetError, match=r"line 3: value 'fast' of range_low is not a number"):
        load(case)


def test_short_row_fails(case):
    edit(run_file(case, "belq", "values.csv"), "range_high,tt,1200.48,MHz,schematic", "range_high,tt,1200.48")
    with pytest.raises(DatasheetError, match=r"line 5: 3 fields, not 5"):
        load(case)


def test_unreadable_where_fails(case):
    edit(run_file(case, "belq", "values.csv"), "range_high,tt,", "range_high,tt at noon,")
    with pytest.raises(DatasheetError, match="unreadable row"):
        load(case)


def test_wrong_header_fails(case):
    edit(run_file(case, "belq", "values.csv"), "row,where,value,unit,netlist", "row,where,value")
    with pytest.raises(DatasheetError, match="header"):
        load(case)


def test_row_at_a_corner_twice_fails(case):
    edit(run_file(case, "belq", "values.csv"), "range_low,ff,337.445", "range_low,ss,337.445")
    with pytest.raises(DatasheetError, match="range_low at ss twice"):
        load(case)


def test_row_without_a_corner_it_holds_fails(case):
    edit(run_file(case, "belq", "values.csv"), "range_low,ff,337.445,MHz,schematic\n", "")
    with pytest.raises(DatasheetError, match="row range_low has no figure at ff"):
        load(case)


def test_row_not_in_the_configuration_fails(case):
    edit(run_file(case, "belq", "values.csv"), "flow_route,tt,0.0,,configured\n",
         "flow_route,tt,0.0,,configured\nbogus,tt,1.0,,configured\n")
    with pytest.raises(DatasheetError, match="row bogus is not in the configuration belq"):
        load(case)


def test_missing_spec_table_fails(case):
    run_file(case, "ring_core", "table.md").unlink()
    with pytest.raises(DatasheetError, match="no spec table"):
        load(case)


@pytest.mark.parametrize("old, new, message", [
    ("| Row | Limit | Worst |", "| Row | Bound | Worst |", "no table with the columns"),
    ("|---|---|---|---|---|---|---|---|", "|---|---|", "no table with the columns"),
    ("| flow_route | at most 0 | 0 |  |", "| flow_route | at most 0 | 0 |", r"line 13: unreadable line"),
    ("| met |\n| flow_route", "| met\n| flow_route", r"line 12: unreadable line"),
    ("| 0.076 | met |", "| 0.076 |  |", r"line 12: no row text or no status"),
])
def test_garbled_spec_table_fails(case, old, new, message):
    edit(run_file(case, "belq", "table.md"), old, new)
    with pytest.raises(DatasheetError, match=message):
        load(case)


def test_missing_report_fails(case):
    run_file(case, "ring_core", "report.json").unlink()
    with pytest.raises(DatasheetError, match="no report"):
        load(case)


@pytest.mark.parametrize("text, message", [
    ("{", "ring_core/report.json: Expecting property name"),
    ('{"name": "ring_core", "verdict": "FAIL"}', "no verdict or no checks.spec.items"),
    ('{"verdict": "", "checks": {"spec": {"items": []}}}', "verdict ''"),
    ('{"verdict": "FAIL", "checks": {"spec": {"items": [{"name": "x"}]}}}', "not a list of items with name"),
])
def test_garbled_report_fails(case, text, message):
    run_file(case, "ring_core", "report.json").write_text(text)
    with pytest.raises(DatasheetError, match=message):
        load(case)


@pytest.mark.parametrize("config, name", [("belq", "values.csv"), ("belq", "table.md"),
                                          ("ring_core", "report.json")])
def test_a_garbled_input_writes_nothing(case, capsys, config, name):
    run_file(case, config, name).write_text("garbled\n")
    before = [(case / doc).read_text() for doc in ("datasheet.rst", "README.md")]
    assert main_with_case(case) == 1
    assert capsys.readouterr().err.startswith("error: ")
    assert [(case / doc).read_text() for doc in ("datasheet.rst", "README.md")] == before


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
    edit(flow_log(case), "cells = 2287", "cells = 2287xyz")
    with pytest.raises(DatasheetError, match="unreadable figure line: cells = 2287xyz"):
        datasheet_tables.flow_table(load(case))


def test_missing_sample_log_fails(case):
    (case / "run" / "belq" / "spec" / "phases" / "ss_sample_2" / "command.log").unlink()
    with pytest.raises(DatasheetError, match="no command log of phases at ss_sample_2"):
        datasheet_tables.electrical_table(load(case), LINES)


def test_power_blocks_must_add_up(case):
    edit(case / "run" / "belq" / "spec" / "loop" / "ff" / "command.log", "power_ring_mw = 4.03909",
         "power_ring_mw = 3.5")
    with pytest.raises(DatasheetError, match="loop at ff: power_mw 6.43299 is not the sum"):
        datasheet_tables.power_table(load(case))


def test_bench_without_a_budget_fails(case):
    shutil.copytree(case / "run" / "belq" / "spec" / "vco", case / "run" / "belq" / "spec" / "extra")
    with pytest.raises(DatasheetError, match=r"benches run without a budget: \['extra'\]"):
        datasheet_tables.bench_times_table(load(case))


# ----------------------------------------------------------------------------
# Markers
# ----------------------------------------------------------------------------
def test_markers_missing_fail(case):
    run = load(case)
    blocks = datasheet_tables.readme_blocks(run, RUN_NAME, SUMMARY)
    replace = datasheet_markers.replace_tables
    with pytest.raises(DatasheetError, match="no markers for table summary"):
        replace("# README\n\nNo markers here.\n", blocks, RUN_NAME, "md")
    text = (case / "README.md").read_text()
    end = "<!-- end of the summary table generated by scripts/datasheet_tables.py -->\n"
    with pytest.raises(DatasheetError, match="start marker without an end marker"):
        replace(text.replace(end, ""), blocks, RUN_NAME, "md")
    start = text.splitlines(keepends=True)[4]
    with pytest.raises(DatasheetError, match="end marker of summary without a start marker"):
        replace(text.replace(start, ""), blocks, RUN_NAME, "md")
    with pytest.raises(DatasheetError, match="no table flow for this document"):
        replace(text.replace("the summary table", "the flow table"), blocks, RUN_NAME, "md")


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
    out = datasheet_markers.replace_tables(text, blocks, RUN_NAME, "rst")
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
            datasheet_markers.check_run_name(name)


def test_a_bench_without_a_budget_reads_none_in_the_plan():
    assert datasheet_tables.budget_text(None, "corner") == "none in the plan"
    assert datasheet_tables.budget_text(20, "corner") == "20 a corner"
