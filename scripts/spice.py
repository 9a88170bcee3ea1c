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
import tempfile
import threading
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
CELL_LIBRARY = PDK / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
KIT_SPINIT = PDK / "libs.tech/ngspice/spinit"
LIMITS = ROOT / "signoff/belq.limits.toml"
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)\b")
FAILURE = re.compile(r"^\s*error\b|\bfailed!|timestep too small|simulation interrupted|"
                     r"no such (vector|variable)", re.I)
VMID_SHARE = 0.4722
SCALE = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class SimulationError(RuntimeError):
    pass


class Figures(dict):
    """Figures of one run, with its ngspice process's own CPU minutes."""
    cpu_minutes = 0.0


def corner_vdd(corner):
    """Supply of the corner: signoff's in a signoff run, else the limits file's."""
    if os.environ.get("SIGNOFF_VDD"):
        return float(os.environ["SIGNOFF_VDD"])
    corners = {c["name"]: c for c in tomllib.loads(LIMITS.read_text())["corner"]}
    if corner not in corners:
        raise SimulationError(f"no corner {corner} in {LIMITS}")
    return float(corners[corner]["vdd"])


def corner_vmid(corner):
    """vmid of the corner, the bias block's share of its supply."""
    return VMID_SHARE * corner_vdd(corner)


def corner_header(corner, workdir):
    """Header of the corner: signoff's own in a signoff run, else one written from the limits file."""
    header = os.environ.get("SIGNOFF_HEADER")
    if header:
        return Path(header)
    corners = {c["name"]: c for c in tomllib.loads(LIMITS.read_text())["corner"]}
    if corner not in corners:
        raise SimulationError(f"no corner {corner} in {LIMITS}")
    c = corners[corner]
    models = PDK / "libs.tech/combined"
    rescap = f"res_{c.get('res', 'typical')}__cap_{c.get('cap', 'typical')}"
    lines = [f"* {corner}, development header",
             ".param mc_mm_switch=0", ".param mc_pr_switch=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1",
             f".include {models}/continuous/parameters_fet_{c['process']}.spice",
             f".include {models}/continuous/parameters_res_{c.get('res', 'nom')}.spice",
             f".include {models}/continuous/parameters_cap_{c.get('cap', 'nom')}.spice"]
    lines += [f".include {models}/continuous/models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [f".include {models}/corners/{c['process']}.spice",
              f".include {models}/corners/{c['process']}/specialized_cells.spice",
              f".include {models}/rescap/{rescap}.spice",
              f".include {models}/rescap/{rescap}__lin.spice",
              f".temp {c['temp']}", f".param vdd={c['vdd']}"]
    path = Path(workdir) / f"header_{corner}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def cell_netlists():
    """Cell netlists: signoff's in a signoff run, else the analog blocks and the kit's cells."""
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if netlist:
        return [Path(netlist)]
    blocks = sorted(p for p in (ROOT / "analog").glob("*.spice") if p.name != "belq_top.spice")
    return blocks + [CELL_LIBRARY]


def extracted_cells(extracted, folder):
    """A cell netlist for runs outside signoff: the ring core as extracted
    from its layout (`signoff extract`), written in with its heading, and
    every other block from its schematic."""
    others = [Path(p).resolve() for p in cell_netlists() if Path(p).name != "ring_core.spice"]
    path = Path(folder) / "cells_extracted.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(Path(extracted).read_text().rstrip("\n") + "\n" + "".join(f".include {p}\n" for p in others))
    return path


def use_extracted(extracted, folder):
    """Outside signoff, the runs take the extracted ring core (extracted_cells)."""
    if os.environ.get("SIGNOFF_HEADER") or os.environ.get("SIGNOFF_NETLIST"):
        raise SimulationError("--extracted is for runs outside signoff, which gives its own netlist")
    try:
        os.environ["SIGNOFF_NETLIST"] = str(extracted_cells(extracted, folder))
    except OSError as error:
        raise SimulationError(str(error)) from None


def compose(body, corner="tt", params=None, includes=(), workdir=None):
    """Deck text: title, header, netlists, extra includes, parameters, body."""
    workdir = Path(workdir or os.environ.get("SIGNOFF_DIR") or Path(body).resolve().parent)
    lines = Path(body).read_text().splitlines()
    title, rest = lines[0], lines[1:]
    deck = [title, f".include {corner_header(corner, workdir)}"]
    deck += [f".include {p}" for p in cell_netlists()]
    deck += [f".include {Path(p).resolve()}" for p in includes]
    for name, value in (params or {}).items():
        deck.append(f".param {name}={value}")
    deck += rest
    return "\n".join(deck) + "\n"


def parse_figures(text):
    """Figures printed as 'name = number', with SPICE scale suffixes.

    A name printed twice with different values raises, because a search or a
    repeated measure would otherwise hand back whichever came last.
    """
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        suffix = match.group(3).lower()
        if suffix not in SCALE:
            raise SimulationError(f"unreadable figure line: {line.strip()}")
        name, value = match.group(1).lower(), float(match.group(2)) * SCALE[suffix]
        if name in figures and figures[name] != value:
            raise SimulationError(f"figure {name} printed twice with different values")
        figures[name] = value
    return figures


def start_up(workdir):
    """Outside a signoff run, ngspice starts with the kit's own settings
    (HSPICE-compatible parsing of the models, among others), which a
    .spiceinit in the run's folder gives it. Signoff gives its runs their
    start-up settings itself, so nothing is written there."""
    if os.environ.get("SIGNOFF_HEADER"):
        return
    try:
        text = KIT_SPINIT.read_text()
    except OSError as error:
        raise SimulationError(f"the kit's ngspice settings cannot be read: {error}") from None
    (Path(workdir) / ".spiceinit").write_text("* copied from the kit's ngspice settings by scripts/spice.py\n"
                                              + text + "set num_threads=1\n")


def run_ngspice(deck, timeout):
    """ngspice in batch mode on deck, in its folder. Returns the exit code,
    stdout, stderr and the process's own CPU minutes, which stay right when
    several runs of one bench go at once."""
    expired = threading.Event()
    with tempfile.TemporaryFile("w+") as out, tempfile.TemporaryFile("w+") as err:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=out, stderr=err,
                                   stdin=subprocess.DEVNULL)
        timer = threading.Timer(timeout, lambda: (expired.set(), process.kill()))
        timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
        process.returncode = os.waitstatus_to_exitcode(status)
        out.seek(0)
        err.seek(0)
        stdout, stderr = out.read(), err.read()
    if expired.is_set():
        raise subprocess.TimeoutExpired(["ngspice", "-b", deck.name], timeout, stdout, stderr)
    return process.returncode, stdout, stderr, (usage.ru_utime + usage.ru_stime) / 60.0


def run(body, workdir, corner="tt", params=None, includes=(), name=None, timeout=3600, require=()):
    """Run one deck in workdir; return its figures. Any ngspice error or missing figure raises."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    name = name or Path(body).stem
    deck = workdir / f"{name}.spice"
    deck.write_text(compose(body, corner, params, includes, workdir))
    log = workdir / f"{name}.log"
    start_up(workdir)
    code, stdout, stderr, minutes = run_ngspice(deck, timeout)
    log.write_text(stdout + stderr)
    failed = [l for l in (stdout + stderr).splitlines() if FAILURE.search(l)]
    if code != 0 or failed:
        raise SimulationError(f"{deck}: ngspice failed ({code}): " + "; ".join(failed[:5]))
    figures = Figures(parse_figures(stdout))
    figures.cpu_minutes = minutes
    missing = [name for name in require if name not in figures]
    if missing:
        raise SimulationError(f"{deck}: no figure {', '.join(missing)}")
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("body")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--param", action="append", default=[], help="name=value")
    parser.add_argument("--include", action="append", default=[])
    parser.add_argument("--workdir", default=None)
    args = parser.parse_args()
    params = dict(p.split("=", 1) for p in args.param)
    workdir = args.workdir or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "run" / f"{Path(args.body).stem}_{args.corner}"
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
