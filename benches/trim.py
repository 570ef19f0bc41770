#!/usr/bin/env python3
"""Comparator trim at 27 C and 1.2 V, then threshold ramps at the corner with the codes held."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
CIRCUIT = HERE / "trim" / "circuit.sp"

TRIM_TEMP = 27
TRIM_VDD = 1.2
EDGE = 5e-9
START = 150e-6
TRIM_STEP = 30e-6
SETTLE = 40e-6
# va ramps by 90 mV a millisecond, so a comparator delay of 2 us shifts a flip point by 0.18 mV
SLOPE = 90.0
# windows of the ramps as (centre, half-width) about their level, narrow ones first and wide
# ones when a flip falls outside; codes 0 and 15 move the threshold by about +24 and -24 mV
NARROW_WINDOWS = {"after": (0.0, 0.008), "before": (0.0, 0.012), "code0": (0.024, 0.012),
                  "code7": (0.0, 0.012), "code15": (-0.024, 0.012)}
WIDE_WINDOWS = {"after": (0.0, 0.0225), "before": (0.0, 0.0225), "code0": (0.0, 0.045),
                "code7": (0.0, 0.0225), "code15": (0.0, 0.045)}
# largest time steps: a cal decision is read at the end of its step, and a ramp's flip point
# moves by 0.03 mV against a 1 us step at 2 us (0.16 mV at 4 us)
CAL_STEP = 10e-6
RAMP_STEP = 2e-6
SOURCE_EDGE = 1e-6
# a plain Newton start never converges on this circuit, so the operating point goes straight to
# gmin stepping
OPTIONS = "method=gear reltol=1e-4 noopiter"
CAL_CODE = 16
MID_CODE = 8
# the ladder's error over mismatch may peak between the ends
TAPS = (0, 8, 16, 24, 31)
BLOCKS = ("gorlet_bias", "gorlet_shield", "gorlet_ladder", "gorlet_tapsel", "gorlet_cmp")
TRIM_PINS = ("trim_hi", "trim_lo")
SIGNALS = ("va", "cmp_hi", "cmp_lo", "l0", "l1", "l30", "l31")
# the ratio moves by about 0.2 % from tt to ff at 70 C through the resistors' temperature and
# voltage coefficients, against a spread of 0.4 % from sample to sample at tt
FINGERPRINT_TOLERANCE = 3e-3
# a failed gmin or source stepping is followed by the transient operating point, which is
# judged by "op failed"
LOG_FAILURE = re.compile(r"^\s*(error|fatal)\b|error:|timestep too small|simulation\(s\) aborted|"
                         r"interrupted due to error|op failed|"
                         r"no such command|unable to open|undefined parameter|too (few|many) parameters",
                         re.I | re.M)


class MeasurementError(Exception):
    """A figure that can't be measured from what the simulator wrote."""


class OutsideWindow(MeasurementError):
    """No flip inside a ramp's window."""


def level(tap, vcm):
    """Ideal threshold of a ladder tap."""
    return vcm + (tap - 16) * vcm / 40


def read_table(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path.name} was not written")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasurementError(f"{path.name} holds no data")
    header = [name.lower() for name in lines[0]]
    wanted = ["time"] + [f"v({name})" for name in names]
    if header != wanted:
        raise MeasurementError(f"{path.name} has columns {header}, expected {wanted}")
    columns = [[] for _ in header]
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(header):
            raise MeasurementError(f"{path.name} line {number} has {len(row)} fields")
        try:
            values = [float(field) for field in row]
        except ValueError as error:
            raise MeasurementError(f"{path.name} line {number}: {error}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path.name} line {number} is not finite")
        for column, value in zip(columns, values):
            column.append(value)
    time = columns[0]
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise MeasurementError(f"{path.name} time runs backwards")
    return {"time": time, **dict(zip(names, columns[1:]))}


def value_at(time, values, at):
    """Linear interpolation of a waveform at one instant inside the record."""
    if not time or at < time[0] or at > time[-1]:
        raise MeasurementError(f"{at:g} s is outside the record")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= at:
            low = middle
        else:
            high = middle
    if time[high] == time[low]:
        return values[high]
    share = (at - time[low]) / (time[high] - time[low])
    return values[low] + share * (values[high] - values[low])


def first_crossing(time, values, threshold, start, stop, rising):
    """Time of the first crossing of threshold in the given direction between start and stop.

    The waveform must start the window on the far side of the threshold, so that a crossing
    before the window is not mistaken for none."""
    before = value_at(time, values, start)
    if (before >= threshold) if rising else (before <= threshold):
        raise OutsideWindow(f"already past {threshold:g} at {start:g} s")
    previous_time, previous = start, before
    for now, value in zip(time, values):
        if now <= start:
            continue
        if now > stop:
            break
        if (previous < threshold <= value) if rising else (previous > threshold >= value):
            return previous_time + (threshold - previous) / (value - previous) * (now - previous_time)
        previous_time, previous = now, value
    raise OutsideWindow(f"no {'rising' if rising else 'falling'} crossing of {threshold:g} "
                           f"between {start:g} and {stop:g} s")


def flip_point(record, output, rising, threshold, start, stop):
    """va at the comparator input when its output crosses threshold."""
    at = first_crossing(record["time"], record[output], threshold, start, stop, rising)
    return value_at(record["time"], record["va"], at)


def first_flip(states):
    """The tester's code: the first code whose output differs from the output at code 0.

    states[k] is True when the output is in its flipped state at code k. An output that is
    flipped at code 0 keeps code 0, and one that never flips keeps the last code."""
    if not states:
        raise MeasurementError("no trim states")
    if states[0]:
        return 0
    for code, state in enumerate(states):
        if state:
            return code
    return len(states) - 1


def worst(errors):
    """Largest magnitude among signed errors."""
    if not errors:
        raise MeasurementError("no errors to compare")
    return max(abs(error) for error in errors)


def span(flip_code0, flip_code7, flip_code8, flip_code15):
    """Trim reach: the smaller of how far codes 0 and 15 move the threshold from zero trim."""
    zero = (flip_code7 + flip_code8) / 2
    return min(flip_code0 - zero, zero - flip_code15)


def bits(code, count):
    return [(code >> bit) & 1 for bit in range(count)]


def pwl(changes, vdd):
    """A logic source from (time, level) changes, with 5 ns edges."""
    points = [(0.0, changes[0][1] * vdd)]
    for at, state in changes[1:]:
        points.append((at, points[-1][1]))
        points.append((at + EDGE, state * vdd))
    return "pwl(" + " ".join(f"{t:.9g} {v:.6g}" for t, v in points) + ")"


def logic_sources(schedule, vdd):
    """Sources for every logic pin through 1 kOhm. schedule maps a pin to (time, level) changes."""
    lines = []
    for pin, changes in schedule.items():
        lines.append(f"v{pin} {pin}_source 0 {pwl(changes, vdd)}")
        lines.append(f"r{pin} {pin}_source {pin}_pin 1k")
    return lines


def code_schedule(segments):
    """Per-pin changes from segments of (start, code_hi, code_lo, trim_hi, trim_lo, cal)."""
    schedule = {}
    for start, code_hi, code_lo, trim_hi, trim_lo, cal in segments:
        values = {"cal": cal}
        for bit, value in enumerate(bits(code_hi, 5)):
            values[f"code_hi{bit}"] = value
        for bit, value in enumerate(bits(code_lo, 5)):
            values[f"code_lo{bit}"] = value
        for bit, value in enumerate(bits(trim_hi, 4)):
            values[f"trim_hi{bit}"] = value
        for bit, value in enumerate(bits(trim_lo, 4)):
            values[f"trim_lo{bit}"] = value
        for pin, value in values.items():
            changes = schedule.setdefault(pin, [])
            if not changes or changes[-1][1] != value:
                changes.append((start, value))
    return schedule


def header_at(text, temp, vdd):
    """The corner's header with its temperature and supply replaced, models and seed kept."""
    text, temps = re.subn(r"(?m)^\.temp\s+\S+\s*$", f".temp {temp}", text)
    text, supplies = re.subn(r"(?m)^\.param\s+vdd\s*=\s*\S+\s*$", f".param vdd={vdd}", text)
    if temps != 1 or supplies != 1:
        raise MeasurementError("the header has no single .temp and .param vdd line to replace")
    return text


def deck(title, header, netlist, sources, stop, step, data):
    lines = [title, f".include {header}", f".include {netlist}"]
    lines += [f".include {path}" for path in kit_cells(netlist)]
    lines += [f".include {path}" for path in missing_blocks(netlist)]
    lines += [".param vsupply={vdd} vsupply_start={vdd} vsupply_ramp=1n", f".include {CIRCUIT}",
              f".options {OPTIONS}", *sources,
              ".save " + " ".join(f"v({name})" for name in SIGNALS),
              ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {step:.6g} {stop:.9g} 0 {step:.6g}",
              f"wrdata {data} " + " ".join(f"v({name})" for name in SIGNALS),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def kit_cells(netlist):
    """The kit's standard cells, unless the netlist already carries the buffer."""
    if re.search(r"(?im)^\.subckt\s+sg13g2_buf_1\b", Path(netlist).read_text()):
        return []
    return [Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"]


def missing_blocks(netlist):
    """Schematics of the blocks that the netlist lacks, when the bench lists fewer cells."""
    text = Path(netlist).read_text()
    root = HERE.parent
    return [root / "analog" / f"{block}.sp" for block in BLOCKS
            if not re.search(rf"(?im)^\.subckt\s+{block}\b", text)]


def simulate(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                            timeout=1800)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise MeasurementError(f"ngspice {name} exited with {result.returncode}")
    failure = LOG_FAILURE.search(log)
    if failure:
        raise MeasurementError(f"ngspice {name}: {failure.group(0).strip()}")


def fingerprint(record, at):
    """Ratio of the top and bottom ladder segments, a trace of the resistor mismatch draw."""
    top = value_at(record["time"], record["l31"], at) - value_at(record["time"], record["l30"], at)
    bottom = value_at(record["time"], record["l1"], at) - value_at(record["time"], record["l0"], at)
    if bottom <= 0:
        raise MeasurementError("the ladder carries no current")
    return top / bottom


def trim(folder, header, netlist, vcm):
    """Cal mode at 27 C and 1.2 V: step both codes up from 0. Returns the codes and a fingerprint."""
    segments = [(0.0, CAL_CODE, CAL_CODE, 0, 0, 1)]
    segments += [(START + code * TRIM_STEP, CAL_CODE, CAL_CODE, code, code, 1) for code in range(1, 16)]
    sources = logic_sources(code_schedule(segments), TRIM_VDD)
    sources.append(f"vva va_source 0 {vcm}")
    stop = START + 16 * TRIM_STEP
    simulate(folder, "cal", deck("trim in cal mode", header, netlist, sources, stop, CAL_STEP, "cal.txt"))
    record = read_table(folder / "cal.txt", SIGNALS)
    middle = TRIM_VDD / 2
    samples = [START + (code + 1) * TRIM_STEP - 1e-6 for code in range(16)]
    high = [value_at(record["time"], record["cmp_hi"], at) > middle for at in samples]
    low = [value_at(record["time"], record["cmp_lo"], at) < middle for at in samples]
    return first_flip(high), first_flip(low), fingerprint(record, START - 1e-6)


def ramp_plan(code_hi, code_lo, windows, held=False):
    """(label, tap, trim_hi, trim_lo, centre, half-width) of each ramp, in the order run.

    With held, only the ramps with the trimmed codes."""
    plan = [("after", tap, code_hi, code_lo) for tap in TAPS]
    if not held:
        plan += [("before", tap, MID_CODE, MID_CODE) for tap in TAPS]
        plan += [(f"code{code}", 16, code, code) for code in (0, 7, 15)]
    return [(*entry, *windows[entry[0]]) for entry in plan]


def ramp_times(plan):
    """Start of each segment, the span of its ramp, and the end of the run."""
    starts, spans, now = [], [], START
    for index, (*_, half) in enumerate(plan):
        starts.append(now if index else 0.0)
        ramp_start = now + SETTLE
        now = ramp_start + 2 * half / SLOPE
        spans.append((ramp_start, now))
    return starts, spans, now


def ramps(folder, header, netlist, vcm, vdd, plan, name):
    """Threshold ramps at the corner. Returns the flip points by (label, tap) and a fingerprint."""
    starts, spans, stop = ramp_times(plan)
    segments, points = [], []
    for index, ((label, tap, trim_hi, trim_lo, centre, half), start, (ramp_start, ramp_stop)) in \
            enumerate(zip(plan, starts, spans)):
        segments.append((start, tap, tap, trim_hi, trim_lo, 0))
        low, high = level(tap, vcm) + centre - half, level(tap, vcm) + centre + half
        points.append((start + SOURCE_EDGE if index else 0.0, low))
        points += [(ramp_start, low), (ramp_stop, high)]
    sources = logic_sources(code_schedule(segments), vdd)
    sources.append("vva va_source 0 pwl(" + " ".join(f"{t:.9g} {v:.6g}" for t, v in points) + ")")
    simulate(folder, name, deck("threshold ramps", header, netlist, sources, stop, RAMP_STEP,
                                f"{name}.txt"))
    record = read_table(folder / f"{name}.txt", SIGNALS)
    flips = {}
    for (label, tap, *_), window in zip(plan, spans):
        flips[("hi", label, tap)] = flip_point(record, "cmp_hi", True, vdd / 2, *window)
        flips[("lo", label, tap)] = flip_point(record, "cmp_lo", False, vdd / 2, *window)
    return flips, fingerprint(record, START - 1e-6)


def thresholds(folder, header, netlist, vcm, vdd, code_hi, code_lo, held=False):
    """Flip points over the narrow windows, or over the wide ones when one falls outside."""
    try:
        return ramps(folder, header, netlist, vcm, vdd,
                     ramp_plan(code_hi, code_lo, NARROW_WINDOWS, held), "ramps")
    except OutsideWindow as error:
        print(f"trim: {error} in the narrow windows, ramps rerun over the wide ones",
              file=sys.stderr)
    return ramps(folder, header, netlist, vcm, vdd,
                 ramp_plan(code_hi, code_lo, WIDE_WINDOWS, held), "ramps_wide")


def figures(flips, vcm, code_hi, code_lo, held=False):
    """The printed figures, in mV, from the flip points; with held, the error after trim alone."""
    def errors(label):
        return [flips[(side, label, tap)] - level(tap, vcm) for side in ("hi", "lo") for tap in TAPS]

    result = {"err_after_mv": 1e3 * worst(errors("after"))}
    if held:
        return {**result, "code_hi": code_hi, "code_lo": code_lo}
    result["err_before_mv"] = 1e3 * worst(errors("before"))
    for side in ("hi", "lo"):
        reach = span(flips[(side, "code0", 16)], flips[(side, "code7", 16)],
                     flips[(side, "before", 16)], flips[(side, "code15", 16)])
        result[f"span_{side}_mv"] = 1e3 * reach
    result["code_hi"] = code_hi
    result["code_lo"] = code_lo
    return result


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VCM")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasurementError("missing " + ", ".join(missing))
    return (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]),
            Path(os.environ["SIGNOFF_NETLIST"]), float(os.environ["SIGNOFF_VDD"]),
            float(os.environ["SIGNOFF_VCM"]))


def arguments(argv):
    """True for --held: only the threshold after trim is measured at the corner."""
    if argv not in ([], ["--held"]):
        raise MeasurementError(f"unknown arguments {' '.join(argv)}")
    return bool(argv)


def main():
    held = arguments(sys.argv[1:])
    folder, header, netlist, vdd, vcm = environment()
    trim_header = folder / "header_trim.spice"
    trim_header.write_text(header_at(header.read_text(), TRIM_TEMP, TRIM_VDD))
    code_hi, code_lo, before = trim(folder, trim_header, netlist, vcm)
    flips, after = thresholds(folder, header, netlist, vcm, vdd, code_hi, code_lo, held)
    if abs(after / before - 1) > FINGERPRINT_TOLERANCE:
        raise MeasurementError(f"the corner run drew other mismatch than the trim run "
                               f"({before:.6f} against {after:.6f})")
    for name, value in figures(flips, vcm, code_hi, code_lo, held).items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, OSError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
