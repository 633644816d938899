"""What the sign-off runs simulated, from the files that signoff writes beside each run."""

EXTRACTED = "* lna_core, extracted by Magic"
DRAWN_CELLS = ("lna_core", "lna_load")


def cell_netlist(spec_folder, bench, cell="lna_core"):
    """A cell's netlist in every run of a bench: extracted, schematic, or "" where the bench has no runs."""
    runs = sorted((spec_folder / bench).glob("*/cells.spice"))
    if not runs:
        return ""
    marker = f"* {cell}, extracted by Magic"
    extracted = [marker in (line.strip() for line in path.read_text().splitlines()) for path in runs]
    if all(extracted):
        return "extracted"
    if not any(extracted):
        return "schematic"
    raise ValueError(f"bench {bench} ran on the extracted {cell} in some runs and not in others")


def core_netlist(spec_folder, bench):
    return cell_netlist(spec_folder, bench, "lna_core")


def netlist_label(spec_folder, bench):
    """Both drawn cells' netlists in one word or phrase for a results table."""
    states = {cell: cell_netlist(spec_folder, bench, cell) for cell in DRAWN_CELLS}
    if not any(states.values()):
        return ""
    if all(state == "extracted" for state in states.values()):
        return "extracted"
    if all(state == "schematic" for state in states.values()):
        return "schematic"
    return ", ".join(f"{cell} {state}" for cell, state in states.items())
