#!/usr/bin/env python3
"""Codes, ratio and crossing times of one whole-bench conversion, read from the run.log that signoff sim leaves."""

import sys
from pathlib import Path

import spice_run

NAMES = ["t_ref", "t_sen", "crossing_ref_ns", "crossing_sen_ns", "stop_ref_ns", "stop_sen_ns",
         "time_error_lsb", "done_level", "err_level"]


def find_log(folder):
    logs = sorted(Path(folder).glob("spec/whole/*/run.log"))
    if len(logs) != 1:
        raise ValueError(f"{folder}: {len(logs)} whole-bench logs under spec/whole, not one")
    return logs[0]


def read_values(text):
    """{name: value} for NAMES; raises on a missing, repeated or unparsed value."""
    return spice_run.values(text, NAMES)


def report(values):
    if values["done_level"] < 0.5 or values["err_level"] > 0.5:
        raise ValueError(f"the conversion did not finish cleanly (done {values['done_level']:g}, "
                         f"err {values['err_level']:g})")
    if values["t_ref"] <= 0:
        raise ValueError(f"t_ref = {values['t_ref']:g}, so there is no ratio")
    return [
        f"t_ref = {values['t_ref']:.0f}",
        f"t_sen = {values['t_sen']:.0f}",
        f"ratio = {values['t_sen'] / values['t_ref']:.5f}",
        f"crossing_ref_ns = {values['crossing_ref_ns']:.3f}",
        f"crossing_sen_ns = {values['crossing_sen_ns']:.3f}",
        f"stop_ref_ns = {values['stop_ref_ns']:.3f}",
        f"stop_sen_ns = {values['stop_sen_ns']:.3f}",
        f"time_error_lsb = {values['time_error_lsb']:.3f}",
    ]


def main():
    if len(sys.argv) != 2:
        raise ValueError("usage: conversion_codes.py FOLDER (the --out folder of signoff sim)")
    log = find_log(sys.argv[1])
    print(f"conversion from {log}")
    print("\n".join(report(read_values(log.read_text(errors="replace")))))


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError) as error:
        print(f"conversion report failed: {error}", file=sys.stderr)
        sys.exit(1)
