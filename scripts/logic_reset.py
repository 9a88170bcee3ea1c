#!/usr/bin/env python3
# ============================================================================
# logic_reset.py              Icarus reset test of the logic
# ============================================================================
"""Icarus reset test of belq_logic: prints reset_unknowns = N.

bench/tb_logic_reset.sv holds every input but rst_n unknown through reset,
then runs the logic to lock, holds vi above and then below its window, stops
the reference, locks again, and counts the output bits that were unknown at
any sample after the release. The run must cover both locks, tracking pulses
both ways and the stopped reference, or it reads as a failure.
"""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "bench" / "tb_logic_reset.sv"
TOP = "tb_logic_reset"
PREFIX = "logic_reset: "
TIMEOUT_S = 600

COUNT_LINE = re.compile(r"^(output_bits|samples|lock_rises|reference_stops|up_pulses|down_pulses|unknown_bits)"
                        r" = (\d+)$")
UNKNOWN_LINE = re.compile(r"^unknown (\w+(?:\[\d+\])?) samples (\d+) first_ns (\d+(?:\.\d+)?)$")
KEYS = ("output_bits", "samples", "lock_rises", "reference_stops", "up_pulses", "down_pulses", "unknown_bits")


class ResetTestError(RuntimeError):
    pass


def rtl_files():
    """Every logic source but the d_cosim wrapper."""
    files = sorted(path for path in (ROOT / "rtl").glob("*.sv") if path.name != "belq_cosim.sv")
    if not files:
        raise ResetTestError(f"no RTL in {ROOT / 'rtl'}")
    return files


def parse(text):
    """The count of unknown output bits from the testbench's report."""
    counts = {}
    unknown = []
    done = False
    for line in text.splitlines():
        if not line.startswith(PREFIX):
            continue
        if done:
            raise ResetTestError(f"line after the end of the report: {line!r}")
        body = line[len(PREFIX):].strip()
        if body == "done":
            done = True
            continue
        match = COUNT_LINE.match(body)
        if match:
            if match.group(1) in counts:
                raise ResetTestError(f"{match.group(1)} given twice")
            counts[match.group(1)] = int(match.group(2))
            continue
        match = UNKNOWN_LINE.match(body)
        if match:
            unknown.append((match.group(1), int(match.group(2))))
            continue
        raise ResetTestError(f"unparsed line: {line!r}")

    if not done:
        raise ResetTestError("the report has no end line, so the run stopped early")
    missing = [key for key in KEYS if key not in counts]
    if missing:
        raise ResetTestError(f"the report lacks {', '.join(missing)}")
    if counts["output_bits"] == 0 or counts["samples"] == 0:
        raise ResetTestError("no output was sampled")
    if counts["lock_rises"] < 2 or counts["reference_stops"] != 1:
        raise ResetTestError(f"the run locked {counts['lock_rises']} times with {counts['reference_stops']} "
                             "reference stops; it must lock, lose the reference and lock again")
    if counts["up_pulses"] == 0 or counts["down_pulses"] == 0:
        raise ResetTestError(f"the run gave {counts['up_pulses']} up and {counts['down_pulses']} down tracking "
                             "pulses; it must track both ways")
    if len(unknown) != counts["unknown_bits"]:
        raise ResetTestError(f"{len(unknown)} unknown bits listed against a count of {counts['unknown_bits']}")
    if len({name for name, _ in unknown}) != len(unknown):
        raise ResetTestError("an unknown bit is listed twice")
    if counts["unknown_bits"] > counts["output_bits"]:
        raise ResetTestError("more unknown bits than outputs")
    for name, samples in unknown:
        if not 0 < samples <= counts["samples"]:
            raise ResetTestError(f"{name}: {samples} unknown samples of {counts['samples']}")
    return counts["unknown_bits"]


def run(folder):
    """Compile and run the testbench in folder; returns the simulator's output."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{TOP}.vvp"
    command = ["iverilog", "-g2012", "-o", str(image), "-s", TOP, str(BENCH)] + [str(path) for path in rtl_files()]
    result = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (folder / "iverilog.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not image.is_file():
        raise ResetTestError(f"iverilog failed, see {folder / 'iverilog.log'}")
    result = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL, timeout=TIMEOUT_S)
    (folder / "vvp.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ResetTestError(f"vvp exited with {result.returncode}, see {folder / 'vvp.log'}")
    return result.stdout


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--workdir", type=Path, help="run folder (default $SIGNOFF_DIR or build/logic_reset)")
    args = parser.parse_args()
    folder = args.workdir or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic_reset")
    try:
        unknown_bits = parse(run(folder))
    except (ResetTestError, subprocess.TimeoutExpired, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"reset_unknowns = {unknown_bits}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
