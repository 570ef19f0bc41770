import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import events  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")
SCRIPT = os.path.join(ROOT, "benches", "events.py")
VDD = 1.2
RELEASE = 30e-6
STOP = 200e-6
RAMP = 1e-9


@pytest.fixture(scope="module", autouse=True)
def replay_bench():
    subprocess.run(["make", "-s", "rtl"], cwd=ROOT, check=True)


def level(edges, t):
    """A logic signal that starts low and toggles at each edge, with a ramp centred on it."""
    value = 0.0
    for edge in edges:
        if t >= edge + RAMP / 2:
            value = VDD - value
        elif t > edge - RAMP / 2:
            share = (t - edge + RAMP / 2) / RAMP
            return value + (VDD - 2 * value) * share
    return value


def inputs(hi_pulses=(), lo_pulses=()):
    """A record of the control's inputs: reset released at RELEASE, comparator pulses after."""
    edges = {"rst_n": [RELEASE], "cal": [],
             "cmp_hi": [t for pulse in hi_pulses for t in pulse],
             "cmp_lo": [t for pulse in lo_pulses for t in pulse]}
    points = {i / 1e6 for i in range(round(STOP * 1e6) + 1)}
    for times in edges.values():
        for edge in times:
            points.update((edge - RAMP / 2, edge + RAMP / 2))
    time = sorted(points)
    return time, {name: [level(edges[name], t) for t in time] for name in events.INPUT_NAMES}


def replay(tmp_path, hi_pulses=(), lo_pulses=(), cosim_edges=()):
    time, record = inputs(hi_pulses, lo_pulses)
    return events.phases(time, record, VDD, 0.0, STOP, cosim_edges, str(tmp_path))


def write(path, time, columns, names):
    with open(path, "w") as handle:
        for i, t in enumerate(time):
            handle.write(" ".join(f"{t:.9e} {columns[name][i]:.9e}" for name in names) + "\n")


def run_command(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, SCRIPT, "phases", "--record", "inputs.dat",
                           "--requests", "ripple.dat", "--start", "0", "--stop", str(STOP)],
                          env=env, capture_output=True, text=True)


def test_offsets_follow_the_phase_arithmetic():
    offsets = dict(events.clock_offsets(5e-6))
    expected = {"0us": 0, "3us": 7.0, "4p5us": 5.5, "8us": 2.0, "9p5us": 0.5, "check": 5.0}
    assert offsets == {name: round(us * 1e6) + 2500 for name, us in expected.items()}


def test_crossings_interpolated_between_samples():
    time = [0.0, 1e-6, 2e-6, 3e-6, 4e-6]
    hi = [0.0, 0.2, 1.2, 0.9, 0.0]
    record = {"rst_n": [VDD] * 5, "cal": [0.0] * 5, "cmp_hi": hi, "cmp_lo": [0.0] * 5}
    changes = events.digitise(time, record, VDD / 2)
    assert [levels for _, levels in changes] == [(1, 0, 0, 0), (1, 0, 1, 0), (1, 0, 0, 0)]
    assert changes[0][0] == 0.0
    assert changes[1][0] == pytest.approx(1.4e-6, abs=1e-15)
    assert changes[2][0] == pytest.approx(3e-6 + 1e-6 / 3, abs=1e-15)


def test_changes_within_a_picosecond_share_a_line(tmp_path):
    changes = [(0.0, (0, 0, 0, 0)), (1e-6, (1, 0, 0, 0)), (1e-6 + 2e-13, (1, 0, 1, 0))]
    path = tmp_path / "events.txt"
    assert events.write_events(str(path), changes) == 2
    assert path.read_text() == "0 0 0 0 0\n1000000 1 0 1 0\n"


def test_quiet_inputs_give_no_request_at_any_phase(tmp_path):
    result = replay(tmp_path)
    assert result == {"false_req_0us": 0, "false_req_3us": 0, "false_req_4p5us": 0,
                      "false_req_8us": 0, "false_req_9p5us": 0, "phase_false_req": 0}


@pytest.mark.parametrize("first, second", [("9p5us", "8us"), ("8us", "9p5us")])
def test_phases_with_a_request_are_counted_once_each(tmp_path, first, second):
    # A pulse of 10.2 us holds two sampling edges of the copy whose edge falls 0.1 us after it
    # starts, and one of every other copy; the first copy sees two such pulses, counted once.
    edge_in_period = {"9p5us": 0.5e-6, "8us": 2.0e-6}
    pulses = []
    for name, starts in ((first, (60e-6, 100e-6)), (second, (140e-6,))):
        for start in starts:
            rise = start + edge_in_period[name] - 0.1e-6
            pulses.append((rise, rise + 10.2e-6))
    result = replay(tmp_path, hi_pulses=sorted(pulses))
    assert result[f"false_req_{first}"] == 1
    assert result[f"false_req_{second}"] == 1
    assert result["phase_false_req"] == 2
    others = {"0us", "3us", "4p5us", "8us", "9p5us"} - {first, second}
    assert all(result[f"false_req_{name}"] == 0 for name in others)


def test_low_comparator_counts_too(tmp_path):
    result = replay(tmp_path, lo_pulses=[(102.5e-6, 123e-6)], cosim_edges=[190e-6])
    assert result.pop("phase_false_req") == 5
    assert all(value == 1 for value in result.values())


def test_copies_counted_up_to_the_cosimulation_request(tmp_path):
    # the copy at 9.5 us sees the first pulse, before the co-simulation's own request, and the
    # second one after it, which no longer counts
    first = (60e-6 + 0.4e-6, 60e-6 + 10.6e-6)
    check = (104.9e-6, 115.1e-6)
    second = (160e-6 + 0.4e-6, 160e-6 + 10.6e-6)
    result = replay(tmp_path, hi_pulses=[first, check, second], cosim_edges=[150e-6])
    assert result["false_req_9p5us"] == 1
    assert result["phase_false_req"] == 1


def test_phases_undecided_after_the_cosimulation_request_fail(tmp_path):
    with pytest.raises(events.RecordError, match="undecided"):
        replay(tmp_path, hi_pulses=[(104.9e-6, 115.1e-6)], cosim_edges=[150e-6])


def test_check_copy_disagreeing_fails(tmp_path):
    with pytest.raises(events.RecordError, match="co-simulation"):
        replay(tmp_path, cosim_edges=[150e-6])
    with pytest.raises(events.RecordError, match="co-simulation"):
        replay(tmp_path, hi_pulses=[(104.9e-6, 115.1e-6)])


def test_window_outside_the_record_fails(tmp_path):
    time, record = inputs()
    with pytest.raises(events.RecordError, match="cover"):
        events.phases(time, record, VDD, 0.0, 2 * STOP, [], str(tmp_path))


@pytest.mark.parametrize("text", [
    "phase 2500 requests 0\n",
    "events 5\nphase 2500 requests 0\nphase 7002500 requests 0\nphase 5502500 requests 0\n"
    "phase 2002500 requests 0\nphase 502500 requests 0\n",
    "events 5\nphase 2500 requests 0\nphase 7002500 requests 0\nphase 5502500 requests 0\n"
    "phase 2002500 requests 0\nphase 502500 requests none\nphase 5002500 requests 0\n",
    "events 5\nphase 2500 requests 0\nphase 7002500 requests 0\nphase 5502500 requests 0\n"
    "phase 2002500 requests 0\nphase 5002500 requests 0\nphase 502500 requests 0\n",
    "events 4\nphase 2500 requests 0\nphase 7002500 requests 0\nphase 5502500 requests 0\n"
    "phase 2002500 requests 0\nphase 502500 requests 0\nphase 5002500 requests 0\n",
])
def test_unparsed_or_missing_replay_line_fails(text):
    offsets = [offset for _, offset in events.clock_offsets(5e-6)]
    with pytest.raises(events.RecordError):
        events.parse_replay(text, offsets, 5)


def test_replay_without_its_bench_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(events, "REPLAY", str(tmp_path / "absent.vvp"))
    with pytest.raises(events.RecordError, match="make rtl"):
        replay(tmp_path)


def test_replay_without_vvp_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(events.RecordError, match="vvp"):
        replay(tmp_path)


def test_command_prints_the_figures(tmp_path):
    time, record = inputs(hi_pulses=[(100.4e-6, 110.6e-6)])
    write(tmp_path / "inputs.dat", time, record, events.INPUT_NAMES)
    write(tmp_path / "ripple.dat", time, {"req": [0.0] * len(time)}, events.REQUEST_NAMES)
    run = run_command(tmp_path)
    assert run.returncode == 0, run.stderr
    assert "false_req_9p5us = 1" in run.stdout.splitlines()
    assert "phase_false_req = 1" in run.stdout.splitlines()


def test_command_fails_on_a_cosimulation_mismatch(tmp_path):
    time, record = inputs()
    write(tmp_path / "inputs.dat", time, record, events.INPUT_NAMES)
    req = [VDD if 50e-6 <= t < 60e-6 else 0.0 for t in time]
    write(tmp_path / "ripple.dat", time, {"req": req}, events.REQUEST_NAMES)
    run = run_command(tmp_path)
    assert run.returncode != 0
    assert "co-simulation" in run.stderr
    assert "phase_false_req" not in run.stdout


@pytest.mark.parametrize("fault", ["missing", "garbled", "backwards", "no requests"])
def test_command_fails_on_a_bad_record(tmp_path, fault):
    time, record = inputs()
    write(tmp_path / "inputs.dat", time, record, events.INPUT_NAMES)
    write(tmp_path / "ripple.dat", time, {"req": [0.0] * len(time)}, events.REQUEST_NAMES)
    path = tmp_path / "inputs.dat"
    lines = path.read_text().splitlines(keepends=True)
    if fault == "missing":
        path.unlink()
    elif fault == "garbled":
        path.write_text("".join(lines[:10]) + lines[10].replace("e", "x", 1) + "".join(lines[11:]))
    elif fault == "backwards":
        path.write_text("".join(lines[:10]) + lines[11] + lines[10] + "".join(lines[12:]))
    else:
        (tmp_path / "ripple.dat").unlink()
    run = run_command(tmp_path)
    assert run.returncode != 0
    assert run.stderr.startswith("events:")
    assert "phase_false_req" not in run.stdout
