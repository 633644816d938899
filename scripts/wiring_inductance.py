"""Series inductance of the macro's RF routes, from their drawn sizes, against the elements in cells/lna.spice.

The sizes are read off layout/lna_core.tcl, layout/lna_load.tcl and layout/lna_macro.tcl: length along the
current, width, and the metal. A strap drawn on two metals at once is taken on the thicker one alone, which
gives the larger inductance.
"""

import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from surly import wiring  # noqa: E402

# element name in cells/lna.spice: (what it stands for, [(metal, length um, width um), ...])
ROUTES = {
    "Lwire_g": ("g_in pin to Cb's tops, metal4 0.6 um wide along the core's left end",
                [("m4", 22.0, 0.6)]),
    "Lwire_src": ("M1's source plate to the src pin, the core's strap on metal2 and metal3",
                  [("m3", 22.1, 8.0)]),
    "Lwire_drain": ("M2's drain plate to Ct, the core's strap, the join across the gap and the load's bus; and "
                    "Ld's loop from the drain pin down the bus to Ct and up Ct's bottom plate to the vdd pin",
                    [("m3", 20.1, 8.0), ("m4", 22.4, 5.0), ("m4", 14.0, 5.0), ("m3", 14.0, 6.0)]),
}

ELEMENT = re.compile(r"^(L\w+)\s+\S+\s+\S+\s+([0-9.]+)p\b", re.MULTILINE)


def estimates():
    return {name: wiring.route_inductance(segments) for name, (_, segments) in ROUTES.items()}


def drawn_elements(text):
    """The route inductors of a netlist, in pH."""
    return {name: float(value) for name, value in ELEMENT.findall(text) if name.startswith("Lwire_")}


def main():
    values = estimates()
    elements = drawn_elements((ROOT / "cells" / "lna.spice").read_text())
    status = 0
    for name, (meaning, _) in ROUTES.items():
        estimate_ph = values[name] * 1e12
        written = elements.get(name)
        note = "missing from cells/lna.spice" if written is None else f"cells/lna.spice has {written:.1f} pH"
        if written is None or abs(written - round(estimate_ph, 1)) > 0.05:
            status = 1
        print(f"{name}  {estimate_ph:5.1f} pH  {note}  ({meaning})")
    extra = sorted(set(elements) - set(ROUTES))
    if extra:
        print(f"cells/lna.spice has route inductors that no route names: {', '.join(extra)}")
        status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
