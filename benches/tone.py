#!/usr/bin/env python3
"""Tone amplitudes and step decays of the chain, from transient records.

Each record is an ngspice wrdata file of one run. A tone's amplitude is the least-squares fit of a
sine and cosine at its frequency, together with a quadratic baseline, over whole periods of a
uniform resampling of the record. The baseline takes up what is left of the slow drift of the IA
outputs, so the amplitude of a tone is read without it.

gain: the chain's gain from the electrode pins to va.
psrr: the differential gain and the supply gain at one frequency, for each offset polarity, and
the input-referred PSRR, the lesser of the two.
cmrr: the differential gain and the common-mode gain, for each offset polarity.
corner: the low -3 dB corner from the step response of a chain against its quiet twin.
"""
import argparse
import math
import os
import sys

GAIN_NAMES = ("va", "inp", "inn", "iap", "ian", "xm")
SUPPLY_NAMES = ("va", "inp", "inn", "iap", "ian", "xm", "vdda")
TWIN_NAMES = ("va", "iap", "ian", "xm", "inp", "inn", "va_quiet", "iap_quiet", "ian_quiet", "inp_quiet",
              "inn_quiet")
POLARITIES = ("pos", "neg")
IA_GAIN = 50.0

# va must stay clear of the PGA's R2 clamp and the IA outputs clear of their rails in a window
VA_SWING_LIMIT = 0.15
IA_RAIL_MARGIN = 0.05
FIT_RESIDUAL_LIMIT = 0.02


class RecordError(Exception):
    pass


def read_record(path, names):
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
            if not all(math.isfinite(value) for value in values):
                raise RecordError(f"{path}:{number}: a value is not finite")
            if time and values[0] <= time[-1]:
                continue
            time.append(values[0])
            for column, value in zip(columns, values[1::2]):
                column.append(value)
    if len(time) < 2:
        raise RecordError(f"{path}: no samples")
    return time, dict(zip(names, columns))


def resample(time, values, start, stop, count):
    if time[0] > start or time[-1] < stop:
        raise RecordError(f"the record ({time[0]:.4g} to {time[-1]:.4g} s) does not cover "
                          f"{start:.4g} to {stop:.4g} s")
    grid = [start + (stop - start) * k / (count - 1) for k in range(count)]
    out = []
    j = 0
    for t in grid:
        while j + 2 < len(time) and time[j + 1] < t:
            j += 1
        t0, t1 = time[j], time[j + 1]
        weight = 0.0 if t1 == t0 else (t - t0) / (t1 - t0)
        out.append(values[j] + weight * (values[j + 1] - values[j]))
    return grid, out


def solve(matrix, vector):
    """Gaussian elimination with partial pivoting."""
    size = len(vector)
    a = [row[:] + [value] for row, value in zip(matrix, vector)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda r: abs(a[r][column]))
        if a[pivot][column] == 0:
            raise RecordError("the fit is singular")
        a[column], a[pivot] = a[pivot], a[column]
        for row in range(column + 1, size):
            factor = a[row][column] / a[column][column]
            for k in range(column, size + 1):
                a[row][k] -= factor * a[column][k]
    result = [0.0] * size
    for row in reversed(range(size)):
        result[row] = (a[row][size] - sum(a[row][k] * result[k] for k in range(row + 1, size))) / a[row][row]
    return result


def least_squares(columns, values):
    gram = [[sum(p * q for p, q in zip(u, v)) for v in columns] for u in columns]
    right = [sum(p * y for p, y in zip(u, values)) for u in columns]
    return solve(gram, right)


def tone(time, values, frequency, start, periods, count=4000):
    """Amplitude of the tone over whole periods from start, and the fit residual relative to it."""
    stop = start + periods / frequency
    grid, samples = resample(time, values, start, stop, count)
    middle, half = (start + stop) / 2, (stop - start) / 2
    x = [(t - middle) / half for t in grid]
    columns = [[1.0] * count, x, [u * u for u in x],
               [math.sin(2 * math.pi * frequency * t) for t in grid],
               [math.cos(2 * math.pi * frequency * t) for t in grid]]
    c = least_squares(columns, samples)
    amplitude = math.hypot(c[3], c[4])
    fitted = [sum(c[k] * columns[k][i] for k in range(5)) for i in range(count)]
    residual = math.sqrt(sum((y - f) ** 2 for y, f in zip(samples, fitted)) / count)
    return amplitude, residual / amplitude if amplitude > 0 else math.inf


def difference(record, a, b):
    return [p - q for p, q in zip(record[a], record[b])]


def check_window(time, record, start, stop, vdd, vcm, label):
    window = [i for i, t in enumerate(time) if start <= t <= stop]
    swing = max(abs(record["va"][i] - record["xm"][i]) for i in window)
    if swing > VA_SWING_LIMIT:
        raise RecordError(f"{label}: va is {swing * 1e3:.0f} mV from the PGA input, R2 clamps")
    for name in ("iap", "ian"):
        low = min(record[name][i] for i in window)
        high = max(record[name][i] for i in window)
        if low < IA_RAIL_MARGIN or high > vdd - IA_RAIL_MARGIN:
            raise RecordError(f"{label}: {name} reaches {low:.3f} to {high:.3f} V")
    offset = max(abs(record["va"][i] - vcm) for i in window)
    return offset


def differential_tone(time, record, frequency, start, periods, label):
    pins, pins_fit = tone(time, difference(record, "inp", "inn"), frequency, start, periods)
    output, output_fit = tone(time, record["va"], frequency, start, periods)
    ia, ia_fit = tone(time, difference(record, "iap", "ian"), frequency, start, periods)
    worst = max(pins_fit, output_fit, ia_fit)
    if worst > FIT_RESIDUAL_LIMIT:
        raise RecordError(f"{label}: the tone fit leaves {worst * 100:.1f} % of its amplitude")
    return output / pins, ia / pins


def gain(folder, vdd, vcm, args):
    time, record = read_record(os.path.join(folder, args.record), GAIN_NAMES)
    stop = args.start + args.periods / args.frequency
    check_window(time, record, args.start, stop, vdd, vcm, "gain")
    chain, ia = differential_tone(time, record, args.frequency, args.start, args.periods, "gain")
    return {"gain_db": 20 * math.log10(chain), "gain_ia": ia, "gain_pga": chain / ia}


def rejection(folder, vdd, vcm, args, name, disturbed, disturbance):
    """Input-referred rejection of a disturbance, the lesser of the two offset polarities.

    Each polarity has a differential run and a disturbed run. disturbance(record) gives the
    disturbing waveform of the disturbed run."""
    result = {}
    stop = args.start + args.periods / args.frequency
    for polarity in POLARITIES:
        time, record = read_record(os.path.join(folder, f"{args.record}_differential_{polarity}.dat"),
                                   GAIN_NAMES)
        check_window(time, record, args.start, stop, vdd, vcm, polarity)
        differential, _ = differential_tone(time, record, args.frequency, args.start, args.periods,
                                            polarity)
        names = SUPPLY_NAMES if disturbed == "supply" else GAIN_NAMES
        time, record = read_record(os.path.join(folder, f"{args.record}_{disturbed}_{polarity}.dat"),
                                   names)
        check_window(time, record, args.start, stop, vdd, vcm, polarity)
        source, source_fit = tone(time, disturbance(record), args.frequency, args.start, args.periods)
        output, _ = tone(time, record["va"], args.frequency, args.start, args.periods)
        if source_fit > FIT_RESIDUAL_LIMIT:
            label = "common-mode" if disturbed == "common" else disturbed
            raise RecordError(f"{polarity}: the {label} tone fit leaves {source_fit * 100:.1f} %")
        result[f"{name}_{polarity}_db"] = 20 * math.log10(differential * source / output)
    result[f"{name}_db"] = min(result[f"{name}_{p}_db"] for p in POLARITIES)
    return result


def psrr(folder, vdd, vcm, args):
    return rejection(folder, vdd, vcm, args, "psrr", "supply", lambda record: record["vdda"])


def cmrr(folder, vdd, vcm, args):
    return rejection(folder, vdd, vcm, args, "cmrr", "common",
                     lambda record: [(p + n) / 2 for p, n in zip(record["inp"], record["inn"])])


def initial_decay(time, values, start, stop, count=2000):
    """Value and relative slope at start of a quadratic fitted over the window."""
    grid, samples = resample(time, values, start, stop, count)
    x = [t - start for t in grid]
    c = least_squares([[1.0] * count, x, [u * u for u in x]], samples)
    if c[0] == 0:
        raise RecordError("the step response is zero")
    return c[0], c[1] / c[0]


def cascade_corner(ia_gain, tau_ia, tau_pga):
    """Low -3 dB corner of the IA high pass (gain ia_gain in band, 1 at DC) and the PGA high pass."""
    def relative(frequency):
        w = 2 * math.pi * frequency
        ia = abs(complex(1 / ia_gain, w * tau_ia) / complex(1, w * tau_ia))
        pga = abs(complex(0, w * tau_pga) / complex(1, w * tau_pga))
        return ia * pga
    low, high = 1e-6, 1e3
    if relative(high) < 1 / math.sqrt(2) or relative(low) > 1 / math.sqrt(2):
        raise RecordError("no -3 dB corner between 1 uHz and 1 kHz")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if relative(middle) < 1 / math.sqrt(2):
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def corner(folder, vdd, vcm, args):
    time, record = read_record(os.path.join(folder, args.record), TWIN_NAMES)
    stop = args.start + args.window
    check_window(time, record, args.start, stop, vdd, vcm, "corner")
    pins = [(a - b) - (c - d) for a, b, c, d in
            zip(record["inp"], record["inn"], record["inp_quiet"], record["inn_quiet"])]
    ia = [(a - b) - (c - d) for a, b, c, d in
          zip(record["iap"], record["ian"], record["iap_quiet"], record["ian_quiet"])]
    output = difference(record, "va", "va_quiet")
    step, _ = initial_decay(time, pins, args.start, stop)
    half = args.start + args.window / 2

    # the IA steps by its in-band gain and decays towards its DC gain of 1 with R1 C1, and the
    # PGA adds its own decay with R2 Cf on top of the IA's
    rates = []
    for start, end in ((args.start, stop), (args.start, half), (half, stop)):
        ia_value, ia_rate = initial_decay(time, ia, start, end)
        output_value, output_rate = initial_decay(time, output, start, end)
        ia_gain = ia_value / step
        if ia_gain <= 1:
            raise RecordError(f"the IA step gain is {ia_gain:.3g}")
        rates.append((-ia_rate * ia_gain / (ia_gain - 1), ia_rate - output_rate))
    ia_rate_constant, pga_rate_constant = rates[0]
    for (first_ia, first_pga), (second_ia, second_pga) in [rates[1:]]:
        for first, second, name in ((first_ia, second_ia, "IA"), (first_pga, second_pga, "PGA")):
            if first <= 0 or second <= 0 or abs(first - second) > 0.25 * max(first, second):
                raise RecordError(f"the {name} decay rate is {first:.3g} /s in the first half of the "
                                  f"window and {second:.3g} /s in the second, so the window does not "
                                  "resolve it")
    ia_gain = initial_decay(time, ia, args.start, stop)[0] / step
    output_value = initial_decay(time, output, args.start, stop)[0]
    tau_ia, tau_pga = 1 / ia_rate_constant, 1 / pga_rate_constant
    return {"f_low_hz": cascade_corner(ia_gain, tau_ia, tau_pga),
            "f_ia_hz": 1 / (2 * math.pi * tau_ia), "f_pga_hz": 1 / (2 * math.pi * tau_pga),
            "step_gain_db": 20 * math.log10(abs(output_value / step))}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("measure", choices=("gain", "psrr", "cmrr", "corner"))
    parser.add_argument("--record", required=True)
    parser.add_argument("--start", type=float, required=True)
    parser.add_argument("--frequency", type=float, help="tone frequency in Hz")
    parser.add_argument("--periods", type=int, default=1, help="whole tone periods in the fit")
    parser.add_argument("--window", type=float, help="length of the step fit in s")
    args = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = os.environ.get("SIGNOFF_VDD")
    vcm = os.environ.get("SIGNOFF_VCM")
    if vdd is None or vcm is None:
        raise RecordError("SIGNOFF_VDD or SIGNOFF_VCM is not set")
    if args.measure == "corner" and args.window is None:
        raise RecordError("corner needs --window")
    if args.measure != "corner" and args.frequency is None:
        raise RecordError(f"{args.measure} needs --frequency")
    measure = {"gain": gain, "psrr": psrr, "cmrr": cmrr, "corner": corner}[args.measure]
    result = measure(folder, float(vdd), float(vcm), args)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except RecordError as error:
        print(f"tone: {error}", file=sys.stderr)
        sys.exit(1)
