"""Corner headers for direct ngspice runs of the sky130 models (sizing and noise-parameter scripts)."""

import os
import pathlib
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "lna.limits.toml"

RESCAP = {None: "typical", "high": "high", "low": "low"}
PARAMETER_LEVEL = {None: "nom", "high": "high", "low": "low"}


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    combined = pathlib.Path(root) / "sky130A" / "libs.tech" / "combined"
    if not combined.is_dir():
        raise RuntimeError(f"no sky130A combined models under PDK_ROOT ({combined})")
    return combined


def corners():
    """Corners of the locked limits file, by name."""
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {corner["name"]: corner for corner in table["corner"]}


def header(corner, seed=1):
    """Model includes, temperature and supply for one corner, laid out as the sign-off decks get them."""
    if isinstance(corner, str):
        corner = corners()[corner]
    combined = pdk_root()
    process = corner["process"]
    res = corner.get("res")
    cap = corner.get("cap")
    rescap = f"res_{RESCAP[res]}__cap_{RESCAP[cap]}"
    lines = [
        f"* {corner['name']}: {process}, {corner['vdd']} V, {corner['temp']} C",
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {combined}/continuous/parameters_fet_{process}.spice",
        f".include {combined}/continuous/parameters_res_{PARAMETER_LEVEL[res]}.spice",
        f".include {combined}/continuous/parameters_cap_{PARAMETER_LEVEL[cap]}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {combined}/continuous/models_{part}.spice")
    lines += [
        f".include {combined}/corners/{process}.spice",
        f".include {combined}/corners/{process}/specialized_cells.spice",
        f".include {combined}/rescap/{rescap}.spice",
        f".include {combined}/rescap/{rescap}__lin.spice",
        f".option seed={seed}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    return "\n".join(lines) + "\n"


def prepare(folder):
    """Run folder with a local .spiceinit, so a home one stays out.

    ngbehavior=hsa makes ngspice bin a multi-finger device by its finger width, as the sign-off runs do;
    without it M1 (W = 476, nf = 238) lands in a wide-device bin and carries about 30% more current.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    return folder
