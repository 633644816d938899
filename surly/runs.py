"""What the sign-off runs simulated, from the files that signoff writes beside each run."""

# the drawn macro, core and load in one cell, and the heads that signoff writes over its extraction: the
# project's (scripts/parallel_mos.py on Magic's extraction) or Magic's own
DRAWN_CELL = "lna_macro"
EXTRACTED_HEADS = ("extracted by the project", "extracted by Magic")


def cell_netlist(spec_folder, bench, cell=DRAWN_CELL):
    """A cell's netlist in every run of a bench: extracted, schematic, or "" where the bench has no runs."""
    runs = sorted((spec_folder / bench).glob("*/cells.spice"))
    if not runs:
        return ""
    markers = {f"* {cell}, {head}" for head in EXTRACTED_HEADS}
    extracted = [bool(markers & {line.strip() for line in path.read_text().splitlines()}) for path in runs]
    if all(extracted):
        return "extracted"
    if not any(extracted):
        return "schematic"
    raise ValueError(f"bench {bench} ran on the extracted {cell} in some runs and not in others")


def netlist_label(spec_folder, bench):
    """The drawn macro's netlist in a bench's runs, in one word for a results table."""
    return cell_netlist(spec_folder, bench)
