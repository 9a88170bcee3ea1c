#!/usr/bin/env python3
# ============================================================================
# track_logic.py              Icarus run of the tracking logic testbench
# ============================================================================
"""Icarus run of bench/tb_belq_track.sv: prints track_checks and track_failures.

The testbench drives belq_track and the register block through known cases and
reports each check with the value found and the value expected. A report that
stops early, repeats a check, garbles a line or disagrees with its own totals
reads as a failure of the run.
"""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "bench" / "tb_belq_track.sv"
RTL = [ROOT / "rtl" / "belq_track.sv", ROOT / "rtl" / "belq_registers.sv"]
TOP = "tb_belq_track"
PREFIX = "track_tb: "
TIMEOUT_S = 300

CHECK_LINE = re.compile(r"^(pass|fail) (\w+) found (-?\d+) expected (-?\d+)$")
TOTAL_LINE = re.compile(r"^(checks|failures) = (\d+)$")


class TrackTestError(RuntimeError):
    pass


def parse(text):
    """The checks of the testbench's report, as {name: (found, expected)}."""
    checks = {}
    totals = {}
    done = False
    for line in text.splitlines():
        if not line.startswith(PREFIX):
            continue
        if done:
            raise TrackTestError(f"line after the end of the report: {line!r}")
        body = line[len(PREFIX):].strip()
        if body == "done":
            done = True
            continue
        match = CHECK_LINE.match(body)
        if match:
            verdict, name, found, expected = match.groups()
            if name in checks:
                raise TrackTestError(f"check {name} given twice")
            if (verdict == "pass") != (found == expected):
                raise TrackTestError(f"check {name} reads {verdict} with {found} against {expected}")
            checks[name] = (int(found), int(expected))
            continue
        match = TOTAL_LINE.match(body)
        if match:
            if match.group(1) in totals:
                raise TrackTestError(f"{match.group(1)} given twice")
            totals[match.group(1)] = int(match.group(2))
            continue
        raise TrackTestError(f"unparsed line: {line!r}")

    if not done:
        raise TrackTestError("the report has no end line, so the run stopped early")
    if set(totals) != {"checks", "failures"}:
        raise TrackTestError("the report lacks its totals")
    if not checks:
        raise TrackTestError("the report holds no check")
    failed = [name for name, (found, expected) in checks.items() if found != expected]
    if totals["checks"] != len(checks) or totals["failures"] != len(failed):
        raise TrackTestError(f"{len(checks)} checks and {len(failed)} failures listed against totals "
                             f"{totals['checks']} and {totals['failures']}")
    return checks


def run(folder):
    """Compile and run the testbench in folder; returns the simulator's output."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{TOP}.vvp"
    command = ["iverilog", "-g2012", "-o", str(image), "-s", TOP, str(BENCH)] + [str(path) for path in RTL]
    result = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (folder / "iverilog.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not image.is_file():
        raise TrackTestError(f"iverilog failed, see {folder / 'iverilog.log'}")
    result = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL, timeout=TIMEOUT_S)
    (folder / "vvp.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise TrackTestError(f"vvp exited with {result.returncode}, see {folder / 'vvp.log'}")
    return result.stdout


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--workdir", type=Path, help="run folder (default $SIGNOFF_DIR or build/track_logic)")
    args = parser.parse_args()
    folder = args.workdir or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "track_logic")
    try:
        checks = parse(run(folder))
    except (TrackTestError, subprocess.TimeoutExpired, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    failed = [name for name, (found, expected) in checks.items() if found != expected]
    for name in failed:
        found, expected = checks[name]
        print(f"miss {name}: found {found}, expected {expected}")
    print(f"track_checks = {len(checks)}")
    print(f"track_failures = {len(failed)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
