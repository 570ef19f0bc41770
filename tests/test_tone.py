import argparse
import math
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import tone  # noqa: E402

VDD = 1.2
VCM = 0.6
FREQUENCY = 50.0
START = 80e-3
SCRIPT = os.path.join(os.path.dirname(__file__), "..", "benches", "tone.py")

# the order of the decks' wrdata lines
GAIN_COLUMNS = ("va", "inp", "inn", "iap", "ian", "xm")
SUPPLY_COLUMNS = GAIN_COLUMNS + ("vdda",)
TWIN_COLUMNS = ("va", "iap", "ian", "xm", "inp", "inn", "va_quiet", "iap_quiet", "ian_quiet", "inp_quiet",
                "inn_quiet")


def sine(amplitude, phase=0.0, frequency=FREQUENCY):
    return lambda t: amplitude * math.sin(2 * math.pi * frequency * t + phase)


def drift(t):
    return 0.01 * (t - START) + 0.3 * (t - START) ** 2


def write(path, names, columns, stop=0.13, step=20e-6):
    """An ngspice wrdata file: a time and value pair for each column."""
    with open(path, "w") as handle:
        for k in range(round(stop / step) + 1):
            t = k * step
            handle.write(" ".join(f"{t:.9e} {columns[name](t):.9e}" for name in names) + "\n")


def differential(pins, ia, output, extra=lambda t: 0.0):
    """A record of a differential tone: pins, IA and chain output amplitudes in V."""
    return {"inp": lambda t: VCM + sine(pins / 2)(t), "inn": lambda t: VCM - sine(pins / 2)(t),
            "iap": lambda t: VCM + sine(ia / 2, 0.2)(t), "ian": lambda t: VCM - sine(ia / 2, 0.2)(t),
            "va": lambda t: VCM + sine(output, 0.5)(t) + drift(t) + extra(t), "xm": lambda t: VCM}


def supply(ripple, output):
    return {"inp": lambda t: VCM, "inn": lambda t: VCM, "iap": lambda t: VCM, "ian": lambda t: VCM,
            "va": lambda t: VCM + sine(output, 1.0)(t) + drift(t), "xm": lambda t: VCM,
            "vdda": lambda t: VDD + sine(ripple)(t)}


def common(tone_amplitude, output):
    return {"inp": lambda t: VCM + sine(tone_amplitude)(t), "inn": lambda t: VCM + sine(tone_amplitude)(t),
            "iap": lambda t: VCM, "ian": lambda t: VCM,
            "va": lambda t: VCM + sine(output, -0.7)(t) + drift(t), "xm": lambda t: VCM}


def options(record, **extra):
    values = {"record": record, "start": START, "frequency": FREQUENCY, "periods": 2, "window": None}
    values.update(extra)
    return argparse.Namespace(**values)


def test_gain_reads_each_stage(tmp_path):
    # 0.2 mV at the pins, 40 at the IA, 12 at the PGA
    write(tmp_path / "gain.dat", GAIN_COLUMNS, differential(0.2e-3, 8e-3, 96e-3))
    result = tone.gain(str(tmp_path), VDD, VCM, options("gain.dat"))
    assert result["gain_db"] == pytest.approx(20 * math.log10(480), abs=1e-3)
    assert result["gain_ia"] == pytest.approx(40, rel=1e-4)
    assert result["gain_pga"] == pytest.approx(12, rel=1e-4)


def test_gain_fit_rejects_a_high_residual(tmp_path):
    # a third harmonic of 4 % leaves about 2.8 % RMS of the tone, and 2 % leaves 1.4 %
    for harmonic, fails in ((0.04, True), (0.02, False)):
        extra = sine(harmonic * 96e-3, 0.0, 3 * FREQUENCY)
        write(tmp_path / "gain.dat", GAIN_COLUMNS, differential(0.2e-3, 8e-3, 96e-3, extra))
        if fails:
            with pytest.raises(tone.RecordError, match="fit"):
                tone.gain(str(tmp_path), VDD, VCM, options("gain.dat"))
        else:
            result = tone.gain(str(tmp_path), VDD, VCM, options("gain.dat"))
            assert result["gain_db"] == pytest.approx(20 * math.log10(480), abs=0.01)


def test_gain_fails_when_va_leaves_the_window(tmp_path):
    write(tmp_path / "gain.dat", GAIN_COLUMNS, differential(0.4e-3, 16e-3, 192e-3))
    with pytest.raises(tone.RecordError, match="R2 clamps"):
        tone.gain(str(tmp_path), VDD, VCM, options("gain.dat"))


def write_pair(tmp_path, measure, second, polarity, gain, rejection_db):
    """The differential and the supply or common-mode record of one polarity."""
    write(tmp_path / f"{measure}_differential_{polarity}.dat", GAIN_COLUMNS,
          differential(0.2e-3, 0.2e-3 * 40, 0.2e-3 * gain))
    leak = 10 ** (-rejection_db / 20) * gain
    if second == "supply":
        write(tmp_path / f"{measure}_supply_{polarity}.dat", SUPPLY_COLUMNS, supply(10e-3, 10e-3 * leak))
    else:
        write(tmp_path / f"{measure}_common_{polarity}.dat", GAIN_COLUMNS, common(20e-3, 20e-3 * leak))


@pytest.mark.parametrize("measure, second", [("psrr", "supply"), ("cmrr", "common")])
@pytest.mark.parametrize("pos_db, neg_db", [(80.0, 70.0), (70.0, 80.0)])
def test_rejection_takes_the_lesser_polarity(tmp_path, measure, second, pos_db, neg_db):
    # unequal differential gains, so that a record read for the wrong polarity shows
    write_pair(tmp_path, measure, second, "pos", 480, pos_db)
    write_pair(tmp_path, measure, second, "neg", 400, neg_db)
    result = getattr(tone, measure)(str(tmp_path), VDD, VCM, options(measure))
    assert result[f"{measure}_pos_db"] == pytest.approx(pos_db, abs=0.01)
    assert result[f"{measure}_neg_db"] == pytest.approx(neg_db, abs=0.01)
    assert result[f"{measure}_db"] == pytest.approx(70.0, abs=0.01)


@pytest.mark.parametrize("measure, second", [("psrr", "supply"), ("cmrr", "common")])
@pytest.mark.parametrize("absent", ["differential_pos", "second_neg"])
def test_rejection_fails_without_a_record(tmp_path, measure, second, absent):
    write_pair(tmp_path, measure, second, "pos", 480, 80.0)
    write_pair(tmp_path, measure, second, "neg", 480, 80.0)
    os.remove(tmp_path / f"{measure}_{absent.replace('second', second)}.dat")
    with pytest.raises(tone.RecordError):
        getattr(tone, measure)(str(tmp_path), VDD, VCM, options(measure))


def test_rejection_fails_on_a_nan_sample(tmp_path):
    write_pair(tmp_path, "psrr", "supply", "pos", 480, 80.0)
    write_pair(tmp_path, "psrr", "supply", "neg", 480, 70.0)
    path = tmp_path / "psrr_supply_neg.dat"
    lines = path.read_text().splitlines()
    # va at 100 ms, inside the window
    fields = lines[5000].split()
    fields[1] = "nan"
    lines[5000] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(tone.RecordError):
        tone.psrr(str(tmp_path), VDD, VCM, options("psrr"))


@pytest.mark.parametrize("text", ["", "\n", "0 0.6 0 0.6\n1e-3 0.6 1e-3 0.6\n",
                                  "0 0.6 0 0.6 0 0.6 0 0.6 0 0.6 0 x\n"])
def test_garbled_record_fails(tmp_path, text):
    (tmp_path / "gain.dat").write_text(text)
    with pytest.raises(tone.RecordError):
        tone.gain(str(tmp_path), VDD, VCM, options("gain.dat"))


def test_record_short_of_the_window_fails(tmp_path):
    write(tmp_path / "gain.dat", GAIN_COLUMNS, differential(0.2e-3, 8e-3, 96e-3), stop=0.1)
    with pytest.raises(tone.RecordError):
        tone.gain(str(tmp_path), VDD, VCM, options("gain.dat"))


def run(tmp_path, *arguments, **environment):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD), SIGNOFF_VCM=str(VCM))
    env.update(environment)
    env = {k: v for k, v in env.items() if v is not None}
    return subprocess.run([sys.executable, SCRIPT, *arguments], env=env, capture_output=True, text=True)


def test_command_prints_the_gain(tmp_path):
    write(tmp_path / "gain.dat", GAIN_COLUMNS, differential(0.2e-3, 8e-3, 96e-3))
    done = run(tmp_path, "gain", "--record", "gain.dat", "--frequency", "50", "--start", "80e-3",
               "--periods", "2")
    assert done.returncode == 0
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["gain_db"]) == pytest.approx(20 * math.log10(480), abs=1e-3)


@pytest.mark.parametrize("text, environment", [("0 0.6\n", {}), (None, {"SIGNOFF_VCM": None}),
                                               (None, {"SIGNOFF_VDD": None})])
def test_command_fails_without_a_figure(tmp_path, text, environment):
    if text is None:
        write(tmp_path / "gain.dat", GAIN_COLUMNS, differential(0.2e-3, 8e-3, 96e-3))
    else:
        (tmp_path / "gain.dat").write_text(text)
    done = run(tmp_path, "gain", "--record", "gain.dat", "--frequency", "50", "--start", "80e-3",
               **environment)
    assert done.returncode != 0
    assert "gain_db" not in done.stdout


def twin(step, ia_gain, pga_gain, tau_ia, tau_pga, start=75e-3):
    """A chain's step response at start against its quiet twin."""
    def ia(u):
        return step * (1 + (ia_gain - 1) * math.exp(-u / tau_ia))

    def output(u):
        rate = 1 / tau_pga - 1 / tau_ia
        tail = (math.exp(-u / tau_ia) - math.exp(-u / tau_pga)) / rate
        return pga_gain * step * (ia_gain * math.exp(-u / tau_pga) - (ia_gain - 1) / tau_ia * tail)

    def after(f):
        return lambda t: f(t - start) if t >= start else 0.0

    # both chains carry the same offsets and wander, which the twin takes out
    wander = sine(2e-3, 0.0, 3.0)
    pins = after(lambda u: step)
    return {"inp": lambda t: VCM + pins(t) / 2, "inn": lambda t: VCM - pins(t) / 2,
            "iap": lambda t: VCM + 5e-3 + after(ia)(t) / 2 + wander(t),
            "ian": lambda t: VCM - after(ia)(t) / 2,
            "va": lambda t: VCM - 20e-3 + after(output)(t) + wander(t), "xm": lambda t: VCM,
            "inp_quiet": lambda t: VCM, "inn_quiet": lambda t: VCM,
            "iap_quiet": lambda t: VCM + 5e-3 + wander(t), "ian_quiet": lambda t: VCM,
            "va_quiet": lambda t: VCM - 20e-3 + wander(t)}


def test_corner_from_the_step_decays(tmp_path):
    tau_ia, tau_pga = 1 / (2 * math.pi * 0.2), 1 / (2 * math.pi * 0.5)
    columns = twin(0.2e-3, 40, 12, tau_ia, tau_pga)
    write(tmp_path / "hp.dat", TWIN_COLUMNS, columns, stop=0.14, step=50e-6)
    result = tone.corner(str(tmp_path), VDD, VCM, options("hp.dat", start=75e-3, window=55e-3))
    assert result["f_ia_hz"] == pytest.approx(0.2, rel=0.01)
    assert result["f_pga_hz"] == pytest.approx(0.5, rel=0.01)
    # where |(1/40 + jf/0.2) / (1 + jf/0.2)| |(jf/0.5) / (1 + jf/0.5)| is 1/sqrt(2)
    assert result["f_low_hz"] == pytest.approx(0.5667, rel=0.01)
    assert result["step_gain_db"] == pytest.approx(20 * math.log10(480), abs=0.01)


def test_corner_fails_on_swapped_pins(tmp_path):
    columns = twin(0.2e-3, 40, 12, 0.8, 0.3)
    columns["inp"], columns["inn"] = columns["inn"], columns["inp"]
    write(tmp_path / "hp.dat", TWIN_COLUMNS, columns, stop=0.14, step=50e-6)
    with pytest.raises(tone.RecordError, match="IA step gain"):
        tone.corner(str(tmp_path), VDD, VCM, options("hp.dat", start=75e-3, window=55e-3))
