#!/usr/bin/env python3
"""Prints the devices that make most of the input-referred noise, from noise_by_device.txt.

ngspice writes one integrated figure per device and per noise source of the device; the sum of
a device's sources is its share.
"""
import math
import os
import re
import sys

LINE = re.compile(r"^inoise_total_(\S+?)(?:_(flicker|ibd|ibs|idid|ididedge|igd|igig|igs|rbulk|rdrain|rgate|rjund|rjuns|rsource|rwell|thermal))?\s*=\s*(\S+)$")


def main(path=None, count=20):
    if path is None:
        path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "noise_by_device.txt")
    shares = {}
    totals = {}
    total = None
    try:
        text = open(path).read().splitlines()
    except OSError:
        print(f"noise by device: no file {path}")
        return 1
    for line in text:
        line = line.strip()
        if line.startswith("inoise_total ="):
            total = float(line.split("=")[1])
            continue
        match = LINE.match(line)
        if not match:
            continue
        device, source, value = match.groups()
        if source is None:
            totals[device] = float(value) ** 2
        else:
            shares[device] = shares.get(device, 0.0) + float(value) ** 2
    shares.update(totals)
    if total is None or not shares:
        print("noise by device: the file holds no integrated noise")
        return 1
    print(f"noise by device, 0.5 to 150 Hz, input-referred, of {total * 1e6:.3f} uVrms in all:")
    for device, power in sorted(shares.items(), key=lambda item: -item[1])[:count]:
        print(f"  {device:60s} {math.sqrt(power) * 1e6:8.3f} uVrms  {100 * power / total ** 2:5.1f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:2]))
