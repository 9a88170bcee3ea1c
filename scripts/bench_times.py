#!/usr/bin/env python3
# ============================================================================
# bench_times.py              CPU time of each bench at each corner
# ============================================================================
"""CPU minutes of each bench at each corner, read from a signoff run's logs.

Every bench of the project prints its own CPU time, as cpu_minutes or
cpu_s, in the command log that signoff keeps for it under
build/signoff/NAME/spec/BENCH/CORNER/command.log. The last such line of a
log is taken. A missing log, or a log without a CPU line, is an error.
"""
import argparse
import sys
from pathlib import Path

CORNER_ORDER = ("tt", "ss", "ff")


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


def bench_times(spec):
    """{bench: {corner: CPU minutes}} for every bench folder under spec."""
    spec = Path(spec)
    benches = sorted(p for p in spec.iterdir() if p.is_dir()) if spec.is_dir() else []
    if not benches:
        raise TimesError(f"{spec}: no bench folders")
    times = {}
    for bench in benches:
        corners = sorted((p for p in bench.iterdir() if p.is_dir()), key=lambda p: corner_key(p.name))
        if not corners:
            raise TimesError(f"{bench}: no corner folders")
        times[bench.name] = {c.name: cpu_minutes(c / "command.log") for c in corners}
    return times


def table(times):
    """The times as an RST grid of bench rows and corner columns."""
    corners = sorted({c for row in times.values() for c in row}, key=corner_key)
    header = ["Bench"] + corners
    rows = [[bench] + [f"{row[c]:.1f}" if c in row else "no run" for c in corners]
            for bench, row in times.items()]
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
        times = bench_times(Path(args.run) / "spec")
    except TimesError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(table(times))
    return 0


if __name__ == "__main__":
    sys.exit(main())
