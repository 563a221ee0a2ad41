import math

import numpy as np
import pytest

from test_measure import STARTUP_DECK, figures, growing, measure, post, sine, uneven_time, write_raw


# SECOND-HARMONIC BENCH

def twof_case(folder, name, frequency, amplitude, lag_off, lag_on, ratio=2.0, drop=None):
    """en2f rises at 50 ns: the Q lag steps from lag_off to lag_on and the 2f output, of differential peak amplitude, starts."""
    time = uneven_time(85e-9, 4e-12)
    lag = np.where(time < 50e-9, lag_off, lag_on)
    second = np.where(time > 50e-9, amplitude / 2 * sine(time, ratio * frequency), 0.0)
    vectors = {"time": time, "v(outip)": 0.9 + 0.2 * sine(time, frequency), "v(outin)": 0.9 - 0.2 * sine(time, frequency),
               "v(outqp)": 0.9 + 0.2 * sine(time, frequency, lag), "v(outqn)": 0.9 - 0.2 * sine(time, frequency, lag),
               "v(out2p)": 1.0 + second, "v(out2n)": 1.0 - second}
    vectors.pop(drop, None)
    write_raw(folder / name, vectors)


TWOF_WINDOWS = ("--off", "30e-9", "50e-9", "--on", "65e-9", "85e-9")


def test_post_twof(tmp_path):
    twof_case(tmp_path, "twof_c7.raw", 2.3e9, 0.15, 90.0, 90.8)
    twof_case(tmp_path, "twof_c0.raw", 2.9e9, 0.25, 89.5, 89.2)
    done = post("post_twof.py", tmp_path, "twof_c7.raw", "twof_c0.raw", *TWOF_WINDOWS)
    assert figures(done) == [
        ("twof_swing_mvpp", pytest.approx(300, rel=2e-3)), ("q_lag_twof_deg", pytest.approx(90.8, abs=0.1)),
        ("twof_lag_shift_deg", pytest.approx(0.8, abs=0.1)), ("twof_ratio", pytest.approx(2, abs=2e-4)),
        ("twof_swing_mvpp", pytest.approx(500, rel=2e-3)), ("q_lag_twof_deg", pytest.approx(89.2, abs=0.1)),
        ("twof_lag_shift_deg", pytest.approx(0.3, abs=0.1)), ("twof_ratio", pytest.approx(2, abs=2e-4))]

    # the other order of files gives the same figures in the other order
    backward = figures(post("post_twof.py", tmp_path, "twof_c0.raw", "twof_c7.raw", *TWOF_WINDOWS))
    assert backward == figures(done)[4:] + figures(done)[:4]


def test_post_twof_ratio_and_windows(tmp_path):
    # an output at three times the frequency, and the windows swapped so the lag shift keeps its size
    twof_case(tmp_path, "twof_c7.raw", 2.5e9, 0.2, 88.0, 89.0, ratio=3.0)
    done = dict(figures(post("post_twof.py", tmp_path, "twof_c7.raw", *TWOF_WINDOWS)))
    assert done["twof_ratio"] == pytest.approx(3, abs=3e-4)
    assert done["twof_lag_shift_deg"] == pytest.approx(1.0, abs=0.1)


def test_post_twof_failures(tmp_path):
    assert post("post_twof.py", tmp_path, "twof_c7.raw", *TWOF_WINDOWS).returncode != 0
    twof_case(tmp_path, "twof_c7.raw", 2.3e9, 0.15, 90.0, 90.0, drop="v(out2n)")
    done = post("post_twof.py", tmp_path, "twof_c7.raw", *TWOF_WINDOWS)
    assert done.returncode != 0 and "v(out2n)" in done.stderr and " = " not in done.stdout

    # no second-harmonic output at all: its swing is judged, and its ratio is missing, so that row is not measured
    twof_case(tmp_path, "twof_c7.raw", 2.3e9, 0.0, 90.0, 90.0)
    done = post("post_twof.py", tmp_path, "twof_c7.raw", *TWOF_WINDOWS)
    assert dict(figures(done))["twof_swing_mvpp"] == pytest.approx(0, abs=1e-6)
    assert "twof_ratio" not in done.stdout and "twof_c7.raw: no ratio" in done.stdout
    twof_case(tmp_path, "twof_c7.raw", 2.3e9, 0.15, 90.0, 90.0)
    assert post("post_twof.py", tmp_path, "twof_c7.raw", "--on", "65e-9", "85e-9").returncode != 0


# STANDBY BENCH

def standby_case(folder, lag, tau, delay=2e-9, amplitude=0.5, restart=True, deck=True, before=None):
    """Running to 40 ns at before (or amplitude), off in standby, then from sb falling at 70 ns a growth of time
    constant tau after delay up to amplitude."""
    if deck:
        (folder / "run.sp").write_text(STARTUP_DECK)
    time = uneven_time(150e-9, 4e-12)
    level = np.where(time < 40e-9, amplitude if before is None else before, 0.0)
    if restart:
        level = level + amplitude * growing(time, 70e-9 + delay, tau)
    wave_i, wave_q = level / 2 * sine(time, 2.5e9), level / 2 * sine(time, 2.5e9, lag)
    write_raw(folder / "standby.raw", {
        "time": time, "v(vdd)": 1.2 + 0 * time, "v(xdut.xcore.tail)": 0.3 + 0 * time,
        "v(xdut.ip)": 1.2 + wave_i, "v(xdut.in)": 1.2 - wave_i,
        "v(xdut.qp)": 1.2 + wave_q, "v(xdut.qn)": 1.2 - wave_q, "v(sb)": np.where((time > 40e-9) & (time < 70e-9), 1.2, 0.0)})


def test_post_standby(tmp_path):
    # ip and qn reach 1.2 V plus half the amplitude against the grounded bulk
    standby_case(tmp_path, 90, 3e-9)
    done = post("post_standby.py", tmp_path, "standby.raw", "--sb-fall", "70e-9", "--stress-from", "40e-9")
    assert figures(done) == [
        ("restart_ns", pytest.approx(2 + 3 * math.log(10), abs=0.1)), ("q_lag_restart_deg", pytest.approx(90, abs=0.5)),
        ("stress_v", pytest.approx(1.45, abs=1e-3))]
    assert "standby.raw: worst device xdut.xcore.xm" in done.stdout and "1.4500 V" in done.stdout
    # the window starts at sb rising, so the deck's larger swing before it does not count
    standby_case(tmp_path, 90, 3e-9, before=0.8)
    assert dict(figures(post("post_standby.py", tmp_path, "standby.raw", "--sb-fall", "70e-9", "--stress-from", "0")))["stress_v"] \
        == pytest.approx(1.6, abs=1e-3)
    assert dict(figures(post("post_standby.py", tmp_path, "standby.raw", "--sb-fall", "70e-9", "--stress-from", "40e-9")))["stress_v"] \
        == pytest.approx(1.45, abs=1e-3)
    standby_case(tmp_path, 80, 6e-9, delay=4e-9, amplitude=0.3)
    assert figures(post("post_standby.py", tmp_path, "standby.raw", "--sb-fall", "70e-9", "--stress-from", "40e-9")) == [
        ("restart_ns", pytest.approx(4 + 6 * math.log(10), abs=0.1)), ("q_lag_restart_deg", pytest.approx(80, abs=0.5)),
        ("stress_v", pytest.approx(1.35, abs=1e-3))]


def test_post_standby_failures(tmp_path):
    assert post("post_standby.py", tmp_path, "standby.raw", "--sb-fall", "70e-9", "--stress-from", "40e-9").returncode != 0
    standby_case(tmp_path, 90, 3e-9, deck=False)
    assert post("post_standby.py", tmp_path, "standby.raw", "--sb-fall", "70e-9", "--stress-from", "40e-9").returncode != 0
    standby_case(tmp_path, 90, 3e-9, restart=False)
    done = post("post_standby.py", tmp_path, "standby.raw", "--sb-fall", "70e-9", "--stress-from", "40e-9")
    assert done.returncode != 0 and " = " not in done.stdout
    standby_case(tmp_path, 90, 3e-9)
    done = post("post_standby.py", tmp_path, "standby.raw", "--stress-from", "40e-9")
    assert done.returncode != 0 and "sb-fall" in done.stderr
    done = post("post_standby.py", tmp_path, "standby.raw", "--sb-fall", "70e-9", "--stress-from", "160e-9")
    assert done.returncode != 0 and " = " not in done.stdout


# LEVEL CROSSING OF AN ENVELOPE

def test_level_time():
    times = np.arange(0, 100e-9, 0.4e-9)
    peaks = np.where(times < 40e-9, 0.5, 0.0) + 0.5 * growing(times, 72e-9, 3e-9)
    assert measure.level_time(times, peaks, 70e-9, 0.45) == pytest.approx(72e-9 + 3e-9 * math.log(10), abs=0.2e-9)
    # a lower level is reached sooner, and the level before the start does not count
    assert measure.level_time(times, peaks, 70e-9, 0.25) == pytest.approx(72e-9 + 3e-9 * math.log(2), abs=0.2e-9)


def test_level_time_failures():
    times = np.arange(0, 100e-9, 0.4e-9)
    with pytest.raises(measure.MeasureError):
        measure.level_time(times, 0.5 + 0 * times, 70e-9, 0.45)
    with pytest.raises(measure.MeasureError):
        measure.level_time(times, np.where(times < 40e-9, 0.5, 0.0), 70e-9, 0.45)
