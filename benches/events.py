#!/usr/bin/env python3
"""Events of the whole chain, from a transient bench's record.

track: the receiver's view is rebuilt from REQ and DIR alone. The pointer starts at 16 after reset
and moves by one at every rising edge of REQ, up when DIR is high. The tracked level is read off the
measured ladder (L0 and L31), and the error is the largest distance between va and that level
within the window, in measured LSB. The ladder's levels are the medians of L0 and L31 over the
window.

requests: the number of rising edges of REQ within the window, for a bench whose input never
crosses a level.

phases: whether the ripple bench has a false REQ at five phases of the supply square against the
sampling edge, and at how many. The control's recorded inputs are replayed in Icarus into six
copies of its RTL, each clocked at its own phase, the sixth at the run's own phase as a check on
the co-simulation.
"""
import argparse
import os
import re
import shutil
import subprocess
import sys

NAMES = ("va", "l0", "l31", "req", "dir")
REQUEST_NAMES = ("req",)
INPUT_NAMES = ("rst_n", "cal", "cmp_hi", "cmp_lo")
START_LEVEL = 16

# clock and square of the ripple bench
PERIOD = 10e-6
SAMPLING_EDGE = 5e-6
RECORD_DELAY = 5e-6
PHASES = (("0us", 0.0), ("3us", 3e-6), ("4p5us", 4.5e-6), ("8us", 8e-6), ("9p5us", 9.5e-6))

# The clock source's 5 ns edge crosses vdd/2 2.5 ns after it begins, so the replayed edges come
# 2.5 ns after the period's start too.
CLOCK_MIDPOINT = 2.5e-9

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
REPLAY = os.path.join(ROOT, "build", "rtl", "replay_phases.vvp")
EVENTS_FILE = "phase_events.txt"
REPLAY_TIMEOUT = 600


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


def cover(time, start, stop):
    if not start < stop:
        raise RecordError("the window is empty")
    if time[0] > start or time[-1] < stop:
        raise RecordError("the record does not cover the window")


def rising_edges(signal, threshold):
    return [i for i in range(1, len(signal)) if signal[i - 1] < threshold <= signal[i]]


def track(time, record, vdd, start, stop):
    """Largest |va - L_p| in LSB within [start, stop], the LSB, and the requests each way."""
    cover(time, start, stop)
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
    cover(time, start, stop)
    edges = rising_edges(record["req"], vdd / 2)
    return {"false_req": sum(1 for i in edges if start <= time[i] <= stop)}


def crossing_time(t0, v0, t1, v1, threshold):
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def digitise(time, record, threshold, names=INPUT_NAMES):
    """The inputs' levels at the record's start, then after each crossing, as (time, levels)."""
    levels = [int(record[name][0] >= threshold) for name in names]
    crossings = []
    for column, name in enumerate(names):
        signal = record[name]
        for i in range(1, len(time)):
            high = signal[i] >= threshold
            if high != (signal[i - 1] >= threshold):
                when = crossing_time(time[i - 1], signal[i - 1], time[i], signal[i], threshold)
                crossings.append((when, column, int(high)))
    crossings.sort()

    changes = [(time[0], tuple(levels))]
    for when, column, level in crossings:
        levels[column] = level
        changes.append((when, tuple(levels)))
    return changes


def write_events(path, changes):
    """One line per picosecond that holds a change, with the levels after it; returns the count."""
    lines = []
    for when, levels in changes:
        picoseconds = round(when * 1e12)
        if lines and lines[-1][0] == picoseconds:
            lines[-1] = (picoseconds, levels)
        else:
            lines.append((picoseconds, levels))
    with open(path, "w") as handle:
        for picoseconds, levels in lines:
            handle.write(f"{picoseconds} {' '.join(str(level) for level in levels)}\n")
    return len(lines)


def clock_offsets(record_delay):
    """First sampling edge of each copy in ps, by the square's phase it sees; the run's own last.

    A run with the square at delay samples SAMPLING_EDGE - delay after the square's rising edge,
    so the copy for that delay samples as long after the record's rising edge.
    """
    period = round(PERIOD * 1e12)
    copies = PHASES + (("check", record_delay),)
    offsets = []
    for name, delay in copies:
        shift = round((SAMPLING_EDGE + record_delay - delay) * 1e12) % period
        offsets.append((name, shift + round(CLOCK_MIDPOINT * 1e12)))
    return offsets


def parse_replay(text, offsets, count):
    """Request counts of the copies, in the order of offsets, from the replay's printout."""
    lines = text.splitlines()
    if len(lines) != 1 + len(offsets):
        raise RecordError(f"the replay printed {len(lines)} lines, expected {1 + len(offsets)}")
    match = re.fullmatch(r"events (\d+)", lines[0].strip())
    if not match:
        raise RecordError(f"the replay printed {lines[0]!r}")
    if int(match[1]) != count:
        raise RecordError(f"the replay read {match[1]} events of {count}")

    counts = []
    for line, offset in zip(lines[1:], offsets):
        match = re.fullmatch(r"phase (\d+) requests (\d+)", line.strip())
        if not match:
            raise RecordError(f"the replay printed {line!r}")
        if int(match[1]) != offset:
            raise RecordError(f"the replay clocked a copy at {match[1]} ps, not {offset} ps")
        counts.append(int(match[2]))
    return counts


def replay(events_path, offsets, count, start, stop):
    if not os.path.isfile(REPLAY):
        raise RecordError(f"no replay bench at {REPLAY} (make rtl)")
    vvp = shutil.which("vvp")
    if vvp is None:
        raise RecordError("vvp is not on the path")
    command = [vvp, "-n", REPLAY, f"+events={events_path}",
               f"+start={round(start * 1e12)}", f"+stop={round(stop * 1e12)}"]
    command += [f"+phase{i}={offset}" for i, offset in enumerate(offsets)]
    try:
        run = subprocess.run(command, capture_output=True, text=True, timeout=REPLAY_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise RecordError(f"the replay took over {REPLAY_TIMEOUT} s") from None
    if run.returncode != 0:
        output = (run.stdout + run.stderr).strip()
        raise RecordError(f"the replay exited with {run.returncode}: {output}")
    return parse_replay(run.stdout, offsets, count)


def phases(time, record, vdd, start, stop, cosim_edges, folder):
    """Whether each phase has a false REQ, and how many of the five do.

    cosim_edges are the co-simulation's own REQ rising edges. The replay is exact up to the
    first false REQ, of a copy or of the co-simulation: until then no code moves, and the
    record's analog waveforms are those of a run at the copy's phase. After a copy's first false
    REQ its codes move and the record's taps don't, so only the first is counted. After the
    co-simulation's own first false REQ its taps move and the record no longer holds for the
    other phases, so the copies are read up to that instant; when none has a false REQ by then,
    the phases are undecided and no figure is given.
    """
    cover(time, start, stop)
    changes = digitise(time, record, vdd / 2)
    events_path = os.path.join(folder, EVENTS_FILE)
    count = write_events(events_path, changes)
    copies = clock_offsets(RECORD_DELAY)
    edges = sorted(t for t in cosim_edges if start <= t <= stop)
    horizon = edges[0] if edges else stop
    counts = replay(events_path, [offset for _, offset in copies], count, start, horizon)

    check = counts[-1]
    expected = 1 if edges else 0
    if check != expected:
        raise RecordError(f"the replay at the run's own phase counts {check} requests up to "
                          f"{horizon:.9g} s, the co-simulation {expected}")

    shifted = dict(zip([name for name, _ in copies[:-1]], counts[:-1]))
    if edges:
        if max(shifted.values()) == 0:
            raise RecordError(f"the co-simulation's own false REQ at {horizon:.9g} s leaves every "
                              f"phase undecided after it, and none has one before")
        print(f"events: phases counted up to the co-simulation's own false REQ at {horizon:.9g} s",
              file=sys.stderr)

    result = {f"false_req_{name}": min(number, 1) for name, number in shifted.items()}
    result["phase_false_req"] = sum(result.values())
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("measure", choices=("track", "requests", "phases"))
    parser.add_argument("--record", required=True)
    parser.add_argument("--requests", help="the co-simulation's REQ record, for phases")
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
    elif args.measure == "phases":
        if args.requests is None:
            raise RecordError("phases needs --requests")
        request_time, request_record = read_record(os.path.join(folder, args.requests),
                                                   REQUEST_NAMES)
        cover(request_time, args.start, args.stop)
        cosim = [request_time[i] for i in rising_edges(request_record["req"], float(vdd) / 2)]
        time, record = read_record(path, INPUT_NAMES)
        result = phases(time, record, float(vdd), args.start, args.stop, cosim, folder)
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
