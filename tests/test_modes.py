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

def standby_case(folder, name, pulses, before=0.8, deck=True, drop=None, stop=300e-9):
    """Running at before up to the first sb rise. Each pulse is (rise, fall, delay, tau, amplitude, lag): the tanks
    stop while sb is high, and from sb falling grow after delay with time constant tau up to amplitude, with Q lagging
    by lag."""
    if deck:
        (folder / "run.sp").write_text(STARTUP_DECK)
    time = uneven_time(stop, 4e-12)
    level = np.where(time < pulses[0][0], before, 0.0) if pulses else before + 0 * time
    lag = np.full_like(time, 90.0)
    sb = np.zeros_like(time)
    for number, (rise, fall, delay, tau, amplitude, pulse_lag) in enumerate(pulses):
        end = pulses[number + 1][0] if number + 1 < len(pulses) else stop + 1
        after = (time > fall) & (time < end)
        level = np.where(after, amplitude * growing(time, fall + delay, tau), level)
        lag = np.where(time > rise, pulse_lag, lag)
        sb = np.where((time > rise) & (time < fall), 1.2, sb)
    wave_i, wave_q = level / 2 * sine(time, 2.5e9), level / 2 * sine(time, 2.5e9, lag)
    vectors = {"time": time, "v(vdd)": 1.2 + 0 * time, "v(xdut.xcore.tail)": 0.3 + 0 * time,
               "v(xdut.ip)": 1.2 + wave_i, "v(xdut.in)": 1.2 - wave_i,
               "v(xdut.qp)": 1.2 + wave_q, "v(xdut.qn)": 1.2 - wave_q, "v(sb)": sb,
               "v(outip)": 0.9 + wave_i, "v(outin)": 0.9 - wave_i, "v(outqp)": 0.9 + 0.9 * wave_q, "v(outqn)": 0.9 - 0.9 * wave_q}
    vectors.pop(drop, None)
    write_raw(folder / name, vectors)


TWO_PULSES = [(40e-9, 70e-9, 2e-9, 3e-9, 0.5, 90.0), (150e-9, 180e-9, 4e-9, 6e-9, 0.3, 80.0)]


def test_post_standby(tmp_path):
    # ip and qn reach 1.2 V plus half the amplitude against the grounded bulk. The running swing before the
    # first sb rise (0.8) is left out, and each case is judged only up to the next rise.
    standby_case(tmp_path, "standby_pd.raw", TWO_PULSES)
    standby_case(tmp_path, "standby_edge.raw", [(60e-9, 100e-9, 1e-9, 2e-9, 0.4, 95.0)], stop=200e-9)
    done = post("post_standby.py", tmp_path, "standby_pd.raw:from_pd,from_running", "standby_edge.raw:after_regulation")
    # the settled swing is the smaller output's, Q at 0.9 of I, over the last 20 % of each case
    assert figures(done) == [
        ("restart_ns", pytest.approx(2 + 3 * math.log(10), abs=0.1)), ("q_lag_restart_deg", pytest.approx(90, abs=0.5)),
        ("swing_mvpp", pytest.approx(900, rel=2e-3)), ("stress_v", pytest.approx(1.45, abs=1e-3)),
        ("restart_ns", pytest.approx(4 + 6 * math.log(10), abs=0.1)), ("q_lag_restart_deg", pytest.approx(80, abs=0.5)),
        ("swing_mvpp", pytest.approx(540, rel=2e-3)), ("stress_v", pytest.approx(1.35, abs=1e-3)),
        ("restart_ns", pytest.approx(1 + 2 * math.log(10), abs=0.1)), ("q_lag_restart_deg", pytest.approx(95, abs=0.5)),
        ("swing_mvpp", pytest.approx(720, rel=2e-3)), ("stress_v", pytest.approx(1.4, abs=1e-3))]
    lines = [line for line in done.stdout.splitlines() if " = " not in line]
    assert [line.split(":")[0] for line in lines] == ["from_pd", "from_running", "after_regulation"]
    assert "sb high from 40 to 70 ns, judged to 150 ns" in lines[0] and "worst device xdut.xcore.xm" in lines[0]
    assert "1.3500 V" in lines[1] and "judged to 300 ns" in lines[1]

    # the files in the other order give the same cases in the other order
    backward = post("post_standby.py", tmp_path, "standby_edge.raw:after_regulation", "standby_pd.raw:from_pd,from_running")
    assert figures(backward) == figures(done)[8:] + figures(done)[:8]


def test_post_standby_failures(tmp_path):
    arguments = ["standby_pd.raw:from_pd,from_running"]
    assert post("post_standby.py", tmp_path, *arguments).returncode != 0
    standby_case(tmp_path, "standby_pd.raw", TWO_PULSES, deck=False)
    assert post("post_standby.py", tmp_path, *arguments).returncode != 0

    # a case name for each sb pulse, and every name a word
    standby_case(tmp_path, "standby_pd.raw", TWO_PULSES)
    for wrong in ["standby_pd.raw:from_pd", "standby_pd.raw:from_pd,from_running,after_regulation", "standby_pd.raw",
                  "standby_pd.raw:from pd,from_running"]:
        done = post("post_standby.py", tmp_path, wrong)
        assert done.returncode != 0 and " = " not in done.stdout

    # no sb, sb high at the end, no restart
    standby_case(tmp_path, "standby_pd.raw", TWO_PULSES, drop="v(sb)")
    done = post("post_standby.py", tmp_path, *arguments)
    assert done.returncode != 0 and "v(sb)" in done.stderr
    standby_case(tmp_path, "standby_pd.raw", [(40e-9, 70e-9, 2e-9, 3e-9, 0.5, 90.0), (150e-9, 310e-9, 4e-9, 6e-9, 0.3, 80.0)])
    done = post("post_standby.py", tmp_path, *arguments)
    assert done.returncode != 0 and " = " not in done.stdout
    standby_case(tmp_path, "standby_pd.raw", [(40e-9, 70e-9, 2e-9, 3e-9, 0.5, 90.0), (150e-9, 180e-9, 4e-9, 6e-9, 0.0, 80.0)])
    done = post("post_standby.py", tmp_path, *arguments)
    assert done.returncode != 0

    # a garbled raw file
    (tmp_path / "standby_pd.raw").write_bytes(b"Title: cut short\nNo. Variables: 3\n")
    done = post("post_standby.py", tmp_path, *arguments)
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
