#!/usr/bin/env python3
"""Magic's antenna check of a drawn cell, with a short report in build/antenna."""

import argparse
import dataclasses
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
MARKER = "antenna check end"

# The cell and the GDS come in through the environment, so that no path needs Tcl quoting.
# Extraction warnings are feedback entries too, so the feedback is cleared before the check
# and what is left afterwards belongs to antennacheck alone.
TCL = """\
crashbackups stop
gds read $env(ANTENNA_GDS)
set cell $env(ANTENNA_CELL)
if {[lsearch -exact [cellname list allcells] $cell] < 0} {
    puts "antenna check: no cell $cell in $env(ANTENNA_GDS)"
    quit -noprompt
}
load $cell
select top cell
puts "antenna check units [cif scale out]"

extract do local
extract no capacitance
extract no coupling
extract no resistance
extract no adjust
extract all
if {![file exists $cell.ext]} {
    puts "antenna check: no extraction of $cell"
    quit -noprompt
}

feedback clear
antennacheck debug
antennacheck
puts "antenna check end $cell [feedback count]"
flush stdout
quit -noprompt
"""

PROGRESS = ["Reading extract file.", "Building flattened netlist.", "Running antenna checks.", "antennacheck finished."]
CELL_LINE = re.compile(r"Cell: (\S+)")
PLANE_LINE = re.compile(r"Antenna violation detected at plane (\S+)")
RATIO_LINE = re.compile(r"Effective antenna ratio (\S+) > limit (\S+)")
RECT = r"\((-?\d+) (-?\d+)\) to \((-?\d+) (-?\d+)\)"
GATE_LINE = re.compile(r"Gate rect " + RECT)
ANTENNA_LINE = re.compile(r"Antenna rect " + RECT)
COUNT_LINE = re.compile(r"\d+ gates analyzed\.")
UNITS_LINE = re.compile(r"antenna check units (\S+)")
ERROR = re.compile(r"\berror\b|segmentation|core dumped|abort", re.IGNORECASE)
CHECK_LINES = (CELL_LINE, PLANE_LINE, RATIO_LINE, GATE_LINE, ANTENNA_LINE)
FET_CLASSES = {"mosfet", "msubckt", "asymmetric", "fet"}


class CheckError(Exception):
    """The check did not run to its end, or its output cannot be read."""


@dataclasses.dataclass
class Violation:
    plane: str
    ratio: float
    limit: float
    gate: tuple
    cell: str = ""
    net: str = "?"


def number(text, line):
    try:
        return float(text)
    except ValueError:
        raise CheckError(f"not a number in {line!r}") from None


def parse_log(text, cell):
    """Violations from Magic's output, and the microns per internal unit. Anything short of a full run raises CheckError."""
    lines = [line.strip() for line in text.splitlines()]
    if not any(lines):
        raise CheckError("Magic printed nothing")

    stops = [line for line in lines if line.startswith("antenna check: ")]
    if stops:
        raise CheckError(stops[0].removeprefix("antenna check: "))
    ends = [index for index, line in enumerate(lines) if line.startswith(MARKER)]
    if not ends:
        raise CheckError("no end marker, so Magic stopped before the check returned")
    marker = re.fullmatch(re.escape(MARKER) + r" (\S+) (\d+)", lines[ends[-1]])
    if not marker or marker.group(1) != cell:
        raise CheckError(f"end marker {lines[ends[-1]]!r} does not name {cell} and a feedback count")
    feedback = int(marker.group(2))

    if not any(line.startswith(f"Extracting {cell} into {cell}.ext") for line in lines):
        raise CheckError(f"Magic did not extract {cell}")
    units = [UNITS_LINE.fullmatch(line) for line in lines]
    units = [match.group(1) for match in units if match]
    if len(units) != 1:
        raise CheckError("no single line with the units")
    microns = number(units[0], "units")

    # the progress lines in order, then the violations between the last two
    position = 0
    where = {}
    for step in PROGRESS:
        try:
            position = lines.index(step, position)
        except ValueError:
            raise CheckError(f"Magic did not print {step!r}") from None
        where[step] = position
    start, end = where["Running antenna checks."], where["antennacheck finished."]
    if end > ends[-1]:
        raise CheckError("antennacheck finished after the end marker")

    for index, line in enumerate(lines[:ends[-1]]):
        if start < index < end:
            continue
        if any(pattern.fullmatch(line) for pattern in CHECK_LINES):
            raise CheckError(f"antenna output outside the check: {line!r}")
        if ERROR.search(line):
            raise CheckError(f"Magic reported {line!r}")

    body = [line for line in lines[start + 1:end] if line and not COUNT_LINE.fullmatch(line)]
    violations = []
    owner = ""
    index = 0
    while index < len(body):
        line = body[index]
        match = CELL_LINE.fullmatch(line)
        if match:
            owner = match.group(1)
            index += 1
            continue
        plane = PLANE_LINE.fullmatch(line)
        if not plane or index + 3 >= len(body):
            raise CheckError(f"unexpected line in the check: {line!r}")
        ratio = RATIO_LINE.fullmatch(body[index + 1])
        gate = GATE_LINE.fullmatch(body[index + 2])
        antenna = ANTENNA_LINE.fullmatch(body[index + 3])
        if not (ratio and gate and antenna):
            raise CheckError(f"violation on {plane.group(1)} is not followed by its ratio and rectangles")
        violations.append(Violation(plane.group(1), number(ratio.group(1), body[index + 1]),
                                    number(ratio.group(2), body[index + 1]),
                                    tuple(int(value) for value in gate.groups()), owner))
        owner = ""
        index += 4
    if owner:
        raise CheckError(f"Cell: {owner} is not followed by a violation")

    if bool(violations) != bool(feedback):
        raise CheckError(f"{len(violations)} violations printed but {feedback} areas marked")
    return violations, microns


def read_ext(path):
    """Transistors (lower left corner and gate node) and subcell uses of one .ext file."""
    devices = []
    uses = []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "device" and len(words) > 6 and words[1] in FET_CLASSES:
            nodes = re.findall(r'"([^"]*)"', line)
            if len(nodes) >= 2:
                devices.append((int(words[3]), int(words[4]), nodes[1]))
        elif words[0] == "fet" and len(words) > 9:
            nodes = re.findall(r'"([^"]*)"', line)
            if len(nodes) >= 2:
                devices.append((int(words[2]), int(words[3]), nodes[1]))
        elif words[0] == "use" and len(words) == 9 and "[" not in words[2]:
            uses.append((words[1], words[2], [int(value) for value in words[3:]]))
    return devices, uses


def into_child(rect, transform):
    """A rectangle in the parent's coordinates, moved into a subcell's through the inverse of its use transform."""
    a, b, c, d, e, f = transform
    det = a * e - b * d
    corners = []
    for x, y in ((rect[0], rect[1]), (rect[2], rect[3])):
        u, v = x - c, y - f
        corners.append(((e * u - b * v) // det, (a * v - d * u) // det))
    (x1, y1), (x2, y2) = corners
    return min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)


def gate_nets(folder, cell, rect, prefix="", cache=None):
    """Hierarchical names of the gate nodes of the transistors whose corner lies in rect."""
    cache = {} if cache is None else cache
    if cell not in cache:
        path = folder / f"{cell}.ext"
        cache[cell] = read_ext(path) if path.is_file() else ([], [])
    devices, uses = cache[cell]
    found = set()
    for x, y, gate in devices:
        if rect[0] <= x < rect[2] and rect[1] <= y < rect[3]:
            found.add(prefix + gate)
    for child, name, transform in uses:
        found |= gate_nets(folder, child, into_child(rect, transform), f"{prefix}{name}/", cache)
    return found


def name_nets(violations, folder, cell):
    cache = {}
    for violation in violations:
        nets = gate_nets(folder, cell, violation.gate, cache=cache)
        if len(nets) == 1:
            violation.net = nets.pop()


def count_devices(folder):
    return sum(len(read_ext(path)[0]) for path in folder.glob("*.ext"))


def report(cell, gds, violations, microns):
    lines = [f"Magic antenna check of {cell} from {gds}", f"Violations: {len(violations)}"]
    if violations:
        lines += ["", "| Net | Cell | Plane | Ratio | Limit | Gate at (um) |", "|---|---|---|---|---|---|"]
        for violation in violations:
            x = (violation.gate[0] + violation.gate[2]) / 2 * microns
            y = (violation.gate[1] + violation.gate[3]) / 2 * microns
            lines.append(f"| {violation.net} | {violation.cell or '-'} | {violation.plane} | {violation.ratio:g} "
                         f"| {violation.limit:g} | {x:.2f}, {y:.2f} |")
    return "\n".join(lines) + "\n"


def run_magic(gds, cell, folder):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CheckError("PDK_ROOT is not set")
    rcfile = pathlib.Path(pdk_root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not rcfile.is_file():
        raise CheckError(f"no {rcfile}")
    if not gds.is_file():
        raise CheckError(f"no {gds}")

    # stale .ext files would be read as this run's
    folder.mkdir(parents=True, exist_ok=True)
    for path in folder.iterdir():
        path.unlink()
    script = folder / "antenna.tcl"
    script.write_text(TCL)
    environment = dict(os.environ, ANTENNA_GDS=str(gds.resolve()), ANTENNA_CELL=cell)
    if not environment.get("HOME"):
        environment["HOME"] = str(folder)
    try:
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), script.name],
                                cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace")
    except FileNotFoundError:
        raise CheckError("magic is not on PATH") from None
    return result.returncode, result.stdout


def check(gds, cell, out):
    """Violations of one cell, with its report and Magic's log written to out."""
    folder = out / cell
    returncode, text = run_magic(gds, cell, folder)
    out.mkdir(parents=True, exist_ok=True)
    (out / f"{cell}.log").write_text(text)
    if returncode != 0:
        raise CheckError(f"magic exited with status {returncode}")
    violations, microns = parse_log(text, cell)
    if count_devices(folder) == 0:
        raise CheckError(f"the extraction of {cell} holds no transistor")
    name_nets(violations, folder, cell)
    (out / f"{cell}.txt").write_text(report(cell, gds, violations, microns))
    return violations


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=pathlib.Path)
    parser.add_argument("cell")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "build" / "antenna",
                        help="folder for the report, the log and the extraction")
    arguments = parser.parse_args(argv)

    report_path = arguments.out / f"{arguments.cell}.txt"
    try:
        violations = check(arguments.gds, arguments.cell, arguments.out)
    except Exception as error:
        # a crash here must not read as a violation, which is status 1
        arguments.out.mkdir(parents=True, exist_ok=True)
        report_path.write_text(f"Magic antenna check of {arguments.cell} from {arguments.gds}\n"
                               f"The check could not run: {error}\n")
        print(f"antenna: {arguments.cell}, the check could not run: {error}")
        return 2
    nets = ", ".join(f"{violation.net} ({violation.plane}, {violation.ratio:g})" for violation in violations)
    count = "1 violation" if len(violations) == 1 else f"{len(violations)} violations"
    shown = os.path.relpath(report_path) if report_path.is_absolute() else report_path
    print(f"antenna: {arguments.cell}, {count}" + (f": {nets}" if nets else "") + f" ({shown})")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
