"""One batch ngspice run in its own folder, with the log checked for the failures that exit 0."""

import pathlib
import subprocess

# ngspice can print these and still exit 0
FAILURE_MARKERS = ("Error", "error:", "could not find a valid modelname", "Timestep too small")


class SimulationError(RuntimeError):
    pass


def run(folder, deck_name, text=None, init="set ngbehavior=hsa\n"):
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
    """name = number lines of a log, as floats; a name printed twice keeps its last value."""
    values = {}
    for line in log.splitlines():
        if line.count("=") != 1:
            continue
        name, _, text = line.partition("=")
        name = name.strip()
        if not name or " " in name:
            continue
        try:
            values[name] = float(text.split()[0])
        except (ValueError, IndexError):
            continue
    return values
