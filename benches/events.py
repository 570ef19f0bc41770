#!/usr/bin/env python3
"""Events of the whole chain, from a transient bench's record.

track: the receiver's view is rebuilt from REQ and DIR alone. The pointer starts at 16 after reset
and moves by one at every rising edge of REQ, up when DIR is high. The tracked level is read off the
measured ladder (L0 and L31), and the error is the largest distance between va and that level
within the window, in measured LSB. The ladder's levels are the medians of L0 and L31 over the
window.

requests: the number of rising edges of REQ within the window, for a bench whose input never
crosses a level.
"""
import argparse
import os
import sys

NAMES = ("va", "l0", "l31", "req", "dir")
REQUEST_NAMES = ("req",)
START_LEVEL = 16


class RecordError(Exception):
    pass


def read_record(path, names=NAMES):
    """Columns of an ngspice wrdata file: time then one value column for each name."""
    if not os.path.isfile(path):
        raise RecordError(f"no record at {path}")
    time, columns = [], [[] for _ in names]
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * len(names):
                raise RecordError(f"{path}:{number}: {len(fields)} fields, expected {2 * len(names)}")
            try:
                values = [float(f) for f in fields]
            except ValueError as error:
                raise RecordError(f"{path}:{number}: {error}") from None
            time.append(values[0])
            for column, value in zip(columns, values[1::2]):
                column.append(value)
    if len(time) < 2:
        raise RecordError(f"{path}: no samples")
    if any(b < a for a, b in zip(time, time[1:])):
        raise RecordError(f"{path}: time runs backwards")
    return time, dict(zip(names, columns))


def median(values):
    ordered = sorted(values)
    return ordered[len(ordered) // 2]


def rising_edges(signal, threshold):
    return [i for i in range(1, len(signal)) if signal[i - 1] < threshold <= signal[i]]


def track(time, record, vdd, start, stop):
    """Largest |va - L_p| in LSB within [start, stop], the LSB, and the requests each way."""
    if not start < stop:
        raise RecordError("the window is empty")
    if time[0] > start or time[-1] < stop:
        raise RecordError("the record does not cover the window")
    half = vdd / 2
    window = [i for i, t in enumerate(time) if start <= t <= stop]
    if not window:
        raise RecordError("no samples in the window")

    # the ladder's static levels: a code change kicks the taps for about a microsecond, which
    # moves no level that the receiver counts
    bottom = median(record["l0"][i] for i in window)
    top = median(record["l31"][i] for i in window)
    lsb = (top - bottom) / 31
    if lsb <= 0:
        raise RecordError("the ladder is not ascending")

    moves = {}
    for i in rising_edges(record["req"], half):
        moves[i] = 1 if record["dir"][i] >= half else -1

    level = START_LEVEL
    worst = 0.0
    ups = downs = 0
    for i in range(len(time)):
        if i in moves:
            level += moves[i]
            if start <= time[i] <= stop:
                ups += moves[i] > 0
                downs += moves[i] < 0
        if start <= time[i] <= stop:
            tracked = bottom + level * lsb
            worst = max(worst, abs(record["va"][i] - tracked) / lsb)
    return {"track_err_lsb": worst, "lsb_mv": lsb * 1e3, "ups": ups, "downs": downs,
            "crossings": min(ups, downs)}


def requests(time, record, vdd, start, stop):
    if not start < stop:
        raise RecordError("the window is empty")
    if time[0] > start or time[-1] < stop:
        raise RecordError("the record does not cover the window")
    edges = rising_edges(record["req"], vdd / 2)
    return {"false_req": sum(1 for i in edges if start <= time[i] <= stop)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("measure", choices=("track", "requests"))
    parser.add_argument("--record", required=True)
    parser.add_argument("--start", type=float, required=True)
    parser.add_argument("--stop", type=float, required=True)
    args = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = os.environ.get("SIGNOFF_VDD")
    if vdd is None:
        raise RecordError("SIGNOFF_VDD is not set")
    path = os.path.join(folder, args.record)
    if args.measure == "track":
        time, record = read_record(path)
        result = track(time, record, float(vdd), args.start, args.stop)
    else:
        time, record = read_record(path, REQUEST_NAMES)
        result = requests(time, record, float(vdd), args.start, args.stop)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except RecordError as error:
        print(f"events: {error}", file=sys.stderr)
        sys.exit(1)
