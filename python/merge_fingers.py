#!/usr/bin/env python3
"""Parallel MOS fingers of an extracted netlist merged into one instance with m."""

import argparse
import sys

MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}

# The kit's MOS models are symmetric, so a finger with drain and source
# exchanged is the same device once its junction sizes are exchanged too.
SWAP = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


def device(tokens):
    name, drain, gate, source, bulk, model = tokens[:6]
    params = {}
    for token in tokens[6:]:
        key, sep, value = token.partition("=")
        if not sep or not value:
            raise ValueError(f"{name}: parameter {token!r} is not KEY=VALUE")
        params[key.lower()] = value
    if "m" in params:
        raise ValueError(f"{name}: already carries m")
    if drain > source:
        drain, source = source, drain
        params = {SWAP.get(k, k): v for k, v in params.items()}
    return (drain, gate, source, bulk, model, tuple(sorted(params.items())))


def merge(lines):
    """Lines of a flat subcircuit in, the same with each set of equal fingers as one line."""
    kept, groups, order = [], {}, []
    ends = None
    for index, line in enumerate(lines):
        tokens = line.split()
        if line.startswith("+"):
            raise ValueError(f"line {index + 1}: continuation lines are not read")
        if tokens and tokens[0].lower() == ".ends":
            if ends is not None:
                raise ValueError("more than one subcircuit")
            ends = len(kept)
        if tokens and tokens[0][0] in "Xx" and len(tokens) >= 6 and tokens[5] in MODELS:
            key = device(tokens)
            if key not in groups:
                groups[key] = [tokens[0], 0]
                order.append(key)
            groups[key][1] += 1
            continue
        kept.append(line)
    if ends is None:
        raise ValueError("no .ends line")
    if not order:
        raise ValueError("no MOS device")

    merged = []
    for key in order:
        drain, gate, source, bulk, model, params = key
        name, count = groups[key]
        fields = [name, drain, gate, source, bulk, model] + [f"{k}={v}" for k, v in params]
        if count > 1:
            fields.append(f"m={count}")
        merged.append(" ".join(fields) + "\n")
    return kept[:ends] + merged + kept[ends:], sum(g[1] for g in groups.values()), len(order)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    with open(args.netlist) as handle:
        lines = handle.readlines()
    try:
        out, fingers, devices = merge(lines)
    except ValueError as error:
        sys.exit(f"merge_fingers: {args.netlist}: {error}")
    with open(args.output, "w") as handle:
        handle.write(f"* {args.netlist} with parallel fingers merged by python/merge_fingers.py\n")
        handle.writelines(out)
    print(f"{fingers} fingers as {devices} devices")


if __name__ == "__main__":
    main()
