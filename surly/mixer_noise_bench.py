"""The mixer_noise bench: the front end's noise figure, estimated from .noise at LO phases held still.

signoff runs it once a corner as a command bench (python3 -m surly.mixer_noise_bench), from the project's root.
Four runs of its own, each in its own folder: a transient with the LO running at its ports' duty error and a
-60 dBm tone 10 MHz above the LO (the gain from rf_out to I's IF and the switch gates over one LO period), the
band bench with the mixer attached (F_LNA and the gain to rf_out), a DC sweep of one LO buffer, and .noise at
the held phases.
"""

import concurrent.futures
import math
import os
import pathlib
import re
import sys

import numpy as np

from surly import measure, mixer_noise, ngspice, post
from surly.spice_data import read_raw, read_wrdata

ROOT = pathlib.Path.cwd()
TOP_INCLUDE = ".include $ROOT/cells/frontend.spice"
# the cells that signoff's netlist gives: the drawn macro as extracted, the mixer's leaves as schematics
LISTED = ("lna_macro", "mixer_core", "lo_buffer")

# the LO ports' duty error, at which the slow sources' mean transfer is taken
DUTY_ERROR = 0.02
# The gain run's tone sits 10 MHz above the LO, so that one IF period is 100 ns; the IF load's shape from the
# noise sweep carries the gain to 1 to 3 MHz.
GAIN_RF_HZ = 2.448e9
# the sweep runs on to the gain run's IF, where only the load's shape is read
NOISE_POINTS = 10
IF_BAND_HZ = (1e6, 3e6)
SWEEP_HZ = (1e6, 10e6)
REPORT_HZ = 2e6
GATES = ("gate_ip", "gate_in", "gate_qp", "gate_qn")
PORTS = ("ip", "in", "qp", "qn")
OP_NAMES = ("idp", "idn", "gmp", "gmn", "idmg")
DEVICE = "@m.xdut.xmixer.xi.{}.msky130_fd_pr__nfet_01v8[{}]"


def flatten(path, skip=LISTED, seen=None):
    """A cell file with its includes written in, less the files of the listed cells."""
    path = pathlib.Path(path)
    seen = set() if seen is None else seen
    if path in seen:
        raise ValueError(f"{path.name} includes itself")
    seen.add(path)
    lines = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:1] == [".include"]:
            if len(words) != 2:
                raise ValueError(f"{path.name}: include line {line!r}")
            target = path.parent / words[1]
            if target.stem in skip:
                continue
            lines.append(flatten(target, skip, seen))
        else:
            lines.append(line)
    return "\n".join(lines)


def deck(title, body, includes, params=None):
    """A deck: title, the run's includes, the body, and params set after every default."""
    lines = [title] + [f".include {path}" for path in includes] + [body.replace("$ROOT", str(ROOT))]
    lines += [f".param {name}={value}" for name, value in (params or {}).items()]
    return "\n".join(lines + [".end"]) + "\n"


def bench_body(name):
    """A bench deck's body, less its title, its include of the front end and its .end."""
    lines = (ROOT / "benches" / f"{name}.sp").read_text().splitlines()
    if TOP_INCLUDE not in lines:
        raise ValueError(f"benches/{name}.sp does not include the front end")
    lines.remove(TOP_INCLUDE)
    if lines[-1].strip().lower() != ".end":
        raise ValueError(f"benches/{name}.sp does not end with .end")
    return lines[0], "\n".join(lines[1:-1])


FEED = """.include $ROOT/benches/feed.spice
.include $ROOT/benches/frontend_lo.spice
.options sparse num_threads=1
.param lp={lp}
"""

GAIN_BODY = """.include $ROOT/benches/lo_drive.spice
* -60 dBm available from 50 ohm at 2.448 GHz
Vrf emf 0 dc 0 sin(0 632.5u 2.448g)
Rs emf rf_in 50
Xdut rf_in if_ip if_in if_qp if_qn lo_ip lo_in lo_qp lo_qn en gain_lo lp iref vdd vdd_lo 0 frontend
.control
set wr_vecnames
set wr_singlescale
save v(xdut.rf_out) v(if_ip) v(if_in) v(lo_ip) v(lo_in) v(xdut.xmixer.gate_ip) v(xdut.xmixer.gate_in) v(xdut.xmixer.gate_qp) v(xdut.xmixer.gate_qn)
tran 10p 140n 0 10p
wrdata gain.txt v(xdut.rf_out) v(if_ip) v(if_in) v(lo_ip) v(lo_in) v(xdut.xmixer.gate_ip) v(xdut.xmixer.gate_in) v(xdut.xmixer.gate_qp) v(xdut.xmixer.gate_qn)
quit 0
.endc
"""

# the LO ports held from DC sources through 50 ohm, the RF source as the band bench's
HELD_BODY = """Vrf emf 0 dc 0 ac 1
Rs emf rf_in 50 noisy=0
Vhold_ip hold_ip 0 {ip}
Rhold_ip hold_ip lo_ip 50 noisy=0
Vhold_in hold_in 0 {in_}
Rhold_in hold_in lo_in 50 noisy=0
Vhold_qp hold_qp 0 {qp}
Rhold_qp hold_qp lo_qp 50 noisy=0
Vhold_qn hold_qn 0 {qn}
Rhold_qn hold_qn lo_qn 50 noisy=0
Xdut rf_in if_ip if_in if_qp if_qn lo_ip lo_in lo_qp lo_qn en gain_lo lp iref vdd vdd_lo 0 frontend
"""

# the buffer alone: its DC transfer does not depend on what its output drives
VTC_BODY = """Vsupply_lo vdd_lo 0 {{vdd_lo}}
Ven en 0 {{vdd}}
Vhold hold 0 0
Rhold hold lo 50 noisy=0
Xbuffer lo en gate vdd_lo 0 lo_buffer
.options num_threads=1
.control
set wr_vecnames
set wr_singlescale
dc vhold 0 {stop} 1m
wrdata vtc.txt v(gate)
quit 0
.endc
"""


def phase_control(ports, points=NOISE_POINTS, band=SWEEP_HZ):
    """.noise at each held phase: the ports' voltages, the I pair's operating point, the noise plot to a file."""
    lines = [".control", "set filetype=ascii"]
    for index, values in enumerate(ports):
        for port, value in zip(PORTS, values):
            lines.append(f"alter vhold_{port} dc = {value:.6f}")
        lines.append("op")
        for name, (device, value) in zip(OP_NAMES, (("xsp", "id"), ("xsn", "id"), ("xsp", "gm"), ("xsn", "gm"), ("xmg", "id"))):
            lines.append(f"let {name} = {DEVICE.format(device, value)}")
        lines.append(f"echo phase {index} $&idp $&idn $&gmp $&gmn $&idmg >> ops.txt")
        lines.append(f"noise v(if_ip,if_in) vrf lin {points} {band[0]:g} {band[1]:g} 1")
        # destroy restarts the plots' numbering, so each phase's densities are noise1
        lines.append("setplot noise1")
        lines.append(f"write phase_{index}.raw")
        lines.append("destroy all")
    lines += ["quit 0", ".endc"]
    return "\n".join(lines) + "\n"


def read_phase_ops(path, count):
    """The I pair's operating point at each phase, from the lines that the phase deck echoes into a file."""
    ops = {}
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise ValueError(f"{path}: cannot be read ({error.strerror})") from None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["phase"] and len(words) == 2 + len(OP_NAMES):
            try:
                ops[int(words[1])] = [float(word) for word in words[2:]]
            except ValueError:
                raise ValueError(f"phase line {line!r} holds no numbers") from None
    if sorted(ops) != list(range(count)):
        raise ValueError(f"the phase deck reported {len(ops)} operating points for {count} phases")
    return np.array([ops[index] for index in range(count)])


def gain_run(folder):
    """Conversion gain from rf_out to I's IF, and the gate waveforms over the run's last LO period."""
    names = ["time", "v(xdut.rf_out)", "v(if_ip)", "v(if_in)", "v(lo_ip)", "v(lo_in)", *(f"v(xdut.xmixer.{gate})" for gate in GATES)]
    run = read_wrdata(folder / "gain.txt", names)
    time = run["time"].real
    if_hz = GAIN_RF_HZ - post.FRONTEND_LO_HZ
    window = (time[-1] - 1 / if_hz, time[-1])
    if window[0] < 20e-9:
        raise ValueError("the gain run is shorter than one IF period after the IF pole")
    rf_out = measure.tone_amplitude(time, run["v(xdut.rf_out)"].real, GAIN_RF_HZ, *window)
    if_i = abs(measure.tone_phasor(time, (run["v(if_ip)"] - run["v(if_in)"]).real, if_hz, *window))

    period = 1 / post.FRONTEND_LO_HZ
    # one LO period at the end, with its crossings found a little beyond either side
    start = time[-1] - 1.5 * period
    keep = time >= start - 0.25 * period
    gates = {gate: run[f"v(xdut.xmixer.{gate})"].real[keep] for gate in GATES}
    # the LO ports' edge rates at half their swing, which turn a buffer's input noise into time
    port_slopes = {}
    for port in ("ip", "in"):
        wave = run[f"v(lo_{port})"].real[keep]
        level = 0.5 * float(wave.max())
        edges = np.concatenate([measure.crossing_times(time[keep], wave, level, edge) for edge in ("rise", "fall")])
        if edges.size < 2:
            raise ValueError(f"lo_{port} has fewer than two edges in the last LO period")
        port_slopes[port] = float(np.mean(np.abs(mixer_noise.slope_at(time[keep], wave, edges))))
    return {"conversion_gain": if_i / rf_out, "time": time[keep], "gates": gates, "start": start, "period": period,
            "port_slopes": port_slopes}


def band_run(folder):
    """F_LNA and |A|, the gain from the source's EMF to rf_out, at 2.44 GHz with the mixer attached."""
    ac = read_wrdata(folder / "band_ac.txt", ["frequency", "v(xdut.rf_out)", "v(rf_in)", "i(vin_sense)"])
    noise = read_wrdata(folder / "band_noise.txt", ["frequency", "onoise_spectrum"])
    frequency = ac["frequency"].real
    index = int(np.argmin(np.abs(frequency - post.TONE_HZ)))
    if abs(frequency[index] - post.TONE_HZ) > 1e3:
        raise ValueError("the band run has no point at 2.44 GHz")
    gain = ac["v(xdut.rf_out)"][index:index + 1]
    nf = measure.noise_figure_db(np.abs(noise["onoise_spectrum"][index:index + 1]) ** 2, gain)
    return {"f_lna": 10 ** (float(np.atleast_1d(nf)[0]) / 10), "source_gain": float(abs(gain[0]))}


def estimate(gain, band, ops, plots, weights, crossing, vtc):
    """The figures of the estimate from the runs' results. crossing holds, for each of the pair's two
    crossings, its phase index, its time, the slope of the gates' difference and the held port voltages."""
    sweep = plots[0]["frequency"].real
    plots = [{name: np.real(value) for name, value in plot.items()} for plot in plots]
    # the gain run's tone sits above the IF band: its gain is carried to each IF point by the load's shape
    shape = mixer_noise.load_shape(plots[0], sweep, GAIN_RF_HZ - post.FRONTEND_LO_HZ)
    band_points = sweep <= IF_BAND_HZ[1] * (1 + 1e-9)
    frequency = sweep[band_points]
    conversion_gain = gain["conversion_gain"] * shape[band_points]
    plots = [{name: value[band_points] if np.ndim(value) else value for name, value in plot.items()} for plot in plots]
    classes = [mixer_noise.class_densities(plot, frequency) for plot in plots]
    densities = {name: np.array([phase[name] for phase in classes]) for name in classes[0]}

    signs = np.where(ops[:, 0] >= ops[:, 1], 1.0, -1.0)
    white = mixer_noise.white_noise(weights, densities[mixer_noise.WHITE])
    slow = mixer_noise.slow_noise(weights, signs, densities[mixer_noise.SLOW])
    current = float(weights @ ops[:, 4])
    index = crossing["index"]
    gm = float(np.mean(ops[index][:, 2:4]))
    difference = np.abs(crossing["slope"])

    timing = np.zeros_like(white)
    for device in mixer_noise.SWITCHES:
        timing += mixer_noise.timing_noise(current, gain["period"], gm, densities[device][index], difference)
    # a buffer's gate-referred noise over its DC gain is its input noise, which moves its edge by that over the
    # port's slope, and the crossing by the gate's share of the difference's slope
    dc_gain = np.gradient(vtc["gate"], vtc["port"])
    for device, port, gate in zip(mixer_noise.BUFFERS, ("ip", "in"), ("gate_ip", "gate_in")):
        held = crossing["ports"][:, ("ip", "in").index(port)]
        gate_slope = np.abs(mixer_noise.slope_at(gain["time"], gain["gates"][gate], crossing["time"]))
        effective = difference * gain["port_slopes"][port] * np.interp(held, vtc["port"], dc_gain) / gate_slope
        timing += mixer_noise.timing_noise(current, gain["period"], gm, densities[device][index], effective)

    if_noise = white + slow + timing
    factors = mixer_noise.frontend_factor(band["f_lna"], if_noise, conversion_gain, band["source_gain"])
    nf, where = mixer_noise.worst_nf_db(factors, frequency)

    at = int(np.argmin(np.abs(frequency - REPORT_HZ)))
    mixer_rf_out = if_noise[at] / (2 * conversion_gain[at] ** 2)
    held_slow = float(weights @ densities[mixer_noise.SLOW][:, at])
    return {
        "nf_frontend_db": nf,
        "nf_frontend_if_mhz": where / 1e6,
        "nf_lna_db": 10 * math.log10(band["f_lna"]),
        "conv_gain_rf_out_db": 20 * math.log10(conversion_gain[at]),
        "conv_gain_rf_out_10mhz_db": 20 * math.log10(gain["conversion_gain"]),
        "gain_to_rf_out_db": 20 * math.log10(band["source_gain"]),
        "mixer_noise_rf_out_nv": 1e9 * math.sqrt(mixer_rf_out),
        "mixer_added_f": float(factors[at] - band["f_lna"]),
        "white_share": float(white[at] / if_noise[at]),
        "slow_share": float(slow[at] / if_noise[at]),
        "timing_share": float(timing[at] / if_noise[at]),
        "slow_rejection_db": 10 * math.log10(held_slow / slow[at]) if slow[at] > 0 else 999.0,
        "lo_high_share": float(weights @ (signs > 0)),
        "mg_current_ma": 1e3 * current,
        "switch_gm_ms": 1e3 * gm,
        "crossing_slope_v_per_ps": 1e-12 * float(np.mean(difference)),
        "phases": float(weights.size),
    }


def low_power_state(environ):
    text = environ.get("SIGNOFF_LP", "0").strip()
    if text not in ("0", "1", "0.0", "1.0"):
        raise ValueError(f"SIGNOFF_LP is '{text}', not 0 or 1")
    return int(float(text))


def main():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as missing:
        print(f"mixer_noise: {missing} is not set; it runs under signoff", file=sys.stderr)
        return 2

    try:
        lp = low_power_state(os.environ)
        top = folder / "frontend_top.spice"
        top.write_text("* generated by surly/mixer_noise_bench.py from cells/frontend.spice, less the listed cells\n"
                       + flatten(ROOT / "cells" / "frontend.spice") + "\n")
        includes = [header, netlist, top]
        feed = FEED.format(lp=lp)
        title, band_body = bench_body("frontend_band")

        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            jobs = {
                "gain": pool.submit(ngspice.run, folder / "gain", "gain.sp", deck(
                    "SURLY mixer_noise: gain from rf_out to I's IF, LO at its ports' duty error", feed + GAIN_BODY, includes,
                    {"duty_error": DUTY_ERROR}), None),
                "band": pool.submit(ngspice.run, folder / "band", "band.sp", deck(title, band_body, includes, {"lp": lp}), None),
                "vtc": pool.submit(ngspice.run, folder / "vtc", "vtc.sp", deck(
                    "SURLY mixer_noise: DC transfer of an LO buffer", VTC_BODY.format(stop=vdd), [header, netlist]), None),
            }
            results = {name: job.result() for name, job in jobs.items()}
        del results

        gain = gain_run(folder / "gain")
        band = band_run(folder / "band")
        vtc = read_wrdata(folder / "vtc" / "vtc.txt", ["v-sweep", "v(gate)"])

        time, gates = gain["time"], gain["gates"]
        times, slopes = mixer_noise.crossings(time, gates["gate_ip"] - gates["gate_in"])
        inside = (times >= gain["start"]) & (times < gain["start"] + gain["period"])
        if np.count_nonzero(inside) != 2:
            raise ValueError(f"the I pair crosses {np.count_nonzero(inside)} times in one LO period, not twice")
        phases, weights = mixer_noise.phase_grid(gain["start"], gain["period"], times[inside])
        index = np.array([int(np.argmin(np.abs(phases - when))) for when in times[inside]])
        targets = np.array([np.interp(phases, time, gates[gate]) for gate in GATES]).T
        sweep = {"port": vtc["v-sweep"].real, "gate": vtc["v(gate)"].real}
        ports = mixer_noise.inverse_transfer(sweep["port"], sweep["gate"], targets)

        ngspice.run(folder / "phases", "phases.sp", deck(
            "SURLY mixer_noise: .noise at LO phases held still", feed + HELD_BODY.format(ip=0, in_=vdd, qp=vdd, qn=0)
            + phase_control(ports), includes), None)
        ops = read_phase_ops(folder / "phases" / "ops.txt", len(phases))
        plots = [read_raw(folder / "phases" / f"phase_{number}.raw", ["frequency", "onoise_spectrum"]) for number in range(len(phases))]
        crossing = {"index": index, "time": times[inside], "slope": slopes[inside], "ports": ports[index]}
        figures = estimate(gain, band, ops, plots, weights, crossing, sweep)
    except (ngspice.SimulationError, ValueError, OSError) as error:
        print(f"mixer_noise: {error}", file=sys.stderr)
        return 1

    return post.print_figures("mixer_noise", figures, digits=6)


if __name__ == "__main__":
    sys.exit(main())
