#!/usr/bin/env python3
"""DC transfer error and integrator common mode of a loop_dc run, from SIGNOFF_DIR/codes.txt."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

import wrdata

ANALOG = ["x1p", "x1n", "x2p", "x2n", "vcmo"]
VREF = 1.0
FULL_SCALE = 1.0
INPUT_GAIN = 14 / 15


def window(text):
    try:
        skip, count, level = text.split(":")
        parsed = int(skip), int(count), float(level)
    except ValueError:
        raise argparse.ArgumentTypeError(f"window {text!r} is not SKIP:COUNT:U") from None
    if parsed[0] < 0 or parsed[1] <= 0:
        raise argparse.ArgumentTypeError(f"window {text!r} needs SKIP >= 0 and COUNT > 0")
    return parsed


def arguments(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--clock-hz", type=float, required=True)
    parser.add_argument("--first-edge-s", type=float, required=True, help="time of the rising edge of clock 0")
    parser.add_argument("--phase", type=float, default=0.9, help="sample point as a fraction of a period after each edge")
    parser.add_argument("--window", type=window, action="append", required=True,
                        help="SKIP:COUNT:U, clocks skipped, clocks averaged, differential input in volts")
    parser.add_argument("--vdd", type=float, help="logic supply, default SIGNOFF_VDD")
    parser.add_argument("--file", default="codes.txt", help="name inside SIGNOFF_DIR")
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(argv)
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        sys.exit("loop_dc_post: SIGNOFF_DIR is not set")
    vdd = options.vdd if options.vdd is not None else os.environ.get("SIGNOFF_VDD")
    if vdd is None:
        sys.exit("loop_dc_post: SIGNOFF_VDD is not set and no --vdd given")

    try:
        columns = wrdata.read(Path(run_dir) / options.file, wrdata.bit_names() + ANALOG)
        results = []
        for skip, count, level in options.window:
            rows = wrdata.sample(columns, options.clock_hz, options.first_edge_s, options.phase, skip, count)
            results.append((rows, level))
    except wrdata.RecordError as error:
        sys.exit(f"loop_dc_post: {error}")

    error_fs = 0.0
    cm_error_mv = 0.0
    means = []
    for rows, level in results:
        code_mean = float(np.mean(wrdata.levels(columns, rows, float(vdd))))
        estimate = code_mean / INPUT_GAIN * VREF
        error_fs = max(error_fs, abs(estimate - level) / FULL_SCALE)
        vcmo = np.mean(columns["vcmo"][rows])
        for stage in ("x1", "x2"):
            common = np.mean((columns[f"{stage}p"][rows] + columns[f"{stage}n"][rows]) / 2)
            cm_error_mv = max(cm_error_mv, abs(common - vcmo) * 1e3)
        means.append(code_mean)

    print(f"error_fs = {error_fs:.6g}")
    print(f"cm_error_mv = {cm_error_mv:.6g}")
    for number, code_mean in enumerate(means, start=1):
        print(f"code_mean_w{number} = {code_mean:.6g}")


if __name__ == "__main__":
    main()
