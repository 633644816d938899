"""What the sign-off runs simulated, from the files that signoff writes beside each run."""

EXTRACTED = "* lna_core, extracted by Magic"


def core_netlist(spec_folder, bench):
    """The core's netlist in every run of a bench: extracted, schematic, or "" where the bench has no runs."""
    runs = sorted((spec_folder / bench).glob("*/cells.spice"))
    if not runs:
        return ""
    extracted = [EXTRACTED in path.read_text().splitlines()[:3] for path in runs]
    if all(extracted):
        return "extracted"
    if not any(extracted):
        return "schematic"
    raise ValueError(f"bench {bench} ran on the extracted core in some runs and not in others")
