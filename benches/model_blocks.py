"""Block runs at one corner that give the model its parameters: the ramp path, the stop path, the comparator's and
the mirror's noise and the fine converter's code bins."""

import os
import sys
from pathlib import Path

import spice_run
import tdc_post
import wrdata

sys.path.insert(0, str(spice_run.ROOT))
from model.fits import bin_edges, fit_delay, fit_line  # noqa: E402
from model.noise import Jitter  # noqa: E402
from model.transfer import Transfer  # noqa: E402

THRESHOLD = 0.3
SENSORS = {"1p": 1e-12, "3p": 3e-12, "4p": 4e-12}
RAMPS = ["reference"] + [f"sensor_{name}" for name in SENSORS]
KELVIN = 273.15
# the noise bench's sweep reads each bin to 80 ps, against the tdc bench's 40 ps, in half the stops
SWEEP = {"stops": 55, "phase_step": "80p"}


def run_deck(folder, name, header, netlist, params=None, minutes=30):
    text = spice_run.assemble(spice_run.BENCHES / f"{name}.sp", header, netlist, params)
    return spice_run.run(Path(folder) / name, name, text, minutes)


def ramps(folder, header, netlist):
    """{ramp: (threshold crossing in s, comparator edge in s, slope in V/s)}, each from its releasing clock edge."""
    log = run_deck(folder, "model_ramps", header, netlist)
    names = [f"{ramp}_{what}" for ramp in RAMPS for what in ("threshold_ns", "cmp_ns", "slope_v_us")]
    found = spice_run.values(log, names)
    return {ramp: (found[f"{ramp}_threshold_ns"] * 1e-9, found[f"{ramp}_cmp_ns"] * 1e-9,
                   found[f"{ramp}_slope_v_us"] * 1e6) for ramp in RAMPS}


def stop_path(folder, header, netlist):
    """Stop pin to the flip-flops' clocks less clock pin to the line input, in s."""
    log = run_deck(folder, "stop_path", header, netlist)
    return spice_run.values(log, ["stop_path_ns"])["stop_path_ns"] * 1e-9


def transfer(crossings, stop):
    """The model's transfer from the ramp runs: a line through the sensors' crossings gives the current and the
    sensor side's node, the reference's crossing its whole capacitance, and all four ramps the comparator delay."""
    capacitances = [SENSORS[name] for name in SENSORS]
    times = [crossings[f"sensor_{name}"][0] for name in SENSORS]
    current, node = fit_line(capacitances, times, THRESHOLD)
    reference = crossings["reference"][0] * current / THRESHOLD
    slopes = [crossings[ramp][2] for ramp in RAMPS]
    delays = [crossings[ramp][1] - crossings[ramp][0] for ramp in RAMPS]
    return Transfer(current, THRESHOLD, reference, node, fit_delay(slopes, delays), stop)


def comparator_noise(folder, header, netlist):
    """Input noise of the comparator at its balance point, in V rms."""
    log = run_deck(folder, "comparator_noise", header, netlist)
    return spice_run.values(log, ["noise_uv"])["noise_uv"] * 1e-6


def mirror_noise(folder, header, netlist):
    """Frequencies in Hz and the mirror's output current noise in A^2/Hz."""
    run_deck(folder, "mirror_noise", header, netlist)
    waves = wrdata.read_waves(Path(folder) / "mirror_noise" / "mirror_noise.txt", ["frequency", "current_psd"])
    return waves["frequency"], waves["current_psd"]


def jitter(folder, header, netlist, celsius):
    frequencies, psd = mirror_noise(folder, header, netlist)
    return Jitter(comparator_noise(folder, header, netlist), frequencies, psd, celsius + KELVIN)


def code_bins(folder, header, netlist):
    """Edges and widths of the eight code bins in s, and the lock error and swing, from a tdc sweep with a checked
    lock."""
    run_deck(folder, "tdc", header, netlist, SWEEP, minutes=60)
    waves = tdc_post.read_waves(Path(folder) / "tdc" / "tdc_taps.txt")
    error, swing, _, _ = tdc_post.lock_check(waves)
    widths, period = tdc_post.code_widths(waves)
    return bin_edges(widths, period), widths, (error, swing)


def describe(transfer):
    return [
        f"model_current_ua = {transfer.current * 1e6:.5f}",
        f"model_reference_pf = {transfer.reference * 1e12:.5f}",
        f"model_node_pf = {transfer.node * 1e12:.5f}",
        f"model_delay_offset_ns = {transfer.delay.offset * 1e9:.4f}",
        f"model_delay_coefficient = {transfer.delay.coefficient:.6g}",
        f"model_input_offset_mv = {transfer.delay.input_offset * 1e3:.4f}",
        f"model_stop_path_ns = {transfer.stop_path * 1e9:.4f}",
    ]


def corner():
    """The run folder, header, netlist and temperature that signoff gives a command bench."""
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                float(os.environ["SIGNOFF_TEMP"]))
    except KeyError as error:
        raise ValueError(f"{error.args[0]} is not set; the bench runs under signoff") from error

