import math

import numpy as np
import pytest

from test_measure import figures, post, uneven_time, write_raw


# HELPERS

def tank(time, amplitude, frequency=2.5e9):
    wave = amplitude / 2 * np.sin(2 * np.pi * frequency * time)
    return 1.2 + wave, 1.2 - wave


# STABILITY BENCH

def stability_case(folder, name="loop_stability.raw", control=None):
    """Loss on at 50 ns: the envelope dips 20 % for 1 ns and recovers with 4 ns, the control rings. Loss off at
    90 ns: the envelope rises 10 % for 1 ns and recovers with 2 ns, the control returns without overshoot."""
    time = uneven_time(130e-9, 5e-12)
    after_on, after_off = np.clip(time - 50e-9, 0, None), np.clip(time - 90e-9, 0, None)
    amplitude = np.where(time < 50e-9, 0.4, 0.4 * (1 - 0.2 * np.exp(-np.clip(after_on - 1e-9, 0, None) / 4e-9)))
    amplitude = np.where(time < 90e-9, amplitude, 0.4 * (1 + 0.1 * np.exp(-np.clip(after_off - 1e-9, 0, None) / 2e-9)))
    if control is None:
        control = np.where(time < 50e-9, 0.5, 0.6 - 0.1 * np.exp(-after_on / 5e-9) * np.cos(2 * np.pi * after_on / 10e-9))
        control = np.where(time < 90e-9, control, 0.5 + 0.1 * np.exp(-after_off / 3e-9))
    plus, minus = tank(time, amplitude)
    write_raw(folder / name, {"time": time, "v(xdut.ip)": plus, "v(xdut.in)": minus, "v(xdut.xbias.boost_gate)": control})
    return time


def ringing_overshoot_pct(decay=5e-9, period=10e-9):
    """Largest excursion of -exp(-t / decay) cos(2 pi t / period) above zero, the first case's control, in percent."""
    time = np.linspace(0, 4 * period, 400001)
    return float(np.max(-np.exp(-time / decay) * np.cos(2 * np.pi * time / period))) * 100


def test_post_loop_stability(tmp_path):
    stability_case(tmp_path)
    done = post("post_loop_stability.py", tmp_path, "loop_stability.raw", "--steps", "50e-9", "90e-9")
    assert figures(done) == [
        ("loop_settle_ns", pytest.approx(1 + 4 * math.log(10), abs=0.5)),
        ("loop_overshoot_pct", pytest.approx(ringing_overshoot_pct(), abs=0.5)),
        ("envelope_deviation_pct", pytest.approx(20, abs=0.5)),
        ("final_envelope_mv", pytest.approx(400, rel=1e-3)),
        ("loop_settle_ns", pytest.approx(1 + 2 * math.log(5), abs=0.5)),
        ("loop_overshoot_pct", pytest.approx(0, abs=0.1)),
        ("envelope_deviation_pct", pytest.approx(10, abs=0.5)),
        ("final_envelope_mv", pytest.approx(400, rel=1e-3))]
    assert "step1: tank loss step at 50 ns, boost gate 0.5000 V to 0.6000 V" in done.stdout
    assert "step2: tank loss step at 90 ns" in done.stdout


def test_post_loop_stability_order_of_steps(tmp_path):
    stability_case(tmp_path)
    forward = post("post_loop_stability.py", tmp_path, "loop_stability.raw", "--steps", "50e-9", "90e-9")
    backward = post("post_loop_stability.py", tmp_path, "loop_stability.raw", "--steps", "90e-9", "50e-9")
    assert figures(forward) == figures(backward)


def test_post_loop_stability_failures(tmp_path):
    assert post("post_loop_stability.py", tmp_path, "loop_stability.raw", "--steps", "50e-9").returncode != 0
    time = stability_case(tmp_path)
    done = post("post_loop_stability.py", tmp_path, "loop_stability.raw", "--steps", "50e-9", "--control", "v(xdut.xbias.other)")
    assert done.returncode != 0 and "v(xdut.xbias.other)" in done.stderr and " = " not in done.stdout
    assert post("post_loop_stability.py", tmp_path, "loop_stability.raw", "--steps", "50e-9", "140e-9").returncode != 0
    assert post("post_loop_stability.py", tmp_path, "loop_stability.raw", "--steps", "2e-9").returncode != 0

    # A control that never moves: the loop did not act
    stability_case(tmp_path, control=0.5 + 0 * time)
    done = post("post_loop_stability.py", tmp_path, "loop_stability.raw", "--steps", "50e-9", "90e-9")
    assert done.returncode != 0 and "does not move" in done.stderr

    # An envelope still moving at the end of the window
    plus, minus = tank(time, 0.4 + 0.1 * np.clip(time - 85e-9, 0, 5e-9) / 5e-9)
    write_raw(tmp_path / "loop_stability.raw", {"time": time, "v(xdut.ip)": plus, "v(xdut.in)": minus,
                                                 "v(xdut.xbias.boost_gate)": 0.5 + 0.1 * (time > 50e-9)})
    done = post("post_loop_stability.py", tmp_path, "loop_stability.raw", "--steps", "50e-9", "90e-9")
    assert done.returncode != 0 and "still outside" in done.stderr

    # A garbled raw file
    (tmp_path / "loop_stability.raw").write_bytes(b"Title: x\nNo. Variables: 2\nBinary:\n\x00\x01")
    assert post("post_loop_stability.py", tmp_path, "loop_stability.raw", "--steps", "50e-9").returncode != 0


# START-UP BENCH

STARTUP_DECK = """loop start-up test deck
.subckt core ip in vdd vss
xm1 ip vdd tail vss sg13_lv_nmos w=1u l=0.13u
xm2 in vdd tail vss sg13_lv_nmos w=1u l=0.13u
.ends core
.subckt gantank vdd vss
xcore ip in vdd vss core
.ends gantank
xdut vdd 0 gantank
"""


def startup_case(folder, name, peak, settle, regulate=80e-9):
    """pd falls at 10 ns and pre at 60 ns. The envelope rises from 60 ns to peak times 0.3 V at 70 ns, holds it for
    2 ns and decays to 0.3 V with 5 ns. The control leaves 0.8 V at regulate and settles on 0.5 V with the given
    time constant."""
    time = uneven_time(150e-9, 5e-12)
    rise = np.clip((time - 60e-9) / 10e-9, 0, 1) * peak * 0.3
    amplitude = np.where(time < 70e-9, rise, 0.3 + (peak - 1) * 0.3 * np.exp(-np.clip(time - 72e-9, 0, None) / 5e-9))
    control = np.where(time < regulate, 0.8, 0.5 + 0.3 * np.exp(-np.clip(time - regulate, 0, None) / settle))
    plus, minus = tank(time, amplitude)
    write_raw(folder / name, {
        "time": time, "v(vdd)": 1.2 + 0 * time, "v(xdut.xcore.tail)": 0.3 + 0 * time,
        "v(xdut.ip)": plus, "v(xdut.in)": minus, "v(xdut.pre)": np.where((time > 10e-9) & (time < 60e-9), 1.2, 0.0),
        "v(xdut.xbias.regulate)": np.where(time > regulate, 1.2, 0.0), "v(xdut.xbias.boost_gate)": control})


def test_post_loop_startup(tmp_path):
    (tmp_path / "run.sp").write_text(STARTUP_DECK)
    startup_case(tmp_path, "loop_startup_c7.raw", 1.2, 4e-9)
    startup_case(tmp_path, "loop_startup_c0.raw", 1.5, 2e-9, regulate=70e-9)
    done = post("post_loop_startup.py", tmp_path, "loop_startup_c7.raw", "loop_startup_c0.raw", "--release-start", "10e-9")
    assert figures(done) == [
        ("loop_settle_ns", pytest.approx(70 + 4 * math.log(30), abs=0.1)), ("amplitude_overshoot_pct", pytest.approx(20, abs=0.5)),
        ("stress_v", pytest.approx(1.2 + 0.18, abs=2e-3)), ("release_ns", pytest.approx(50, abs=0.05)),
        ("regulate_ns", pytest.approx(70, abs=0.05)),
        ("loop_settle_ns", pytest.approx(60 + 2 * math.log(30), abs=0.1)), ("amplitude_overshoot_pct", pytest.approx(50, abs=0.5)),
        ("stress_v", pytest.approx(1.2 + 0.225, abs=2e-3)), ("release_ns", pytest.approx(50, abs=0.05)),
        ("regulate_ns", pytest.approx(60, abs=0.05))]
    assert done.stdout.count("worst device xdut.xcore.xm1, terminals d-b") == 2


def test_post_loop_startup_failures(tmp_path):
    startup_case(tmp_path, "loop_startup_c7.raw", 1.2, 4e-9)
    assert post("post_loop_startup.py", tmp_path, "loop_startup_c7.raw", "--release-start", "10e-9").returncode != 0
    (tmp_path / "run.sp").write_text(STARTUP_DECK)
    assert post("post_loop_startup.py", tmp_path, "loop_startup_c7.raw", "loop_startup_c0.raw", "--release-start", "10e-9").returncode != 0
    done = post("post_loop_startup.py", tmp_path, "loop_startup_c7.raw", "--release-start", "10e-9", "--regulate", "v(xdut.xbias.other)")
    assert done.returncode != 0 and "v(xdut.xbias.other)" in done.stderr and " = " not in done.stdout

    # A control that has not settled when the run ends
    startup_case(tmp_path, "loop_startup_c7.raw", 1.2, 40e-9)
    done = post("post_loop_startup.py", tmp_path, "loop_startup_c7.raw", "--release-start", "10e-9")
    assert done.returncode != 0 and "still outside" in done.stderr

    # A loop that is never let go
    startup_case(tmp_path, "loop_startup_c7.raw", 1.2, 4e-9, regulate=200e-9)
    assert post("post_loop_startup.py", tmp_path, "loop_startup_c7.raw", "--release-start", "10e-9").returncode != 0
