import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import trim  # noqa: E402


def write(path, text):
    path.write_text(text)
    return path


def ramp_record(flip_at, rising=True):
    """va ramps 0.59 to 0.61 V over 1 ms; the output switches between 0 and 1.2 V in 1 us at flip_at."""
    time = [k * 1e-6 for k in range(1001)]
    va = [0.59 + 0.02 * t / 1e-3 for t in time]
    low, high = (0.0, 1.2) if rising else (1.2, 0.0)
    out = [low if t < flip_at else high if t >= flip_at + 1e-6 else low + (high - low) * (t - flip_at) / 1e-6
           for t in time]
    return {"time": time, "va": va, "cmp_hi": out, "cmp_lo": out}


def test_flip_point_known_crossing():
    record = ramp_record(400e-6)
    # half swing is reached 0.5 us after 400 us, where va is 0.59 + 0.02 * 0.4005
    assert trim.flip_point(record, "cmp_hi", True, 0.6, 0, 1e-3) == pytest.approx(0.59801, abs=1e-6)


def test_flip_point_falling_edge():
    record = ramp_record(250e-6, rising=False)
    assert trim.flip_point(record, "cmp_lo", False, 0.6, 0, 1e-3) == pytest.approx(0.59501, abs=1e-6)


def test_wrong_edge_direction_fails():
    record = ramp_record(250e-6, rising=False)
    with pytest.raises(trim.MeasurementError):
        trim.flip_point(record, "cmp_lo", True, 0.6, 0, 1e-3)


def test_crossing_before_window_fails():
    record = ramp_record(100e-6)
    with pytest.raises(trim.MeasurementError):
        trim.flip_point(record, "cmp_hi", True, 0.6, 200e-6, 1e-3)


def test_no_crossing_in_window_fails():
    record = ramp_record(900e-6)
    with pytest.raises(trim.MeasurementError):
        trim.flip_point(record, "cmp_hi", True, 0.6, 0, 500e-6)


def test_first_flip():
    assert trim.first_flip([False] * 6 + [True] * 10) == 6
    assert trim.first_flip([True] * 16) == 0
    assert trim.first_flip([False] * 16) == 15
    with pytest.raises(trim.MeasurementError):
        trim.first_flip([])


def test_worst_both_orders_and_sign():
    assert trim.worst([1e-3, -3e-3, 2e-3]) == pytest.approx(3e-3)
    assert trim.worst([2e-3, 1e-3, -3e-3]) == pytest.approx(3e-3)
    assert trim.worst([-1e-3, 4e-3]) == pytest.approx(4e-3)
    with pytest.raises(trim.MeasurementError):
        trim.worst([])


def test_span_takes_the_smaller_reach_in_both_orders():
    # zero trim at 0.600; code 0 reaches 22 mV up, code 15 20 mV down
    assert trim.span(0.622, 0.601, 0.599, 0.580) == pytest.approx(0.020)
    assert trim.span(0.620, 0.601, 0.599, 0.578) == pytest.approx(0.020)
    # a trim that moves the wrong way gives a negative span
    assert trim.span(0.580, 0.601, 0.599, 0.622) < 0


def test_level():
    assert trim.level(0, 0.6) == pytest.approx(0.36)
    assert trim.level(16, 0.6) == pytest.approx(0.6)
    assert trim.level(31, 0.6) == pytest.approx(0.825)


def test_read_table(tmp_path):
    names = ("va", "cmp_hi")
    path = write(tmp_path / "a.txt", " time v(va) v(cmp_hi)\n 0 0.5 0\n 1e-6 0.51 1.2\n 2e-6 0.52 1.2\n")
    record = trim.read_table(path, names)
    assert record["va"] == [0.5, 0.51, 0.52]
    assert record["time"][1] == 1e-6


@pytest.mark.parametrize("text", [
    "",
    " time v(va) v(cmp_hi)\n",
    " time v(va)\n 0 0.5\n 1 0.6\n",
    " time v(va) v(cmp_hi)\n 0 0.5 0\n 1e-6 0.51\n 2e-6 0.52 1.2\n",
    " time v(va) v(cmp_hi)\n 0 0.5 0\n 1e-6 nan 1.2\n 2e-6 0.52 1.2\n",
    " time v(va) v(cmp_hi)\n 0 0.5 0\n 1e-6 0.51 x\n 2e-6 0.52 1.2\n",
    " time v(va) v(cmp_hi)\n 0 0.5 0\n 2e-6 0.51 1.2\n 1e-6 0.52 1.2\n",
])
def test_read_table_garbled(tmp_path, text):
    path = write(tmp_path / "b.txt", text)
    with pytest.raises(trim.MeasurementError):
        trim.read_table(path, ("va", "cmp_hi"))


def test_read_table_missing(tmp_path):
    with pytest.raises(trim.MeasurementError):
        trim.read_table(tmp_path / "none.txt", ("va",))


def test_header_at():
    text = "* tt\n.lib models mos_tt_mismatch\n.option seed=3\n.temp 70\n.param vdd=1.32\n.param vcm=0.6\n"
    changed = trim.header_at(text, 27, 1.2)
    assert ".temp 27\n" in changed and ".param vdd=1.2\n" in changed
    assert ".option seed=3" in changed and "mos_tt_mismatch" in changed
    with pytest.raises(trim.MeasurementError):
        trim.header_at("* no temperature\n", 27, 1.2)


def test_figures_pick_the_worst_tap_and_side():
    vcm = 0.6
    flips = {}
    for side in ("hi", "lo"):
        for tap in trim.TAPS:
            flips[(side, "after", tap)] = trim.level(tap, vcm)
            flips[(side, "before", tap)] = trim.level(tap, vcm) + 1e-3
        flips[(side, "code0", 16)] = vcm + 0.021
        flips[(side, "code7", 16)] = vcm + 0.0024
        flips[(side, "code15", 16)] = vcm - 0.020
    flips[("lo", "after", 31)] += -2.5e-3
    flips[("hi", "before", 0)] += 3e-3
    result = trim.figures(flips, vcm, 7, 9)
    assert result["err_after_mv"] == pytest.approx(2.5)
    assert result["err_before_mv"] == pytest.approx(4.0)
    assert result["span_hi_mv"] == pytest.approx(19.3)
    assert result["code_hi"] == 7 and result["code_lo"] == 9


def test_figures_find_the_worst_between_the_ends():
    vcm = 0.6
    assert trim.TAPS == (0, 8, 16, 24, 31)
    for inner, other in ((8, 24), (24, 8)):
        flips = {}
        for side in ("hi", "lo"):
            for tap in trim.TAPS:
                flips[(side, "after", tap)] = trim.level(tap, vcm)
                flips[(side, "before", tap)] = trim.level(tap, vcm)
            flips[(side, "code0", 16)] = vcm + 0.021
            flips[(side, "code7", 16)] = vcm + 0.0015
            flips[(side, "code15", 16)] = vcm - 0.021
        flips[("hi", "after", inner)] -= 3.1e-3
        flips[("lo", "after", other)] += 1.2e-3
        flips[("lo", "after", 31)] += 0.5e-3
        result = trim.figures(flips, vcm, 7, 8)
        assert result["err_after_mv"] == pytest.approx(3.1)
        assert result["err_before_mv"] == pytest.approx(0.0, abs=1e-9)


def test_simulate_failure_raises(tmp_path, monkeypatch):
    class Result:
        returncode = 0
        stdout = "Error: unknown subckt: xbias\n"
        stderr = ""

    monkeypatch.setattr(trim.subprocess, "run", lambda *args, **kwargs: Result())
    with pytest.raises(trim.MeasurementError):
        trim.simulate(tmp_path, "cal", "* deck\n")


def test_ramp_times_follow_each_window():
    plan = [("after", 0, 7, 7, 0.0, 0.0225), ("code0", 16, 0, 0, 0.024, 0.045)]
    starts, spans, stop = trim.ramp_times(plan)
    # 45 mV at 90 mV/ms is 0.5 ms, after the settling time of each segment
    first = trim.START + trim.SETTLE
    assert starts == [0.0, pytest.approx(first + 0.5e-3)]
    assert spans[0] == (pytest.approx(first), pytest.approx(first + 0.5e-3))
    assert spans[1][0] == pytest.approx(first + 0.5e-3 + trim.SETTLE)
    assert stop == pytest.approx(first + 0.5e-3 + trim.SETTLE + 1e-3)


@pytest.mark.parametrize("windows", [trim.NARROW_WINDOWS, trim.WIDE_WINDOWS])
def test_ramp_plan_windows(windows):
    plan = trim.ramp_plan(6, 9, windows)
    assert [entry[0] for entry in plan].count("after") == len(trim.TAPS)
    assert all(entry[2:4] == (6, 9) for entry in plan if entry[0] == "after")
    assert all(entry[2:4] == (trim.MID_CODE,) * 2 for entry in plan if entry[0] == "before")
    assert {entry[0]: entry[4:] for entry in plan} == windows


def test_narrow_windows_lie_inside_the_wide_ones():
    for label, (centre, half) in trim.NARROW_WINDOWS.items():
        wide_centre, wide_half = trim.WIDE_WINDOWS[label]
        assert wide_centre - wide_half <= centre - half < centre + half <= wide_centre + wide_half


@pytest.mark.parametrize("values", [[0.0, 0.2, 0.4], [0.9, 1.0, 1.1]])
def test_flip_outside_the_window_is_told_apart(values):
    with pytest.raises(trim.OutsideWindow):
        trim.first_crossing([0.0, 1.0, 2.0], values, 0.6, 0.0, 2.0, True)


def test_thresholds_fall_back_to_the_wide_windows(monkeypatch):
    runs = []

    def fake_ramps(folder, header, netlist, vcm, vdd, plan, name):
        runs.append((name, {entry[0]: entry[4:] for entry in plan}))
        if name == "ramps":
            raise trim.OutsideWindow("no rising crossing")
        return {"flips": name}, 1.0

    monkeypatch.setattr(trim, "ramps", fake_ramps)
    assert trim.thresholds(None, None, None, 0.6, 1.2, 7, 8) == ({"flips": "ramps_wide"}, 1.0)
    assert runs == [("ramps", trim.NARROW_WINDOWS), ("ramps_wide", trim.WIDE_WINDOWS)]


def test_thresholds_keep_other_failures(monkeypatch):
    def fake_ramps(*args):
        raise trim.MeasurementError("ngspice ramps exited with 1")

    monkeypatch.setattr(trim, "ramps", fake_ramps)
    with pytest.raises(trim.MeasurementError):
        trim.thresholds(None, None, None, 0.6, 1.2, 7, 8)


def test_held_plan_has_only_the_trimmed_codes():
    plan = trim.ramp_plan(6, 9, trim.NARROW_WINDOWS, held=True)
    assert [entry[:4] for entry in plan] == [("after", tap, 6, 9) for tap in trim.TAPS]
    assert len(trim.ramp_plan(6, 9, trim.NARROW_WINDOWS)) == 2 * len(trim.TAPS) + 3


def test_held_figures_give_the_error_after_trim_alone():
    vcm = 0.6
    flips = {(side, "after", tap): trim.level(tap, vcm) for side in ("hi", "lo") for tap in trim.TAPS}
    flips[("hi", "after", 16)] -= 2.2e-3
    flips[("lo", "after", 0)] += 1.1e-3
    result = trim.figures(flips, vcm, 8, 6, held=True)
    assert result == {"err_after_mv": pytest.approx(2.2), "code_hi": 8, "code_lo": 6}


def test_held_thresholds_ask_for_the_held_plan(monkeypatch):
    plans = []

    def fake_ramps(folder, header, netlist, vcm, vdd, plan, name):
        plans.append([entry[0] for entry in plan])
        return {}, 1.0

    monkeypatch.setattr(trim, "ramps", fake_ramps)
    trim.thresholds(None, None, None, 0.6, 1.08, 7, 8, held=True)
    assert plans == [["after"] * len(trim.TAPS)]


@pytest.mark.parametrize("argv, held", [([], False), (["--held"], True)])
def test_arguments(argv, held):
    assert trim.arguments(argv) is held


@pytest.mark.parametrize("argv", [["--hold"], ["--held", "--held"], ["held"]])
def test_unknown_arguments_fail(argv):
    with pytest.raises(trim.MeasurementError):
        trim.arguments(argv)
