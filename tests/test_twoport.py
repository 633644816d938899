"""S-parameters from port voltages and currents, on two-ports with known answers."""

import math

import numpy as np
import pytest

from surly import post, twoport

Z0 = 50.0
NAMES = ["frequency", "v(rf_in)", "i(vsense1)", "v(rf_out)", "i(vsense2)"]


def port_runs(y, terminations=(Z0, Z0)):
    """Port voltages and currents of a two-port of admittance y, one run per port driven with 1 V EMF.

    y is indexed [frequency, port, port]; each port sees its termination, driven or not.
    """
    y = np.asarray(y, dtype=complex)
    admittance = np.diag([1 / z for z in terminations])
    emf = np.diag([1 / z for z in terminations])
    voltage = np.linalg.solve(y + admittance, np.broadcast_to(emf, y.shape))
    return voltage, y @ voltage


def expected_s(y):
    identity = np.eye(2)
    return (identity - Z0 * y) @ np.linalg.inv(identity + Z0 * y)


def series_resistor(ohms, points=1):
    g = 1 / ohms
    return np.broadcast_to(np.array([[g, -g], [-g, g]], dtype=complex), (points, 2, 2))


def write(path, frequency, voltage, current, run):
    """One run as the sparams deck writes it: complex vectors as real and imaginary columns under one name."""
    columns = [voltage[:, 0, run], current[:, 0, run], voltage[:, 1, run], current[:, 1, run]]
    header = ["frequency"] + [name for name in NAMES[1:] for _ in range(2)]
    data = [frequency] + [part for column in columns for part in (column.real, column.imag)]
    rows = np.column_stack(data)
    text = " ".join(header) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n"
    path.write_text(text)


def run_files(folder, y, frequency, terminations=(Z0, Z0)):
    voltage, current = port_runs(y, terminations)
    for run, name in enumerate(twoport.PORT_FILES):
        write(folder / name, frequency, voltage, current, run)


# conversion

def test_series_50_ohm_resistor():
    s = twoport.scattering(*port_runs(series_resistor(50.0)))
    assert s[0] == pytest.approx(np.array([[1 / 3, 2 / 3], [2 / 3, 1 / 3]]), abs=1e-12)


def test_l_pad_keeps_its_ports_apart():
    # series 50 ohm from port 1, then 50 ohm to ground at port 2
    y = series_resistor(50.0).copy()
    y[0, 1, 1] += 1 / 50
    s = twoport.scattering(*port_runs(y))
    assert s[0, 0, 0] == pytest.approx(0.2, abs=1e-12)
    assert s[0, 1, 1] == pytest.approx(-0.2, abs=1e-12)
    assert s[0, 1, 0] == pytest.approx(0.4, abs=1e-12)
    assert s[0, 0, 1] == pytest.approx(0.4, abs=1e-12)


def test_unilateral_amplifier():
    # y11 1/200, y21 100 mS, y22 1/100: S11 0.6, S22 1/3, S21 -2 z0 y21 / ((1 + z0 y11)(1 + z0 y22))
    y = np.array([[[1 / 200, 0], [0.1, 1 / 100]]], dtype=complex)
    s = twoport.scattering(*port_runs(y))
    assert s[0] == pytest.approx(np.array([[0.6, 0], [-16 / 3, 1 / 3]]), abs=1e-12)


def test_terminations_drop_out():
    # any independent terminations, a DC block at port 2 among them, give the same S
    frequency = np.array([1e9, 2.44e9, 4e9])
    y = np.array([[[0.012 + 0.004j, -0.0004j], [-0.08 + 0.03j, 0.006 + 0.009j]]] * 3)
    y[1, 0, 0] += 0.002j
    block = 1 / (2j * np.pi * frequency * 1e-10)
    voltage, current = [], []
    for index in range(3):
        v, i = port_runs(y[index:index + 1], terminations=(Z0, Z0 + block[index]))
        voltage.append(v[0])
        current.append(i[0])
    s = twoport.scattering(np.array(voltage), np.array(current))
    for index in range(3):
        assert s[index] == pytest.approx(expected_s(y[index]), abs=1e-12)
    assert s[1] == pytest.approx(twoport.scattering(*port_runs(y[1:2], terminations=(75.0, 20.0 - 5j)))[0], abs=1e-12)


@pytest.mark.parametrize("change", ["shape", "nan", "same_run", "z0", "text"])
def test_bad_port_data_fails(change):
    voltage, current = port_runs(series_resistor(50.0, points=2))
    z0 = Z0
    if change == "shape":
        current = current[:, :, :1]
    elif change == "nan":
        voltage = voltage.copy()
        voltage[1, 0, 0] = np.nan
    elif change == "same_run":
        voltage = voltage[:, :, [0, 0]]
        current = current[:, :, [0, 0]]
    elif change == "z0":
        z0 = 0.0
    elif change == "text":
        voltage = np.full(voltage.shape, "x")
    with pytest.raises(ValueError):
        twoport.scattering(voltage, current, z0)


# bench files

def test_sparams_figures(tmp_path):
    frequency = np.linspace(1e9, 4e9, 301)
    y = np.broadcast_to(np.array([[1 / 200, -1e-4], [0.1, 1 / 100]], dtype=complex), (301, 2, 2))
    run_files(tmp_path, y, frequency, terminations=(Z0, Z0 + 1 / (2j * np.pi * 2.44e9 * 1e-7)))
    figures = post.sparams(tmp_path)
    expected = expected_s(y[0])
    assert figures["s11_db"] == pytest.approx(20 * math.log10(abs(expected[0, 0])), abs=1e-6)
    assert figures["s21_db"] == pytest.approx(20 * math.log10(abs(expected[1, 0])), abs=1e-6)
    assert figures["s12_db"] == pytest.approx(20 * math.log10(abs(expected[0, 1])), abs=1e-6)
    assert figures["s22_db"] == pytest.approx(20 * math.log10(abs(expected[1, 1])), abs=1e-6)
    # by hand: determinant 1.9, S21 -10 / 1.9, S22 0.6 / 1.9, so a swap or a factor of 2 shows
    assert figures["s21_db"] == pytest.approx(20 * math.log10(10 / 1.9), abs=1e-6)
    assert figures["s22_db"] == pytest.approx(20 * math.log10(0.6 / 1.9), abs=1e-6)


def test_read_run_series_resistor(tmp_path):
    frequency = np.linspace(1e9, 4e9, 301)
    run_files(tmp_path, series_resistor(50.0, points=301), frequency)
    grid, s = twoport.read_run(tmp_path)
    assert grid == pytest.approx(frequency)
    assert twoport.value_at(grid, s, 2.44e9) == pytest.approx(np.array([[1 / 3, 2 / 3], [2 / 3, 1 / 3]]), abs=1e-9)


def test_off_grid_frequency_fails():
    frequency = np.linspace(1e9, 4e9, 7)
    with pytest.raises(ValueError, match="not on the sweep"):
        twoport.value_at(frequency, frequency, 2.44e9)


def test_missing_port_run_fails(tmp_path):
    run_files(tmp_path, series_resistor(50.0, points=11), np.linspace(1e9, 4e9, 11))
    (tmp_path / twoport.PORT_FILES[1]).unlink()
    with pytest.raises(ValueError):
        post.sparams(tmp_path)


def test_garbled_port_run_fails(tmp_path):
    run_files(tmp_path, series_resistor(50.0, points=11), np.linspace(1e9, 4e9, 11))
    path = tmp_path / twoport.PORT_FILES[0]
    path.write_text(path.read_text().replace("e+09", "e+O9", 1))
    with pytest.raises(ValueError):
        post.sparams(tmp_path)


def test_port_runs_on_different_grids_fail(tmp_path):
    frequency = np.linspace(1e9, 4e9, 301)
    voltage, current = port_runs(series_resistor(50.0, points=301))
    write(tmp_path / twoport.PORT_FILES[0], frequency, voltage, current, 0)
    write(tmp_path / twoport.PORT_FILES[1], frequency * 1.001, voltage, current, 1)
    with pytest.raises(ValueError, match="different frequencies"):
        twoport.read_run(tmp_path)
