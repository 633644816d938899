"""S-parameters from port voltages and currents of small-signal runs, one run per driven port."""

import numpy as np

from surly.spice_data import read_wrdata

PORT_FILES = ("sparams_port1.txt", "sparams_port2.txt")
PORT_VECTORS = (("v(rf_in)", "i(vsense1)"), ("v(rf_out)", "i(vsense2)"))
GRID_TOLERANCE_HZ = 1e3


def scattering(voltage, current, z0=50.0):
    """S matrix per frequency from port voltages and currents into the ports.

    voltage and current are indexed [frequency, port, run]: each run drives one or more ports
    through any termination, and the runs must be independent. The terminations drop out, so a
    port may be sensed behind its DC block.
    """
    voltage = np.asarray(voltage)
    current = np.asarray(current)
    if voltage.dtype.kind not in "iufc" or current.dtype.kind not in "iufc":
        raise ValueError("port voltages and currents must be numbers")
    if voltage.ndim != 3 or voltage.shape[1] != voltage.shape[2]:
        raise ValueError(f"port voltages have shape {voltage.shape}, expected (frequencies, ports, ports)")
    if current.shape != voltage.shape:
        raise ValueError(f"port currents have shape {current.shape}, voltages {voltage.shape}")
    if voltage.shape[0] == 0:
        raise ValueError("no frequency points")
    if not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(current))):
        raise ValueError("port voltages or currents hold NaN or infinity")
    if not (np.isfinite(z0) and z0 > 0):
        raise ValueError(f"z0 must be positive, got {z0}")

    # power waves, each scaled by 2 sqrt(z0), which cancels in B A^-1
    incident = voltage + z0 * current
    reflected = voltage - z0 * current
    scale = np.max(np.abs(incident), axis=(1, 2))
    if np.any(scale == 0) or np.any(np.abs(np.linalg.det(incident / scale[:, None, None])) < 1e-9):
        raise ValueError("the runs do not drive the ports independently")
    return reflected @ np.linalg.inv(incident)


def read_run(folder):
    """Frequency and the 2-port S matrix of a sparams bench run, port 1 rf_in, port 2 rf_out."""
    names = ["frequency"] + [name for pair in PORT_VECTORS for name in pair]
    runs = [read_wrdata(folder / file_name, names) for file_name in PORT_FILES]
    frequency = runs[0]["frequency"].real
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("the frequency sweep is not increasing")
    other = runs[1]["frequency"].real
    if other.shape != frequency.shape or np.any(np.abs(other - frequency) > GRID_TOLERANCE_HZ):
        raise ValueError("the two port runs are on different frequencies")

    voltage = np.stack([np.stack([run[v] for v, _ in PORT_VECTORS], axis=1) for run in runs], axis=2)
    current = np.stack([np.stack([run[i] for _, i in PORT_VECTORS], axis=1) for run in runs], axis=2)
    return frequency, scattering(voltage.astype(complex), current.astype(complex))


def value_at(frequency, values, target):
    """The value on the grid point at target, which must lie on the grid."""
    frequency = np.asarray(frequency, dtype=float)
    index = int(np.argmin(np.abs(frequency - target)))
    if abs(frequency[index] - target) > GRID_TOLERANCE_HZ:
        raise ValueError(f"{target:.6g} Hz is not on the sweep's grid ({frequency[0]:.6g} to {frequency[-1]:.6g} Hz)")
    return values[index]


def db(value):
    return 20 * np.log10(np.abs(value))
