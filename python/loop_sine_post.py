#!/usr/bin/env python3
"""SNDR and integrator peaks of a loop_sine run, from SIGNOFF_DIR/codes.txt."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

import wrdata
from sndr import sndr_db

ANALOG = ["x1p", "x1n", "x2p", "x2n"]


def arguments(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--clock-hz", type=float, required=True)
    parser.add_argument("--first-edge-s", type=float, required=True, help="time of the rising edge of clock 0")
    parser.add_argument("--phase", type=float, default=0.9, help="sample point as a fraction of a period after each edge")
    parser.add_argument("--band-hz", type=float, required=True)
    parser.add_argument("--skip", type=int, default=0, help="clocks dropped at the start")
    parser.add_argument("--clocks", type=int, required=True, help="record length in clocks")
    parser.add_argument("--signal-hz", type=float, help="tone frequency, else the strongest in-band bin")
    parser.add_argument("--window", default="hann", choices=["hann", "blackmanharris"])
    parser.add_argument("--leakage-bins", type=int, default=1, help="1 suits a coherent tone under Hann")
    parser.add_argument("--vdd", type=float, help="logic supply, default SIGNOFF_VDD")
    parser.add_argument("--file", default="codes.txt", help="name inside SIGNOFF_DIR")
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(argv)
    if options.skip < 0 or options.clocks <= 0:
        sys.exit("loop_sine_post: --skip must be >= 0 and --clocks > 0")
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        sys.exit("loop_sine_post: SIGNOFF_DIR is not set")
    vdd = options.vdd if options.vdd is not None else os.environ.get("SIGNOFF_VDD")
    if vdd is None:
        sys.exit("loop_sine_post: SIGNOFF_VDD is not set and no --vdd given")

    try:
        columns = wrdata.read(Path(run_dir) / options.file, wrdata.bit_names() + ANALOG)
        rows = wrdata.sample(columns, options.clock_hz, options.first_edge_s, options.phase,
                             options.skip, options.clocks)
        record = wrdata.levels(columns, rows, float(vdd))
        sndr = sndr_db(record, options.clock_hz, options.band_hz, signal_hz=options.signal_hz,
                       window=options.window, leakage_bins=options.leakage_bins, length=options.clocks)
    except (wrdata.RecordError, ValueError) as error:
        sys.exit(f"loop_sine_post: {error}")

    x1 = columns["x1p"][rows] - columns["x1n"][rows]
    x2 = columns["x2p"][rows] - columns["x2n"][rows]
    print(f"sndr_db = {sndr:.3f}")
    print(f"x1_peak_v = {np.max(np.abs(x1)):.6g}")
    print(f"x2_peak_v = {np.max(np.abs(x2)):.6g}")


if __name__ == "__main__":
    main()
