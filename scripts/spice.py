# ============================================================================
# spice.py                    Compose and run ngspice decks at a corner
# ============================================================================
"""Deck composition for the BELQ benches.

A bench body in bench/ holds no .include of models or cells. The runner
writes the title, the corner header, the cell netlists and the parameters
ahead of the body, runs ngspice in batch mode and returns every figure
printed as 'name = number'.
"""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DEV_HEADERS = Path(os.environ.get("BELQ_DEV_HEADERS", "/tmp/belq/headers"))
CELL_LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)")


class SimulationError(RuntimeError):
    pass


def corner_header(corner):
    """Header of the corner: signoff's own in a signoff run, else a development copy."""
    header = os.environ.get("SIGNOFF_HEADER")
    if header:
        return Path(header)
    path = DEV_HEADERS / f"{corner}.spice"
    if not path.exists():
        raise SimulationError(f"no corner header {path}")
    return path


def cell_netlists():
    """Cell netlists: signoff's in a signoff run, else the analog blocks and the kit's cells."""
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if netlist:
        return [Path(netlist)]
    blocks = sorted(p for p in (ROOT / "analog").glob("*.spice") if p.name != "belq_top.spice")
    return blocks + [CELL_LIBRARY]


def compose(body, corner="tt", params=None, includes=()):
    """Deck text: title, header, netlists, extra includes, parameters, body."""
    lines = Path(body).read_text().splitlines()
    title, rest = lines[0], lines[1:]
    deck = [title, f".include {corner_header(corner)}"]
    deck += [f".include {p}" for p in cell_netlists()]
    deck += [f".include {Path(p).resolve()}" for p in includes]
    for name, value in (params or {}).items():
        deck.append(f".param {name}={value}")
    deck += rest
    return "\n".join(deck) + "\n"


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    return figures


def run(body, workdir, corner="tt", params=None, includes=(), name=None, timeout=3600):
    """Run one deck in workdir; return its figures. Any ngspice error raises."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    name = name or Path(body).stem
    deck = workdir / f"{name}.spice"
    deck.write_text(compose(body, corner, params, includes))
    log = workdir / f"{name}.log"
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, capture_output=True,
                            text=True, timeout=timeout)
    log.write_text(result.stdout + result.stderr)
    failed = [l for l in (result.stdout + result.stderr).splitlines()
              if re.search(r"\berror\b|failed|singular matrix|timestep too small", l, re.I)
              and "errorcount" not in l.lower()]
    if result.returncode != 0 or failed:
        raise SimulationError(f"{deck}: ngspice failed ({result.returncode}): " + "; ".join(failed[:5]))
    return parse_figures(result.stdout)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("body")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--param", action="append", default=[], help="name=value")
    parser.add_argument("--include", action="append", default=[])
    parser.add_argument("--workdir", default=None)
    args = parser.parse_args()
    params = dict(p.split("=", 1) for p in args.param)
    workdir = args.workdir or os.environ.get("SIGNOFF_DIR") or f"/tmp/belq/run/{Path(args.body).stem}_{args.corner}"
    try:
        figures = run(args.body, workdir, args.corner, params, args.include)
    except (SimulationError, subprocess.TimeoutExpired) as error:
        print(error, file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
