import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import events  # noqa: E402

VDD = 1.2
LSB = 0.015
L0 = 0.36


def level(k):
    return L0 + k * LSB


def record(va, requests, dt=1e-6):
    """A record of len(va) samples; requests maps a sample index to the DIR level at that REQ."""
    n = len(va)
    req = [0.0] * n
    dir_ = [0.0] * n
    state = 0.0
    for i in range(n):
        if i in requests:
            state = VDD if requests[i] else 0.0
            for j in range(i, min(n, i + 3)):
                req[j] = VDD
        dir_[i] = state
    time = [i * dt for i in range(n)]
    columns = {"va": va, "l0": [L0] * n, "l31": [level(31)] * n, "req": req, "dir": dir_}
    return time, columns


def write(path, time, columns):
    with open(path, "w") as handle:
        for i, t in enumerate(time):
            handle.write(" ".join(f"{t:.9e} {columns[name][i]:.9e}" for name in events.NAMES) + "\n")


def test_known_error_and_lsb():
    va = [level(16) + 1.5 * LSB] * 20 + [level(17) + 0.25 * LSB] * 20
    time, columns = record(va, {20: True})
    result = events.track(time, columns, VDD, 0.0, 39e-6)
    assert result["track_err_lsb"] == pytest.approx(1.5, abs=1e-9)
    assert result["lsb_mv"] == pytest.approx(15.0, abs=1e-9)
    assert (result["ups"], result["downs"]) == (1, 0)


def test_kick_at_a_code_change_moves_no_level():
    va = [level(16) + 0.3 * LSB] * 20 + [level(17) - 0.4 * LSB] * 20 + [level(16) + 0.2 * LSB] * 20
    time, columns = record(va, {20: True, 40: False})
    quiet = events.track(time, columns, VDD, 0.0, 59e-6)
    for i, kick in ((20, 2 * LSB), (40, -3 * LSB)):
        columns["l0"][i] += kick
        columns["l31"][i] -= 1.5 * kick
    kicked = events.track(time, columns, VDD, 0.0, 59e-6)
    assert quiet["track_err_lsb"] == pytest.approx(0.4, abs=1e-9)
    assert kicked["track_err_lsb"] == pytest.approx(quiet["track_err_lsb"], abs=1e-9)
    assert kicked["lsb_mv"] == pytest.approx(15.0, abs=1e-9)


def test_direction_sign_matters():
    va = [level(17)] * 40
    time, columns = record(va, {10: False})
    result = events.track(time, columns, VDD, 0.0, 39e-6)
    assert result["track_err_lsb"] == pytest.approx(2.0, abs=1e-9)


def test_worst_taken_early_or_late():
    early = [level(16) + 3 * LSB] + [level(16)] * 39
    late = [level(16)] * 39 + [level(16) - 2.5 * LSB]
    for va, expected in ((early, 3.0), (late, 2.5)):
        time, columns = record(va, {})
        assert events.track(time, columns, VDD, 0.0, 39e-6)["track_err_lsb"] == pytest.approx(expected)


def test_crossings_are_the_lesser_way_in_both_orders():
    va = [level(16)] * 100
    ups_first = {10: True, 20: True, 30: True, 40: False, 50: False}
    downs_first = {10: False, 20: False, 30: False, 40: True, 50: True}
    for requests in (ups_first, downs_first):
        time, columns = record(va, requests)
        assert events.track(time, columns, VDD, 0.0, 99e-6)["crossings"] == 2


def test_requests_outside_the_window_move_the_pointer_but_are_not_counted():
    va = [level(17)] * 40
    time, columns = record(va, {5: True})
    result = events.track(time, columns, VDD, 10e-6, 39e-6)
    assert result["track_err_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert result["ups"] == 0


def test_round_trip_through_a_file(tmp_path):
    va = [level(16) + 0.5 * LSB] * 10
    time, columns = record(va, {})
    path = tmp_path / "main.dat"
    write(path, time, columns)
    read_time, read_columns = events.read_record(str(path))
    assert read_time == pytest.approx(time)
    assert read_columns["va"] == pytest.approx(va)


@pytest.mark.parametrize("text", ["", "1 2 3\n", "0 0.6 0 0.36 0 0.825 0 0 0 x\n"])
def test_garbled_record_fails(tmp_path, text):
    path = tmp_path / "main.dat"
    path.write_text(text)
    with pytest.raises(events.RecordError):
        events.read_record(str(path))


def test_missing_record_fails(tmp_path):
    with pytest.raises(events.RecordError):
        events.read_record(str(tmp_path / "absent.dat"))


def test_window_outside_the_record_fails():
    time, columns = record([level(16)] * 10, {})
    with pytest.raises(events.RecordError):
        events.track(time, columns, VDD, 0.0, 1.0)


def test_command_exits_nonzero_without_a_record(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.2")
    script = os.path.join(os.path.dirname(__file__), "..", "benches", "events.py")
    run = subprocess.run([sys.executable, script, "track", "--record", "main.dat",
                          "--start", "0", "--stop", "1e-3"],
                         env=env, capture_output=True, text=True)
    assert run.returncode != 0
    assert "track_err_lsb" not in run.stdout


def test_requests_counted_in_the_window_only():
    time, columns = record([level(16)] * 100, {5: True, 30: False, 60: True, 95: True})
    assert events.requests(time, columns, VDD, 10e-6, 90e-6)["false_req"] == 2
    assert events.requests(time, columns, VDD, 0.0, 99e-6)["false_req"] == 4


def test_requests_none_when_quiet():
    time, columns = record([level(16)] * 50, {})
    assert events.requests(time, columns, VDD, 0.0, 49e-6)["false_req"] == 0


def test_requests_window_outside_the_record_fails():
    time, columns = record([level(16)] * 10, {})
    with pytest.raises(events.RecordError):
        events.requests(time, columns, VDD, 0.0, 1.0)


def test_command_requires_the_supply(tmp_path):
    time, columns = record([level(16)] * 10, {})
    write(tmp_path / "main.dat", time, columns)
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_VDD"}
    env["SIGNOFF_DIR"] = str(tmp_path)
    script = os.path.join(os.path.dirname(__file__), "..", "benches", "events.py")
    run = subprocess.run([sys.executable, script, "track", "--record", "main.dat",
                          "--start", "0", "--stop", "5e-6"], env=env, capture_output=True, text=True)
    assert run.returncode != 0
