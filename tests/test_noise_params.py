import pathlib
import sys

import numpy as np
import pytest

SCRIPTS = pathlib.Path(__file__).resolve().parent.parent / "scripts"
if str(SCRIPTS) not in sys.path:
    sys.path.insert(0, str(SCRIPTS))

import noise_params  # noqa: E402

CORE = """.subckt lna_core g_in src drain vcas vb_mix en vdd vss
X0 x g src vss sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15
X102 g_in g sky130_fd_pr__cap_mim_m3_1 l=25.5 w=25.5
Cw0 drain g 1e-16
Cw29 g g_in 2.4e-13
Cw38 g vss 1.2e-13
Cw39 x g 4e-14
Cw40 x vss 5e-14
.ends lna_core
"""


# extracted netlist

def test_extracted_core_reads_a_signoff_cells_file(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("* The cells of bench band\n* lna_core, extracted by Magic\n" + CORE)
    assert "Cw38 g vss" in noise_params.extracted_core(path)


@pytest.mark.parametrize("text", [
    CORE,
    "* The cells of bench band\n" + CORE,
    "* The cells of bench band\n" + CORE.replace(".ends", "* lna_core, extracted by Magic\n.ends"),
    "* lna_core, extracted by Magic\n" + CORE.replace(".ends lna_core\n", ""),
    "* lna_core, extracted by Magic\n" + CORE.replace("lna_core", "lna_cascode"),
    "",
])
def test_extracted_core_rejects_other_files(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    with pytest.raises(ValueError):
        noise_params.extracted_core(path)


def test_extracted_core_rejects_a_missing_file(tmp_path):
    with pytest.raises(ValueError):
        noise_params.extracted_core(tmp_path / "cells.spice")


def test_gate_wiring_leaves_out_the_coupling_across_cb():
    assert noise_params.gate_wiring(CORE) == pytest.approx(1.6e-13 + 1e-16, rel=1e-12)
    assert noise_params.gate_wiring(noise_params.schematic_core()) == 0.0
    with pytest.raises(ValueError):
        noise_params.gate_wiring("Cw1 g vss 12f\n")


# classical relation

DEVICE = {"gm": 0.064, "gd0": 0.08, "cgg": 3.0e-13, "cgso": 1.0e-13, "cgdo": 1.0e-13, "cgbo": 0.0, "cgd": 0.0}


def noise_factor(relation, zs, gate_resistance):
    """F of the device behind a noisy series resistor, from the relation's own Fmin, Rn and Zopt."""
    fmin = 10 ** (relation["fmin_db"] / 10)
    ys = 1 / (zs + gate_resistance)
    yopt = 1 / relation["zopt_intrinsic"]
    return (1 + gate_resistance / zs.real) * (fmin + relation["rn_ohm"] / ys.real * abs(ys - yopt) ** 2)


def test_relation_without_gate_resistance_is_the_intrinsic_optimum():
    relation = noise_params.classical_zopt(DEVICE, 0.0)
    assert relation["zopt_with_rg"] == pytest.approx(relation["zopt_intrinsic"], rel=1e-12)
    assert relation["cgg_eff"] == pytest.approx(6.0e-13)
    assert relation["x_without_gate_noise_ohm"] == pytest.approx(1 / (noise_params.OMEGA * 6.0e-13))
    # the correlated gate noise sets the optimum reactance below 1/(omega C)
    assert 0.5 < relation["zopt_intrinsic"].imag / relation["x_without_gate_noise_ohm"] < 0.9


@pytest.mark.parametrize("gate_resistance", [1.1, 5.0])
def test_relation_with_gate_resistance_is_least_noise(gate_resistance):
    relation = noise_params.classical_zopt(DEVICE, gate_resistance)
    best = relation["zopt_with_rg"]
    assert best.imag == pytest.approx(relation["zopt_intrinsic"].imag)
    grid = np.linspace(1.0, 3 * best.real, 20001)
    factors = [noise_factor(relation, complex(r, best.imag), gate_resistance) for r in grid]
    assert best.real == pytest.approx(grid[int(np.argmin(factors))], abs=0.02)
    # rg's own noise moves the optimum up, not down by rg
    assert best.real > relation["zopt_intrinsic"].real
