# ============================================================================
# test_crossings_table.py     Crossings document from the runs' logs
# ============================================================================
import math
import shutil
import statistics

import pytest

import crossings_table
from crossings_table import CrossingsError

BENCHES = ["vco", "phases"]


@pytest.fixture
def runs(cases, tmp_path):
    shutil.copytree(cases / "crossings", tmp_path / "crossings")
    return tmp_path / "crossings"


def configuration():
    return crossings_table.configuration()


def document(root, benches=BENCHES):
    corners, rows = configuration()
    results = crossings_table.gather(root, ["ss_cold"], benches)
    return crossings_table.document(results, corners, rows, benches)


def row_line(text, name):
    lines = [line for line in text.splitlines() if line.startswith(f"| {name} ")]
    assert len(lines) == 1
    return lines[0]


# ----------------------------------------------------------------------------
# The cut-down mismatch run: three samples of the phases bench
# ----------------------------------------------------------------------------
QUADRATURE_ABOUT = "CK rise to DQS rise spacing less a quarter period at 800 MHz, untrimmed, mean and 3 sigma"
DUTY_ABOUT = "Duty cycle of each of the four outputs at 800 MHz, every mismatch sample"


def mismatch_spec(runs):
    return runs / "ss_cold" / "phases_mismatch" / "spec"


def sample_log(runs, sample):
    return mismatch_spec(runs) / "phases" / f"ss_cold_sample_{sample}" / "command.log"


def set_log_figure(runs, sample, name, value):
    log = sample_log(runs, sample)
    lines = [f"{name} = {value}" if line.startswith(f"{name} = ") else line for line in log.read_text().splitlines()]
    log.write_text("\n".join(lines) + "\n")


def table_line(runs, about, cells):
    table = mismatch_spec(runs) / "table.md"
    lines = [f"| {about} | {cells} |" if line.startswith(f"| {about} |") else line
             for line in table.read_text().splitlines()]
    table.write_text("\n".join(lines) + "\n")


def values_lines(runs, row, lines):
    values = mismatch_spec(runs) / "values.csv"
    kept = [line for line in values.read_text().splitlines() if not line.startswith(f"{row},")]
    values.write_text("\n".join(kept + lines) + "\n")


def set_duties(runs, duties, worst, status):
    """duties: [(sample, duty %, output)] in the order of values.csv; worst:
    (duty %, sample) that signoff's table names, with its status."""
    for sample, duty, output in duties:
        set_log_figure(runs, sample, "duty_pct", duty)
        log = sample_log(runs, sample)
        log.write_text("\n".join(f"worst duty: {output}" if line.startswith("worst duty:") else line
                                 for line in log.read_text().splitlines()) + "\n")
    values_lines(runs, "duty_cycle", [f"duty_cycle,ss_cold sample {s},{d},%,schematic" for s, d, _ in duties])
    numbers = [d for _, d, _ in duties]
    table_line(runs, DUTY_ABOUT, f"at least 47, at most 53 | {worst[0]:.5g} | % | ss_cold sample {worst[1]} | "
                                 f"{min(numbers):.5g} | {max(numbers):.5g} | {status}")


def set_quadrature(runs, errors, status):
    """errors: the samples' quadrature errors (ps), samples 1 on; returns the 3 sigma bounds."""
    for sample, error in enumerate(errors, 1):
        set_log_figure(runs, sample, "quad_error_ps", error)
    mean, spread = statistics.fmean(errors), 3 * statistics.stdev(errors)
    low, high = mean - spread, mean + spread
    where = f"ss_cold, 3sigma of {len(errors)} samples"
    values_lines(runs, "quadrature", [f'quadrature,"{where}",{low!r},ps,schematic',
                                      f'quadrature,"{where}",{high!r},ps,schematic'])
    worst = low if low - -10 < 10 - high else high
    table_line(runs, QUADRATURE_ABOUT, f"at least -10, at most 10 | {worst:.5g} | ps | {where} | {low:.5g} | "
                                       f"{high:.5g} | {status}")
    return low, high


# ----------------------------------------------------------------------------
# Known runs
# ----------------------------------------------------------------------------
def test_signoff_rows_keep_their_figure_and_verdict(runs):
    text = document(runs)
    assert "215.28 met on the schematic" in row_line(text, "range_low")
    assert "781.2 missed on the schematic" in row_line(text, "range_high")


def test_one_run_of_the_sampled_rows_is_given_unjudged(runs):
    text = document(runs)
    assert "-2.081 not judged (one run, no mismatch)" in row_line(text, "quadrature, one run")
    assert "46.5 not judged (one run, no mismatch)" in row_line(text, "duty_cycle, one run")
    assert "at least 47, at most 53" in row_line(text, "duty_cycle, one run")


def test_sampled_verdict_is_taken_from_the_mismatch_run(runs):
    text = document(runs)
    assert ("mean -0.8, 3 sigma 6.497 (-7.297 to 5.697) met on the schematic over 3 samples"
            in row_line(text, "quadrature"))
    assert ("47.6 at sample 2, dqs_c (samples from 47.6 to 52.2) met on the schematic over 3 samples"
            in row_line(text, "duty_cycle"))
    assert "at least 47, at most 53" in row_line(text, "duty_cycle")
    section = text.split("2. Rows at each crossing")[1].split("+--")[0]
    assert "over the 3 samples of the phases bench's mismatch run" in section
    assert "marked '(one run, no mismatch)'" in section


def test_sampled_figures_without_a_row_are_given_as_mean_and_3_sigma(runs):
    section = document(runs).split("2. Rows at each crossing")[1].split("3. Runs")[0]
    header = [line for line in section.splitlines() if line.startswith("| Crossing ")][-1]
    assert [cell.strip() for cell in header.split("|")[5:-1]] == [
        "CK crossing, 3 samples (ps)", "Differential quadrature, 3 samples (ps)",
        "Ring quadrature, 3 samples (ps)", "Ring differential quadrature, 3 samples (ps)"]
    line = [line for line in section.splitlines() if line.startswith("| ss_cold ")][-1]
    cross = [10.8, 12.9, 11.5]
    assert [cell.strip() for cell in line.split("|")[5:-1]] == [
        f"mean {statistics.fmean(cross):.4g}, 3 sigma {3 * statistics.stdev(cross):.4g}",
        "mean -0.8333, 3 sigma 10.2", "mean -0.3, 3 sigma 3.161", "mean 0.1, 3 sigma 1.2"]


def test_cpu_minutes_add_up_over_the_runs(runs):
    text = document(runs)
    assert "The runs took 7.4 CPU minutes in all." in text
    assert row_line(text, "ss_cold  | ring_table").split("|")[3:5] == [" 0           ", " 4.40        "]
    assert [cell.strip() for cell in row_line(text, "ss_cold  | phases, 3 samples").split("|")[2:6]] == [
        "phases, 3 samples", "0", "0.90", "3c6af0e"]


def test_misses_are_listed(runs):
    text = document(runs)
    misses = text.split("4. Failures and misses")[1]
    assert "- range_high at ss_cold" in misses
    assert "one run" not in misses
    assert "range_low at ss_cold" not in misses
    assert "- duty_cycle at ss_cold" not in misses and "quadrature" not in misses


def test_stretch_misses_are_listed_apart(runs):
    table = runs / "ss_cold" / "vco" / "spec" / "table.md"
    table.write_text(table.read_text().replace("missed on the schematic |", "missed on the schematic (stretch) |"))
    misses = document(runs).split("4. Failures and misses")[1]
    binding, stretch = misses.split("These stretch rows, which gate nothing, were not met:")
    assert "range_high" not in binding
    assert "- range_high at ss_cold: 781.2 missed on the schematic (stretch)" in stretch


def test_crossings_are_described_from_the_configuration(runs):
    text = document(runs)
    assert "| ss_cold  | ss      | 1.71       | -40" in text


def test_operating_point_of_the_phases_run(runs):
    section = document(runs).split("2. Rows at each crossing")[1].split("3. Runs")[0]
    lines = [line for line in section.splitlines() if line.startswith("| ss_cold ")]
    assert [cell.strip() for cell in lines[-1].split("|")[1:5]] == ["ss_cold", "15", "none", "none"]


def test_failed_bench_is_listed_with_its_error(runs):
    (runs / "ss_cold" / "phases.status").write_text("1\n")
    log = runs / "ss_cold" / "phases" / "spec" / "phases" / "ss_cold" / "command.log"
    log.write_text("error: ngspice failed (1): timestep too small\n")
    text = document(runs)
    failures = text.split("4. Failures and misses")[1]
    assert "- phases at ss_cold: error: ngspice failed (1): timestep too small" in failures
    assert row_line(text, "ss_cold  | phases").split("|")[3:5] == [" 1           ", " none        "]
    assert "none no figure" in row_line(text, "duty_cycle, one run")


def test_notes_are_cited_by_title(cases, runs):
    notes = crossings_table.note_titles(cases / "crossings_notes" / "titled")
    assert notes == ["Crossings: a case with a title"]
    corners, rows = configuration()
    results = crossings_table.gather(runs, ["ss_cold"], BENCHES)
    text = crossings_table.document(results, corners, rows, BENCHES, notes)
    assert text.split("5. Notes")[1].count('- "Crossings: a case with a title"') == 1


def test_note_without_a_title_fails(cases):
    with pytest.raises(CrossingsError):
        crossings_table.note_titles(cases / "crossings_notes" / "untitled")


# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------
def test_limits_worded_as_signoff_words_them():
    assert crossings_table.limit_text({"max": 400}) == "at most 400"
    assert crossings_table.limit_text({"min": 800}) == "at least 800"
    assert crossings_table.limit_text({"min": -10, "max": 10}) == "at least -10, at most 10"


# ----------------------------------------------------------------------------
# Missing and garbled runs
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("name", ["vco.status", "vco.commit", "vco.log", "vco/spec/table.md",
                                  "vco/spec/vco/ss_cold/command.log"])
def test_missing_file_fails(runs, name):
    (runs / "ss_cold" / name).unlink()
    with pytest.raises(CrossingsError):
        document(runs)


def test_missing_bench_fails(runs):
    with pytest.raises(CrossingsError):
        document(runs, BENCHES + ["model"])


@pytest.mark.parametrize("status", ["", "passed"])
def test_garbled_status_fails(runs, status):
    (runs / "ss_cold" / "vco.status").write_text(status)
    with pytest.raises(CrossingsError):
        document(runs)


def test_table_with_another_header_fails(runs):
    table = runs / "ss_cold" / "vco" / "spec" / "table.md"
    table.write_text(table.read_text().replace("| Worst |", "| Value |"))
    with pytest.raises(CrossingsError):
        document(runs)


def test_table_line_with_a_cell_missing_fails(runs):
    table = runs / "ss_cold" / "vco" / "spec" / "table.md"
    table.write_text(table.read_text().replace(" | MHz | ss_cold | 215.28", " | ss_cold | 215.28"))
    with pytest.raises(CrossingsError):
        document(runs)


def test_row_that_no_configuration_describes_fails(runs):
    table = runs / "ss_cold" / "vco" / "spec" / "table.md"
    table.write_text(table.read_text().replace("Lowest output frequency", "Lowest frequency"))
    with pytest.raises(CrossingsError):
        document(runs)


def test_passed_run_without_cpu_time_fails(runs):
    log = runs / "ss_cold" / "vco" / "spec" / "vco" / "ss_cold" / "command.log"
    log.write_text("fmin_mhz = 215.28\nfmax_mhz = 781.2\n")
    with pytest.raises(crossings_table.bench_times.TimesError):
        document(runs)


def test_figure_printed_twice_fails(runs):
    log = runs / "ss_cold" / "phases" / "spec" / "phases" / "ss_cold" / "command.log"
    log.write_text(log.read_text() + "duty_pct = 49.0\n")
    with pytest.raises(CrossingsError):
        document(runs)


def test_unknown_crossing_fails(runs, tmp_path, monkeypatch, capsys):
    monkeypatch.setattr("sys.argv", ["crossings_table.py", str(runs), "--crossing", "nokit_cold",
                                     "--bench", "vco", "--out", str(tmp_path / "out.rst")])
    assert crossings_table.main() == 1
    assert "no corner nokit_cold" in capsys.readouterr().err
    assert not (tmp_path / "out.rst").exists()


# ----------------------------------------------------------------------------
# The mismatch run
# ----------------------------------------------------------------------------
def test_miss_of_the_duty_under_mismatch_is_listed(runs):
    set_duties(runs, [(1, 48.1, "ck_t"), (2, 46.8, "dqs_c"), (3, 52.2, "ck_c")], (46.8, 2),
               "missed on the schematic")
    (runs / "ss_cold" / "phases_mismatch.status").write_text("1\n")
    text = document(runs)
    misses = text.split("4. Failures and misses")[1].split("These figures of the one run")[0]
    assert ("- duty_cycle at ss_cold: 46.8 at sample 2, dqs_c (samples from 46.8 to 52.2) missed on the "
            "schematic over 3 samples") in misses
    assert "- phases, 3 samples at ss_cold: no error line in its logs" in misses
    assert "quadrature" not in misses


def test_miss_of_the_quadrature_under_mismatch_is_listed(runs):
    low, high = set_quadrature(runs, [-9.0, 4.0, -1.0], "missed on the schematic")
    assert low < -10
    misses = document(runs).split("4. Failures and misses")[1]
    assert (f"- quadrature at ss_cold: mean {(low + high) / 2:.4g}, 3 sigma {(high - low) / 2:.4g} "
            f"({low:.4g} to {high:.4g}) missed on the schematic over 3 samples") in misses


@pytest.mark.parametrize("order", [[1, 2, 3], [3, 2, 1]])
@pytest.mark.parametrize("duties, worst", [
    ({1: (49.0, "ck_t"), 2: (47.6, "dqs_c"), 3: (52.5, "ck_c")}, (52.5, 3, "ck_c")),      # met, high side
    ({1: (49.0, "ck_t"), 2: (47.4, "dqs_c"), 3: (52.5, "ck_c")}, (47.4, 2, "dqs_c")),     # met, low side
    ({1: (46.8, "dqs_t"), 2: (50.1, "ck_t"), 3: (53.5, "dqs_c")}, (53.5, 3, "dqs_c")),    # both out
    ({1: (46.4, "dqs_t"), 2: (50.1, "ck_t"), 3: (53.5, "dqs_c")}, (46.4, 1, "dqs_t")),
])
def test_worst_sample_is_chosen_right(runs, order, duties, worst):
    status = "met on the schematic" if 47 <= worst[0] <= 53 else "missed on the schematic"
    set_duties(runs, [(k, *duties[k]) for k in order], worst[:2], status)
    cell = row_line(document(runs), "duty_cycle")
    assert f"{worst[0]:.4g} at sample {worst[1]}, {worst[2]} (samples from" in cell
    assert f"{status} over 3 samples" in cell


def test_worst_that_is_not_at_a_sample_fails(runs):
    table = mismatch_spec(runs) / "table.md"
    table.write_text(table.read_text().replace("| % | ss_cold sample 2 |", "| % | ss_cold |"))
    with pytest.raises(CrossingsError, match="not at a sample"):
        document(runs)


def test_failed_mismatch_run_is_listed_with_its_error(runs):
    (runs / "ss_cold" / "phases_mismatch.status").write_text("1\n")
    sample_log(runs, 2).write_text("error: ngspice failed (1): timestep too small\n")
    values_lines(runs, "quadrature", [])
    values_lines(runs, "duty_cycle", [])
    table_line(runs, QUADRATURE_ABOUT, "at least -10, at most 10 |  | ps |  |  |  | not measured")
    table_line(runs, DUTY_ABOUT, "at least 47, at most 53 |  | % |  |  |  | not measured")
    text = document(runs)
    failures = text.split("4. Failures and misses")[1]
    assert ("- phases, 3 samples at ss_cold: 1 of 3 samples failed; sample 2: error: ngspice failed (1): "
            "timestep too small") in failures
    assert "- duty_cycle at ss_cold: none not measured over 3 samples" in failures
    assert "- quadrature at ss_cold: none not measured over 3 samples" in failures
    assert [cell.strip() for cell in row_line(text, "ss_cold  | phases, 3 samples").split("|")[2:5]] == [
        "phases, 3 samples", "1", "0.58"]
    section = text.split("2. Rows at each crossing")[1].split("3. Runs")[0]
    line = [line for line in section.splitlines() if line.startswith("| ss_cold ")][-1]
    ring = [-1.4, -0.2]
    assert [cell.strip() for cell in line.split("|")[5:-1]][2] == (
        f"mean {statistics.fmean(ring):.4g}, 3 sigma {3 * statistics.stdev(ring):.4g} (2 of 3 samples)")


def test_mismatch_run_that_timed_out_gives_signoffs_line(runs):
    (runs / "ss_cold" / "phases_mismatch.status").write_text("1\n")
    sample_log(runs, 3).write_text("netlist: ring_core extracted\n")
    values_lines(runs, "quadrature", [])
    values_lines(runs, "duty_cycle", [])
    table_line(runs, QUADRATURE_ABOUT, "at least -10, at most 10 |  | ps |  |  |  | not measured")
    table_line(runs, DUTY_ABOUT, "at least 47, at most 53 |  | % |  |  |  | not measured")
    line = ("phases ss_cold mismatch: 1 of 3 runs failed: the command of bench phases took longer than 2 "
            "minutes; see build/crossings/ss_cold/phases_mismatch/spec/phases/ss_cold_sample_3/command.log")
    log = runs / "ss_cold" / "phases_mismatch.log"
    log.write_text(line + "\n" + log.read_text().split("\n", 1)[1])
    failures = document(runs).split("4. Failures and misses")[1]
    assert f"- phases, 3 samples at ss_cold: {line}" in failures


@pytest.mark.parametrize("name", ["phases_mismatch.status", "phases_mismatch.commit", "phases_mismatch.log",
                                  "phases_mismatch/spec/table.md", "phases_mismatch/spec/values.csv",
                                  "phases_mismatch/spec/phases/ss_cold_sample_2/command.log"])
def test_missing_file_of_the_mismatch_run_fails(runs, name):
    (runs / "ss_cold" / name).unlink()
    with pytest.raises(CrossingsError):
        document(runs)


def test_missing_mismatch_run_fails(runs):
    shutil.rmtree(runs / "ss_cold" / "phases_mismatch")
    for name in ("status", "commit", "log"):
        (runs / "ss_cold" / f"phases_mismatch.{name}").unlink()
    with pytest.raises(CrossingsError):
        document(runs)


def test_mismatch_run_without_samples_fails(runs):
    shutil.rmtree(mismatch_spec(runs) / "phases")
    with pytest.raises(CrossingsError, match="no mismatch samples"):
        document(runs)


def test_benches_without_phases_need_no_mismatch_run(runs):
    shutil.rmtree(runs / "ss_cold" / "phases_mismatch")
    assert "phases, " not in document(runs, ["vco"])


@pytest.mark.parametrize("old, new", [
    ("row,where,value,unit,netlist", "row,where,value,unit"),                 # another header
    ("duty_cycle,ss_cold sample 2,47.6,%,schematic", "duty_cycle,ss_cold sample 2,low,%,schematic"),
    ("duty_cycle,ss_cold sample 2,47.6,%,schematic", "duty_cycle,ss_cold sample 2,nan,%,schematic"),
    ("duty_cycle,ss_cold sample 2,47.6,%,schematic", "duty_cycle,ss_cold sample 2,47.6,%"),
    ("duty_cycle,ss_cold sample 1", "other_row,ss_cold sample 1"),
])
def test_garbled_values_fail(runs, old, new):
    values = mismatch_spec(runs) / "values.csv"
    assert old in values.read_text()
    values.write_text(values.read_text().replace(old, new))
    with pytest.raises(CrossingsError):
        document(runs)


@pytest.mark.parametrize("old, new", [
    (DUTY_ABOUT, "Duty cycle of each output"),
    ("| ss_cold, 3sigma of 3 samples |", "| ss_cold, 3sigma of 3 samples | extra |"),
])
def test_garbled_mismatch_table_fails(runs, old, new):
    table = mismatch_spec(runs) / "table.md"
    assert old in table.read_text()
    table.write_text(table.read_text().replace(old, new))
    with pytest.raises(CrossingsError):
        document(runs)


@pytest.mark.parametrize("status", ["", "passed"])
def test_garbled_mismatch_status_fails(runs, status):
    (runs / "ss_cold" / "phases_mismatch.status").write_text(status)
    with pytest.raises(CrossingsError):
        document(runs)


def test_passed_mismatch_sample_without_cpu_time_fails(runs):
    log = sample_log(runs, 1)
    log.write_text(log.read_text().replace("cpu_minutes = 0.3\n", ""))
    with pytest.raises(crossings_table.bench_times.TimesError):
        document(runs)
