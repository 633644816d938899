"""Batch ngspice runs for the scripts: one run in its own folder, its log checked for the failures that exit 0,
and the values it printed."""

import math
import pathlib
import subprocess

from surly.spice_data import NUMBER

# ngspice can print these and still exit 0; an R, C or L line with too few fields is dropped with a
# warning ("... is not a valid resistor instance line, ignored!") and the rest of the circuit simulated
FAILURE_MARKERS = (
    "Error",
    "error:",
    "could not find a valid modelname",
    "Timestep too small",
    "instance line, ignored",
)

# the default .spiceinit: with ngbehavior=hsa a multi-finger device is binned by its finger width W/nf,
# as the kit's own spinit asks for
HSA = "set ngbehavior=hsa\n"

# at most this many ngspice runs at once: runs are limited by count, never by wall-clock time
MAX_JOBS = 3


class SimulationError(RuntimeError):
    pass


def run(folder, deck_name, text=None, init=HSA):
    """Run folder/deck_name (written from text when given) and return the log.

    init is written as the folder's .spiceinit, which keeps a home one out. With init=None the folder
    gets none, and ngspice reads the one in SPICE_USERINIT_DIR (signoff's, with its OSDI models).
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init_file = folder / ".spiceinit"
    if init is None:
        init_file.unlink(missing_ok=True)
    else:
        init_file.write_text(init)
    deck = folder / deck_name
    if text is not None:
        deck.write_text(text)
    if not deck.is_file():
        raise SimulationError(f"{deck}: no such deck")

    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    log = result.stdout
    (folder / (deck.stem + ".log")).write_text(log)

    tail = "\n".join(log.splitlines()[-15:])
    if result.returncode != 0:
        raise SimulationError(f"{deck}: ngspice exited with {result.returncode}\n{tail}")
    for marker in FAILURE_MARKERS:
        if marker in log:
            raise SimulationError(f"{deck}: log reports '{marker}'\n{tail}")
    if init is not None and "ngbehavior=hsa" in init and "Compatibility modes selected: hs a" not in log:
        raise SimulationError(f"{deck}: ngspice did not take ngbehavior=hsa")
    return log


def printed_values(log):
    """name = number lines of a log, as floats; a name printed twice keeps its last value.

    Names are kept as printed (ngspice prints them in lower case). A line whose value is not one finite
    number (nan, inf, 0.8.1, a complex pair, trailing text) is left out, not read as a number.
    """
    values = {}
    for line in log.splitlines():
        if line.count("=") != 1:
            continue
        name, _, text = line.partition("=")
        name = name.strip()
        tokens = text.split()
        if not name or " " in name or len(tokens) != 1 or not NUMBER.fullmatch(tokens[0]):
            continue
        value = float(tokens[0])
        if math.isfinite(value):
            values[name] = value
    return values


def inner(name, model):
    """ngspice's name for the device of a subcircuit instance X<name> of a model, for @...[param] vectors."""
    return f"@m.x{name.lower()}.m{model}"
