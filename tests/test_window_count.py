# ============================================================================
# test_window_count.py        Registered window count against the old one
# ============================================================================
import re
import shutil
import subprocess

import pytest

ROOT_RTL = "rtl/belq_window_count.sv"
BENCH = "window_count_compare.sv"
REFERENCE = "belq_window_count_combinational.sv"


def compare(cases, tmp_path, registered):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on the PATH")
    image = tmp_path / "compare.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "window_count_compare",
                            str(cases / BENCH), str(cases / REFERENCE), str(registered)],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    found = dict(re.findall(r"window_count_compare: (\w+) = (\d+)", run.stdout))
    assert set(found) == {"compared", "changes", "differences"}, run.stdout
    return {name: int(value) for name, value in found.items()}


def test_registered_count_equals_combinational(cases, tmp_path):
    counts = compare(cases, tmp_path, cases.parent.parent / ROOT_RTL)
    assert counts["compared"] == 2000
    assert counts["changes"] > 1000
    assert counts["differences"] == 0


# A deliberate test bug in a copy: the count taken one reference cycle late.
def test_count_one_cycle_late_is_caught(cases, tmp_path):
    late = tmp_path / "belq_window_count.sv"
    text = (cases.parent.parent / ROOT_RTL).read_text()
    line = "count  <= mark ? binary_next - binary : binary_next - start;"
    assert line in text
    late.write_text(text.replace(line, "count  <= binary - start;"))
    assert compare(cases, tmp_path, late)["differences"] > 1000
