#!/usr/bin/env python3
"""First-cut sizes of the quadrature mixer from the gm/ID tables of scripts/gmid_sweep.py."""

import json
import math
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from surly import gmid  # noqa: E402
from surly.gmid import TableError  # noqa: E402

GENERATOR = "scripts/size_mixer.py"
OUT = ROOT / "build" / "sizing"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")
VDD = {"tt": 1.8, "ss_hot": 1.71, "ss_cold": 1.71, "ff_hot": 1.89, "ff_cold": 1.89}

# MG is a mirror of M3 at vb_mix, which Rmix and Rmb tie to vb without a DC drop
IREF = 100e-6
M3_WIDTH = 8.0
M3B_WIDTH = 12.0
MG_WIDTH = 24.0

# conversion gain budget: the LNA's least gain over the corners (signoff/lna.toml, gain row, ff_hot), the
# switching loss of a pair with finite edges, and a margin for the first cut
TARGET_DB = 30.0
LNA_GAIN_MIN_DB = 22.6
SWITCHING_LOSS_DB = 1.5
MARGIN_DB = 3.0
RES_SPREAD = 0.15

# RL's noise at rf_out against MG's channel noise, both through the pair: 2 / (gamma gm RL) of it. With lp
# high MG's gm halves, so RL is sized there for a quarter.
GAMMA = 1.0
RL_NOISE_SHARE = 0.25

IF_POLE_HZ = 25e6
NEXT_STAGE_F = 0.5e-12
SWITCH_GM_ID = 10.0
LO_HZ = 2.438e9
GATE_WIRE_F = 30e-15
DRIVER_F = 12e-15


def at_current_density(table, density):
    """The table's row where the current per um of width is density."""
    vgs = gmid.crossing(table["vgs_v"], table["id_w_a_per_um"], density)
    return gmid.row_at(table, vgs)


def drawn(cell, device):
    """W, nf and L of one device as cells/CELL.spice draws it."""
    text = (ROOT / "cells" / f"{cell}.spice").read_text()
    for line in text.splitlines():
        if line.split()[:1] == [device]:
            values = dict(re.findall(r"\b(W|L|nf|w|l)=([0-9.]+)", line))
            return {key.lower(): float(value) for key, value in values.items()}
    raise ValueError(f"cells/{cell}.spice has no {device}")


def size():
    sizes = {"corners": {}}
    for corner in CORNERS:
        table = gmid.load_table("nfet_01v8", 0.15, corner)
        # M3 carries the reference at the mirror's gate voltage, and MG shares that voltage
        mirror = at_current_density(table, IREF / M3_WIDTH)
        current = mirror["id_w_a_per_um"] * MG_WIDTH
        low_power = IREF * MG_WIDTH / (M3_WIDTH + M3B_WIDTH)
        low_power_row = at_current_density(table, low_power / MG_WIDTH)
        sizes["corners"][corner] = {
            "vgs_v": mirror["vgs_v"],
            "gm_lp_s": low_power_row["gm_id_per_v"] * low_power,
            "mg_current_a": current,
            "mg_current_lp_a": low_power,
            "gm_id": mirror["gm_id_per_v"],
            "gm_s": mirror["gm_id_per_v"] * current,
            "switch_density_a_per_um": at_current_density_gm_id(table, SWITCH_GM_ID),
            "switch_cgg_f_per_um": at_current_density(table, current / 8.0)["cgg_f"] / 2.0,
        }

    # RL from the corner of least gm, at its low resistor value
    weakest = min(CORNERS, key=lambda corner: sizes["corners"][corner]["gm_s"])
    mixer_db = TARGET_DB - LNA_GAIN_MIN_DB + SWITCHING_LOSS_DB + MARGIN_DB
    gm = sizes["corners"][weakest]["gm_s"]
    rl_gain = 10 ** (mixer_db / 20) * math.pi / (2 * gm) / (1 - RES_SPREAD)
    rl_noise = 2 / (GAMMA * sizes["corners"]["tt"]["gm_lp_s"] * RL_NOISE_SHARE)
    rl = max(rl_gain, rl_noise)
    cl = 1 / (2 * math.pi * IF_POLE_HZ * rl) - NEXT_STAGE_F

    # IF level at the corner of least headroom, with RL high
    headroom = {corner: VDD[corner] - rl * (1 + RES_SPREAD) * sizes["corners"][corner]["mg_current_a"] / 2
                for corner in ("ss_cold", "ss_hot")}

    # a switch that carries MG's whole current at gm/ID of 10 steers it within a few tens of mV
    tt = sizes["corners"]["tt"]
    switch_width = tt["mg_current_a"] / tt["switch_density_a_per_um"]
    switch_gate = tt["switch_cgg_f_per_um"] * switch_width
    line_power = (switch_gate + GATE_WIRE_F + DRIVER_F) * VDD["tt"] ** 2 * LO_HZ

    sizes.update({
        "weakest_corner": weakest,
        "mixer_gain_db": mixer_db,
        "rl_gain_ohm": rl_gain,
        "rl_noise_ohm": rl_noise,
        "rl_ohm": rl,
        "cl_f": cl,
        "if_dc_v": headroom,
        "switch_width_um": switch_width,
        "switch_gate_f": switch_gate,
        "line_power_w": line_power,
        "drawn": {"mg": drawn("mixer_core", "Xmg"), "switch": drawn("mixer_core", "Xsp"),
                  "rl": drawn("mixer_core", "Xrlp"), "cl": drawn("mixer_core", "Xclp")},
    })
    return sizes


def at_current_density_gm_id(table, target):
    """Current per um of width where gm/ID falls to target."""
    vgs = gmid.crossing(table["vgs_v"], table["gm_id_per_v"], target)
    return gmid.row_at(table, vgs)["id_w_a_per_um"]


def report(sizes):
    rows = ["| Corner | Mirror VGS (V) | MG current (mA) | gm/ID (1/V) | gm (mS) | With lp high (mA) | gm with lp high (mS) |",
            "|---|---|---|---|---|---|---|"]
    for corner, values in sizes["corners"].items():
        rows.append(f"| {corner} | {values['vgs_v']:.3f} | {1e3 * values['mg_current_a']:.3f} | {values['gm_id']:.1f} "
                    f"| {1e3 * values['gm_s']:.2f} | {1e3 * values['mg_current_lp_a']:.3f} | {1e3 * values['gm_lp_s']:.2f} |")
    drawn_rl, drawn_cl = sizes["drawn"]["rl"], sizes["drawn"]["cl"]
    lines = [
        f"<!-- generated by {GENERATOR} from the gm/ID tables in build/gmid -->",
        "# Mixer sizes",
        "",
        f"Each transconductor MG is {MG_WIDTH:g} um at L = 0.15 um, so that the two cores are the 48 um gate that the LNA was "
        f"tuned with. Its gate sits at vb_mix, which is M3's gate voltage, so MG carries Iref times {MG_WIDTH:g}/{M3_WIDTH:g} "
        "at the drain voltage of the tables (0.6 V). The tables give:",
        "",
        *rows,
        "",
        f"The mixer must give {sizes['mixer_gain_db']:.1f} dB from rf_out to the IF ({TARGET_DB:g} dB less the LNA's least "
        f"{LNA_GAIN_MIN_DB:g} dB, plus {SWITCHING_LOSS_DB:g} dB of switching loss and {MARGIN_DB:g} dB of margin) at "
        f"{sizes['weakest_corner']}, the corner of least gm, with RL {100 * RES_SPREAD:.0f}% low. (2/pi) gm RL then needs "
        f"RL = {sizes['rl_gain_ohm'] / 1e3:.2f} kohm. RL's own noise, referred to rf_out through the pair, is "
        f"2 / (gamma gm RL) of MG's channel noise. With lp high MG's gm is {1e3 * sizes['corners']['tt']['gm_lp_s']:.2f} mS at tt, "
        f"so RL must be {sizes['rl_noise_ohm'] / 1e3:.2f} kohm for a share of {RL_NOISE_SHARE:g} (gamma {GAMMA:g}). "
        f"RL is then {sizes['rl_ohm'] / 1e3:.2f} kohm. The IF outputs sit at "
        + ", ".join(f"{value:.2f} V at {corner}" for corner, value in sizes["if_dc_v"].items())
        + f" with RL {100 * RES_SPREAD:.0f}% high. CL puts the IF pole at {IF_POLE_HZ / 1e6:g} MHz with the next stage's "
        f"{NEXT_STAGE_F * 1e12:g} pF: {sizes['cl_f'] * 1e12:.2f} pF.",
        "",
        f"A switch that carries MG's whole current at gm/ID {SWITCH_GM_ID:g} is {sizes['switch_width_um']:.1f} um wide, with "
        f"{sizes['switch_gate_f'] * 1e15:.1f} fF of gate. With {GATE_WIRE_F * 1e15:g} fF of wire and about "
        f"{DRIVER_F * 1e15:g} fF of driver, each LO line takes C V^2 f = {sizes['line_power_w'] * 1e3:.2f} mW at tt.",
        "",
        "| Device | Drawn |",
        "|---|---|",
        f"| MG | W = {sizes['drawn']['mg']['w']:g} um, nf = {sizes['drawn']['mg']['nf']:g}, L = {sizes['drawn']['mg']['l']:g} um |",
        f"| MS+, MS- | W = {sizes['drawn']['switch']['w']:g} um, nf = {sizes['drawn']['switch']['nf']:g}, L = {sizes['drawn']['switch']['l']:g} um |",
        f"| RL | res_high_po w = {drawn_rl['w']:g} um, l = {drawn_rl['l']:g} um |",
        f"| CL | cap_mim_m3_1 {drawn_cl['w']:g} by {drawn_cl['l']:g} um |",
        "",
        "The drawn RL and CL come from the conversion bench, which measures the gain and IF pole that these hand "
        "figures only estimate: MG's drain sits lower than the tables' 0.6 V, and the resistor's heads add to its body.",
    ]
    return "\n".join(lines) + "\n"


def main():
    try:
        sizes = size()
    except (TableError, ValueError, OSError) as error:
        print(f"size_mixer: {error}", file=sys.stderr)
        return 1
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "mixer.md").write_text(report(sizes))
    (OUT / "mixer.json").write_text(json.dumps(sizes, indent=2) + "\n")
    print(f"size_mixer: RL {sizes['rl_ohm'] / 1e3:.2f} kohm, CL {sizes['cl_f'] * 1e12:.2f} pF, "
          f"switch {sizes['switch_width_um']:.1f} um; build/sizing/mixer.md")
    return 0


if __name__ == "__main__":
    sys.exit(main())
