#!/usr/bin/env python3
# ============================================================================
# cmp_noise_post.py   comparator noise by group of devices
# ============================================================================
"""Reads the integrated input-referred noise of every device that cmp_noise.sp
wrote, checks that the groups add up to the total and that the poly
resistors make noise, and prints each group's share in uV rms at INN."""

import math
import os
import re
import sys

FILE_NAME = "cmp_noise_contrib.txt"
LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")
# a device's own entry; its generators end in one of these
MOS_PART = re.compile(r"\.(1overf|id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs)$")
RES_PART = re.compile(r"_(thermal|1overf)$")
TOLERANCE = 0.01


class NoiseError(Exception):
    pass


def read_values(path):
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            match = LINE.match(line)
            if not match:
                raise NoiseError(f"line {number} unread: {line.strip()}")
            value = float(match.group(2))
            if not math.isfinite(value) or value < 0:
                raise NoiseError(f"line {number}: {match.group(1)} is {match.group(2)}")
            values[match.group(1)] = value
    if "inoise_total" not in values:
        raise NoiseError("no inoise_total")
    return values


def devices(values):
    """Input-referred rms of each device: (instance path, kind) -> volts."""
    found = {}
    for name, value in values.items():
        if name.startswith("inoise_total.m.") and not MOS_PART.search(name):
            path = name[len("inoise_total.m."):].split(".")
            found[(".".join(path[:-1]), path[-1].replace("msky130_fd_pr__", ""))] = value
        elif name.startswith("inoise_total_") and not RES_PART.search(name):
            path = name[len("inoise_total_"):]
            kind, _, rest = path.partition(".")
            found[(rest or kind, "resistor")] = value
    return found


def group_of(path, kind):
    top = path.split(".")[0]
    if top == "xcmp" and kind == "nfet_01v8_lvt":
        return "pair"
    if top == "xcmp" and kind == "resistor" or path == "rref":
        return "reference"
    if top == "xt" and kind == "resistor":
        return "string"
    if top == "xt":
        return "switches"
    return "other"


def figures(values):
    total = values["inoise_total"]
    power = {"pair": 0.0, "reference": 0.0, "string": 0.0, "switches": 0.0, "other": 0.0}
    found = devices(values)
    for (path, kind), value in found.items():
        power[group_of(path, kind)] += value * value
    if abs(math.sqrt(sum(power.values())) - total) > TOLERANCE * total:
        raise NoiseError(f"devices add up to {math.sqrt(sum(power.values())):.4g} V, total {total:.4g} V")
    # a string of res_high_po that shows no noise: the model lost it
    if power["string"] <= 0 or power["reference"] <= 0:
        raise NoiseError("the poly resistors show no noise; only the input pair's figure "
                         f"stands: noise_pair_uv = {1e6 * math.sqrt(power['pair']):.4g}")
    (path, kind), largest = max(found.items(), key=lambda item: item[1])
    print(f"cmp_noise_post: largest device {path} ({kind}), {1e6 * largest:.4g} uV")
    result = {f"noise_{name}_uv": 1e6 * math.sqrt(value) for name, value in power.items()}
    result["noise_pair_share_pct"] = 100 * power["pair"] / (total * total)
    return result


def main():
    try:
        path = os.path.join(os.environ["SIGNOFF_DIR"], FILE_NAME)
        result = figures(read_values(path))
    except (NoiseError, KeyError, OSError, ValueError) as error:
        print(f"cmp_noise_post: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
