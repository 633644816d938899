"""Touchstone files and the Smith chart, on a known two-port."""

import sys

import numpy as np
import pytest

from surly import kit

sys.path.insert(0, str(kit.ROOT / "scripts"))
import touchstone  # noqa: E402

FREQUENCY = np.linspace(1e9, 4e9, 301)


def known_s(points=FREQUENCY.size):
    # S11 1/3, S21 2/3 as for a series 50 ohm resistor, with S12 and S22 made distinct to catch a swap
    s = np.empty((points, 2, 2), dtype=complex)
    s[:, 0, 0] = 1 / 3
    s[:, 1, 0] = 2 / 3
    s[:, 0, 1] = 0.01j
    s[:, 1, 1] = -0.25 + 0.1j
    return s


def data_lines(path):
    return [line.split() for line in path.read_text().splitlines() if line and line[0] not in "!#"]


def test_file_columns_and_header(tmp_path):
    path = touchstone.write(tmp_path, "lna_tt", FREQUENCY, known_s(), "first line\nsecond line")
    assert path.name == "lna_tt.s2p"
    text = path.read_text()
    assert text.startswith("!first line\n!second line\n")
    assert "# GHz S RI R 50" in text

    rows = data_lines(path)
    assert len(rows) == FREQUENCY.size
    # a 2-port row is f, S11, S21, S12, S22, each as real and imaginary
    at_tone = [float(value) for value in rows[144]]
    assert at_tone == pytest.approx([2.44, 1 / 3, 0, 2 / 3, 0, 0, 0.01, -0.25, 0.1], abs=1e-12)


def test_file_reads_back(tmp_path):
    path = touchstone.write(tmp_path, "lna_ss_hot", FREQUENCY, known_s(), "ss_hot")
    network = touchstone.read(path)
    assert network.f == pytest.approx(FREQUENCY, rel=1e-12)
    assert network.s == pytest.approx(known_s(), abs=1e-12)
    assert np.all(network.z0 == 50)


def test_header_names_the_run():
    text = touchstone.header(kit.corners()["ss_cold"])
    assert "ss_cold (ss, 1.71 V, -40 C)" in text
    assert "extracted" in text
    assert "port 1 rf_in, port 2 rf_out" in text


@pytest.mark.parametrize("change", ["shape", "nan", "grid"])
def test_bad_network_fails(tmp_path, change):
    frequency, s = FREQUENCY, known_s()
    if change == "shape":
        s = s[:, :1, :]
    elif change == "nan":
        s[10, 1, 0] = np.nan
    elif change == "grid":
        frequency = frequency[::-1]
    with pytest.raises(ValueError):
        touchstone.write(tmp_path, "lna_tt", frequency, s, "")
    assert not (tmp_path / "lna_tt.s2p").exists()


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="no such"):
        touchstone.read(tmp_path / "lna_tt.s2p")


def test_garbled_file_fails(tmp_path):
    path = touchstone.write(tmp_path, "lna_tt", FREQUENCY, known_s(), "tt")
    lines = path.read_text().splitlines()
    lines[-1] = lines[-1].rsplit(" ", 3)[0]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        touchstone.read(path)


def test_smith_chart(tmp_path):
    path = touchstone.write(tmp_path, "lna_tt", FREQUENCY, known_s(), "tt")
    png = tmp_path / "s11_smith.png"
    touchstone.smith(path, png, "S11")
    assert png.read_bytes().startswith(b"\x89PNG")


def test_smith_chart_needs_the_band(tmp_path):
    frequency = np.linspace(1e9, 2e9, 11)
    path = touchstone.write(tmp_path, "lna_tt", frequency, known_s(11), "tt")
    with pytest.raises(ValueError, match="band"):
        touchstone.smith(path, tmp_path / "s11_smith.png", "S11")
