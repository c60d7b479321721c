#!/usr/bin/env python3
"""Input-referred noise at 4.0 pF: the model's conversions with jitter from .noise of the comparator and the
mirror, kT/C at release and quantization in the fine converter's measured code bins, all from block runs at this
corner. ngspice has no periodic noise analysis, so the figure is an estimate from .noise."""

import sys
from pathlib import Path

import model_blocks
import spice_run

sys.path.insert(0, str(spice_run.ROOT))
from model.noise import conversion_noise, histogram, ramp_jitter  # noqa: E402

SENSOR = 4e-12
CONVERSIONS = 20000
SEED = 1


def write_histogram(path, estimates):
    """Counts of the sensor estimates in 41 bins about their mean, written for the datasheet's plot."""
    counts, edges = histogram(estimates)
    lines = ["low_ff,high_ff,count"]
    lines += [f"{low * 1e15:.4f},{high * 1e15:.4f},{count}" for low, high, count in zip(edges, edges[1:], counts)]
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    folder, header, netlist, celsius = model_blocks.corner()
    transfer = model_blocks.transfer(model_blocks.ramps(folder, header, netlist),
                                     model_blocks.stop_path(folder, header, netlist))
    jitter = model_blocks.jitter(folder, header, netlist, celsius)
    edges, widths, (lock_error, lock_swing) = model_blocks.code_bins(folder, header, netlist)
    result = conversion_noise(transfer, SENSOR, jitter, edges, count=CONVERSIONS, seed=SEED)

    print("figures come from the model on block runs at this corner; the noise is an estimate from .noise")
    print("\n".join(model_blocks.describe(transfer)))
    print(f"comparator_noise_uv = {jitter.comparator_v * 1e6:.2f}")
    print(f"lock_error_ps = {lock_error * 1e12:.1f}")
    print(f"lock_swing_ps = {lock_swing * 1e12:.1f}")
    for code, width in enumerate(widths):
        print(f"code{code}_ps = {width * 1e12:.1f}")
    for name, total in (("ref", transfer.reference), ("sen", SENSOR + transfer.node)):
        terms = ramp_jitter(transfer, total, jitter)
        for term in ("comparator", "mirror", "reset"):
            print(f"jitter_{name}_{term}_ps = {terms[term] * 1e12:.2f}")
    for term in ("comparator", "mirror", "reset", "quantization"):
        print(f"{term}_ff = {result[term] * 1e15:.3f}")
    print(f"mirror_correlation = {result.correlation:.3f}")
    print(f"noise_ff = {result['noise'] * 1e15:.3f}")
    write_histogram(folder / "noise_histogram.csv", result.estimates)
    print(spice_run.cpu_line())


if __name__ == "__main__":
    try:
        main()
    except (ValueError, RuntimeError, OSError, KeyError) as error:
        print(f"noise bench failed: {error}", file=sys.stderr)
        sys.exit(1)
