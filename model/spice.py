"""Block simulations for the Okemira model."""

import math
import os
import re
import subprocess

import numpy as np

PROJECT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOP = os.path.join(PROJECT, "ip", "okemira_top.spice")
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
FAILURES = ("timestep too small", "singular matrix", "no such vector", "simulation(s) aborted",
            "error:", "fatal", "could not find", "unknown subckt", "unknown model")


class ModelError(Exception):
    pass


class Corner:
    """The corner that signoff hands to a command bench."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        missing = [key for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER",
                                   "SIGNOFF_VDD", "SIGNOFF_TEMP") if not environ.get(key)]
        if missing:
            raise ModelError("not run by signoff: " + ", ".join(missing) + " unset")
        self.name = environ["SIGNOFF_CORNER"]
        self.folder = environ["SIGNOFF_DIR"]
        self.header = environ["SIGNOFF_HEADER"]
        self.netlist = environ["SIGNOFF_NETLIST"]
        try:
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.temp = float(environ["SIGNOFF_TEMP"])
        except ValueError as error:
            raise ModelError(f"garbled corner setting: {error}") from error
        for path in (self.header, self.netlist):
            if not os.path.isfile(path):
                raise ModelError(f"{path} is missing")


def write_init(folder):
    """Write the simulator start-up file into the run folder."""
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise ModelError("PDK_ROOT is unset")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in OSDI:
        path = os.path.join(kit, "ihp-sg13g2", "libs.tech", "ngspice", "osdi", name)
        if not os.path.isfile(path):
            raise ModelError(f"{path} is missing")
        lines.append(f"osdi {path}")
    with open(os.path.join(folder, ".spiceinit"), "w") as init:
        init.write("\n".join(lines) + "\n")


def parse_figures(text, names):
    """Read each 'name = value' line that a deck echoes; every name must be there, finite."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = match.group(2)
    figures = {}
    for name in names:
        if name not in found:
            raise ModelError(f"figure {name} was not printed")
        try:
            value = float(found[name])
        except ValueError as error:
            raise ModelError(f"figure {name} is garbled: {found[name]!r}") from error
        if not math.isfinite(value):
            raise ModelError(f"figure {name} is {value}")
        figures[name] = value
    return figures


def read_columns(path, columns):
    """Read an ngspice wrdata file as its x axis plus the named value columns."""
    if not os.path.isfile(path):
        raise ModelError(f"data file {path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ModelError(f"data file {path} is garbled: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != 2 * columns or not np.all(np.isfinite(data)):
        raise ModelError(f"data file {path} has shape {data.shape} or bad values, expected {2 * columns} columns")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(columns)]


def check_op(corner, name):
    """Fail when an operating point fell back to a transient that did not finish."""
    path = os.path.join(corner.folder, f"{name}.log")
    if not os.path.isfile(path):
        raise ModelError(f"{path} is missing")
    with open(path) as handle:
        log = handle.read().lower()
    if log.count("transient op started") != log.count("transient op finished successfully"):
        raise ModelError(f"{name}: an operating point fell back to a transient that failed")


def simulate(corner, name, body, names, top=True):
    """Run one deck at the corner and return the figures it echoes."""
    write_init(corner.folder)
    deck = os.path.join(corner.folder, f"{name}.sp")
    lines = [f"Okemira model {name}", f".include {corner.header}", f".include {corner.netlist}"]
    if top:
        lines.append(f".include {TOP}")
    with open(deck, "w") as handle:
        handle.write("\n".join(lines) + "\n" + body.strip() + "\n.end\n")

    # run in the corner's folder, so data files land beside the deck
    print(f"model: simulating {name} at {corner.name}", flush=True)
    result = subprocess.run(["ngspice", "-b", deck], cwd=corner.folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(corner.folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise ModelError(f"{name}: ngspice exited with {result.returncode}")
    lowered = unrecovered(log.lower())
    for failure in FAILURES:
        if failure in lowered:
            raise ModelError(f"{name}: the log says '{failure}'")
    return parse_figures(log, names)


def unrecovered(lowered):
    """The lowered log without the singular-matrix warnings that gmin stepping recovered from.

    ngspice warns of a singular matrix during a Newton step and then solves the
    operating point by gmin stepping. A warning counts as a failure unless the
    two solver notes after it say that gmin stepping started and completed.
    """
    lines = lowered.splitlines()
    kept = []
    for index, line in enumerate(lines):
        if "singular matrix" in line:
            notes = [later for later in lines[index + 1:] if later.strip()][:2]
            if len(notes) == 2 and "starting dynamic gmin stepping" in notes[0] \
                    and "dynamic gmin stepping completed" in notes[1]:
                continue
        kept.append(line)
    return "\n".join(kept)
