#!/usr/bin/env python3
# ============================================================================
# bench_times.py              CPU time of each bench at each corner
# ============================================================================
"""CPU minutes of each bench at each corner, read from a signoff run's logs.

Every bench of the project prints its own CPU time, as cpu_minutes or
cpu_s, in the command log that signoff keeps for it under
build/signoff/NAME/spec/BENCH/CORNER/command.log. The last such line of a
log is taken. A missing log, or a log without a CPU line, is an error. A
bench with mismatch samples has a folder CORNER_sample_N for each, and its
samples' minutes are added up under the corner.
"""
import argparse
import re
import sys
from pathlib import Path

CORNER_ORDER = ("tt", "ss", "ff")
SAMPLE_FOLDER = re.compile(r"^(.+)_sample_\d+$")


class TimesError(RuntimeError):
    pass


def corner_key(name):
    """Sort key: the corners in CORNER_ORDER first, any other after them by name."""
    return (CORNER_ORDER.index(name) if name in CORNER_ORDER else len(CORNER_ORDER), name)


def cpu_minutes(log):
    """The bench's CPU minutes from the last cpu_minutes or cpu_s line of log."""
    try:
        lines = Path(log).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise TimesError(f"{log}: {error}") from None
    found = None
    for line in lines:
        name, equals, value = (part.strip() for part in line.partition("="))
        if not equals or name not in ("cpu_minutes", "cpu_s"):
            continue
        try:
            number = float(value)
        except ValueError:
            raise TimesError(f"{log}: unreadable line '{line}'") from None
        if number < 0:
            raise TimesError(f"{log}: negative CPU time in '{line}'")
        found = number if name == "cpu_minutes" else number / 60.0
    if found is None:
        raise TimesError(f"{log}: no cpu_minutes or cpu_s line")
    return found


def corner_of(folder_name):
    """The corner of a run folder: CORNER, or CORNER_sample_N for a sample."""
    match = SAMPLE_FOLDER.match(folder_name)
    return match.group(1) if match else folder_name


def bench_times(spec, samples=None):
    """{bench: {corner: CPU minutes}} for every bench folder under spec, the
    samples of a corner added up; samples, if given, receives
    {bench: {corner: number of sample folders}}."""
    spec = Path(spec)
    benches = sorted(p for p in spec.iterdir() if p.is_dir()) if spec.is_dir() else []
    if not benches:
        raise TimesError(f"{spec}: no bench folders")
    times = {}
    for bench in benches:
        folders = [p for p in bench.iterdir() if p.is_dir()]
        if not folders:
            raise TimesError(f"{bench}: no corner folders")
        row, counts = {}, {}
        for folder in folders:
            corner = corner_of(folder.name)
            row[corner] = row.get(corner, 0.0) + cpu_minutes(folder / "command.log")
            if corner != folder.name:
                counts[corner] = counts.get(corner, 0) + 1
        times[bench.name] = {c: row[c] for c in sorted(row, key=corner_key)}
        if samples is not None and counts:
            samples[bench.name] = counts
    return times


def table(times, samples=None):
    """The times as an RST grid of bench rows and corner columns, a corner's
    sample count beside its sum."""
    samples = samples or {}
    corners = sorted({c for row in times.values() for c in row}, key=corner_key)
    header = ["Bench"] + corners

    def cell(bench, row, corner):
        if corner not in row:
            return "no run"
        count = samples.get(bench, {}).get(corner)
        return f"{row[corner]:.1f}" + (f" ({count} sample{'s' if count > 1 else ''})" if count else "")

    rows = [[bench] + [cell(bench, row, c) for c in corners] for bench, row in times.items()]
    widths = [max(len(r[k]) for r in [header] + rows) for k in range(len(header))]

    def line(char):
        return "+" + "+".join(char * (w + 2) for w in widths) + "+"

    def cells(row):
        return "|" + "|".join(f" {v:<{w}} " for v, w in zip(row, widths)) + "|"

    out = [line("-"), cells(header), line("=")]
    for row in rows:
        out += [cells(row), line("-")]
    return "\n".join(out)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", help="a signoff run's folder, such as build/signoff/belq")
    args = parser.parse_args()
    try:
        samples = {}
        times = bench_times(Path(args.run) / "spec", samples)
    except TimesError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(table(times, samples))
    return 0


if __name__ == "__main__":
    sys.exit(main())
