#!/usr/bin/env python3
"""Model against the whole circuit at 2.0 pF: the model's crossing times and unquantized ratio from block runs at
this corner, and the circuit's codes from the whole bench run through the same netlists."""

import sys
from pathlib import Path

import lock_post
import model_blocks
import spice_run

sys.path.insert(0, str(spice_run.ROOT))
from model.decode import codes_to_ratio  # noqa: E402
from model.inl import inl_sweep  # noqa: E402

SENSOR = 2e-12
WHOLE = ["code_ref", "code_sen", "crossing_ref_ns", "crossing_sen_ns", "stop_ref_ns", "stop_sen_ns", "done_level",
         "err_level"]


def whole(folder, header, netlist):
    """The whole bench's codes and times, from a checked lock; the deck's default sensor is 2.0 pF."""
    # the corner's own start value is its settled lock point, so the conversion begins without the 125 cycles that
    # the deck gives a mismatch sample to lock
    log = model_blocks.run_deck(folder, "whole", header, netlist, {"tready": "20n"}, minutes=60)
    found = spice_run.values(log, WHOLE)
    if found["done_level"] < 0.5 or found["err_level"] > 0.5:
        raise ValueError(f"the conversion did not finish (done {found['done_level']:g}, err {found['err_level']:g})")
    waves = lock_post.read_waves(Path(folder) / "whole" / "lock_waves.txt")
    error, swing = lock_post.check(waves, "stop")
    return found, error, swing


def report(transfer, circuit):
    """Lines comparing the model with the circuit; times in ns from the clock edge that releases each ramp."""
    code_ref, code_sen = int(round(circuit["code_ref"])), int(round(circuit["code_sen"]))
    ratio_circuit = codes_to_ratio(code_sen, code_ref)
    ratio_model = transfer.ratio(SENSOR)
    error = abs(transfer.capacitance_difference(ratio_model, ratio_circuit))
    cmp_ref = transfer.reference_crossing() + transfer.delay(transfer.slope(transfer.reference))
    cmp_sen = transfer.sensor_crossing(SENSOR) + transfer.delay(transfer.slope(SENSOR + transfer.node))
    return [
        "figures named model_ come from the model, built from block runs at this corner",
        f"model_crossing_ref_ns = {transfer.reference_crossing() * 1e9:.3f}",
        f"circuit_crossing_ref_ns = {circuit['crossing_ref_ns']:.3f}",
        f"model_crossing_sen_ns = {transfer.sensor_crossing(SENSOR) * 1e9:.3f}",
        f"circuit_crossing_sen_ns = {circuit['crossing_sen_ns']:.3f}",
        f"model_cmp_ref_ns = {cmp_ref * 1e9:.3f}",
        f"circuit_cmp_ref_ns = {circuit['stop_ref_ns']:.3f}",
        f"model_cmp_sen_ns = {cmp_sen * 1e9:.3f}",
        f"circuit_cmp_sen_ns = {circuit['stop_sen_ns']:.3f}",
        f"circuit_t_ref = {code_ref}",
        f"circuit_t_sen = {code_sen}",
        f"model_ratio = {ratio_model:.6f}",
        f"circuit_ratio = {ratio_circuit:.6f}",
        f"model_error_ff = {error * 1e15:.3f}",
    ]


def write_inl(path, transfer):
    """The model's INL over 2 to 4 pF in 101 steps, written for the datasheet's plot; returns the worst magnitude."""
    sensors, inl = inl_sweep(transfer)
    lines = ["sensor_pf,stop_time_ns,inl_pct"]
    lines += [f"{sensor * 1e12:.4f},{transfer.sensor_time(sensor) * 1e9:.4f},{value:.6f}"
              for sensor, value in zip(sensors, inl)]
    Path(path).write_text("\n".join(lines) + "\n")
    return float(max(abs(inl)))


def main():
    folder, header, netlist, _ = model_blocks.corner()
    transfer = model_blocks.transfer(model_blocks.ramps(folder, header, netlist),
                                     model_blocks.stop_path(folder, header, netlist))
    circuit, lock_error, lock_swing = whole(folder, header, netlist)
    print("\n".join(model_blocks.describe(transfer)))
    print(f"model_inl_pct = {write_inl(folder / 'model_inl.csv', transfer):.4f}")
    print(f"lock_error_ps = {lock_error * 1e12:.1f}")
    print(f"lock_swing_ps = {lock_swing * 1e12:.1f}")
    print("\n".join(report(transfer, circuit)))
    print(spice_run.cpu_line())


if __name__ == "__main__":
    try:
        main()
    except (ValueError, RuntimeError, OSError, KeyError) as error:
        print(f"agreement bench failed: {error}", file=sys.stderr)
        sys.exit(1)
