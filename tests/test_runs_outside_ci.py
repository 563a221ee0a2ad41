import math
import subprocess
import sys

import numpy as np
import pytest

from test_measure import CASES, ROOT, figures, growing, post, sine, uneven_time, write_raw

import measure  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
import collect  # noqa: E402
import variant  # noqa: E402

MeasureError = measure.MeasureError


# SIGNALS

def test_cycle_frequency():
    time = uneven_time(60e-9, 5e-12)
    phase = 2 * np.pi * np.where(time < 30e-9, 2.5e9 * time, 2.5e9 * 30e-9 + 2.4e9 * (time - 30e-9))
    times, frequencies = measure.cycle_frequency(time, np.sin(phase), 0, 60e-9, 4)
    early, late = frequencies[times < 28e-9], frequencies[times > 32e-9]
    assert np.allclose(early, 2.5e9, rtol=1e-4) and np.allclose(late, 2.4e9, rtol=1e-4)
    assert np.all(np.diff(times) > 0)
    with pytest.raises(MeasureError, match="crossings"):
        measure.cycle_frequency(time, np.sin(phase), 0, 2e-9, 8)


def test_settling_of_a_frequency_step():
    # 2.5 GHz falling to 2.4 GHz with a 10 ns time constant reaches 0.1 % of 2.4 GHz after 10 ns * ln(0.1 / 0.0024)
    time = uneven_time(200e-9, 5e-12)
    frequency = np.where(time < 50e-9, 2.5e9, 2.4e9 + 0.1e9 * np.exp(-(time - 50e-9) / 10e-9))
    phase = 2 * np.pi * np.concatenate([[0], np.cumsum(frequency[1:] * np.diff(time))])
    times, frequencies = measure.cycle_frequency(time, np.sin(phase), 50e-9, 200e-9)
    settled = measure.settling_time(times, frequencies, 1e-3)
    assert settled - 50e-9 == pytest.approx(10e-9 * math.log(0.1 / 0.0024), abs=0.5e-9)


def test_least_envelope():
    time = uneven_time(40e-9, 5e-12)
    dip = 0.2 * np.where((time > 20e-9) & (time < 25e-9), 0.5, 1)
    large, small = dip * sine(time, 2.5e9), 0.3 * sine(time, 2.5e9, 90)
    assert measure.least_envelope(time, [large, small], 10e-9, 40e-9) == pytest.approx(0.1, rel=5e-3)
    assert measure.least_envelope(time, [small, large], 10e-9, 40e-9) == pytest.approx(0.1, rel=5e-3)
    assert measure.least_envelope(time, [large, small], 30e-9, 40e-9) == pytest.approx(0.2, rel=5e-3)
    with pytest.raises(MeasureError):
        measure.least_envelope(time, [np.zeros_like(time)], 0, 40e-9)
    with pytest.raises(MeasureError, match="no cycle"):
        measure.least_envelope(time, [large], 50e-9, 60e-9)


def test_fall_time():
    time = uneven_time(100e-9, 10e-12)
    pulse = np.interp(time, [0, 10e-9, 10.1e-9, 60e-9, 62e-9, 100e-9], [0, 0, 1.2, 1.2, 0, 0])
    assert measure.fall_time(time, pulse, 5e-9) == pytest.approx(1.6e-9, abs=20e-12)

    # The rise must not be taken for the fall
    slow_rise = np.interp(time, [0, 10e-9, 14e-9, 60e-9, 60.5e-9, 100e-9], [0, 0, 1.2, 1.2, 0, 0])
    assert measure.fall_time(time, slow_rise, 5e-9) == pytest.approx(0.4e-9, abs=20e-12)
    with pytest.raises(MeasureError):
        measure.fall_time(time, np.interp(time, [0, 10e-9, 10.1e-9], [0, 0, 1.2]), 5e-9)


# COLLECT

def test_collect_cases():
    found = dict(collect.cases((CASES / "collect_post.log").read_text()))
    assert list(found) == ["startup_c7.raw", "startup_c0.raw"]
    assert found["startup_c0.raw"]["startup_ns"] == 151.5 and found["startup_c0.raw"]["pre_fall_ns"] == 0.04
    assert found["startup_c7.raw"]["freq_ghz"] == 2.35 and len(found["startup_c7.raw"]) == 8


@pytest.mark.parametrize("text, words", [
    ("startup_ns = 70\n", "not closed"),
    ("startup_ns = nan\nc7.raw: x\n", "nan"),
    ("startup_ns = 7O\nc7.raw: x\n", "no number"),
    ("start up = 70\nc7.raw: x\n", "unreadable"),
    ("post_startup: no vector v(outqp)\n", "unexpected"),
    ("startup_ns = 70\nc7.raw: x\nstartup_ns = 71\nc7.raw: y\n", "twice"),
])
def test_collect_cases_failures(text, words):
    with pytest.raises(MeasureError, match=words):
        collect.cases(text)


def test_collect_misses():
    rules = {"startup_ns": ("startup_time", (-math.inf, 150)), "q_lag_start_deg": ("startup_quadrature", (85, 95)),
             "c7:freq_ghz": ("coverage_low", (-math.inf, 2.4)), "c0:freq_ghz": ("coverage_high", (2.8, math.inf))}
    assert collect.misses("c7", {"startup_ns": 149, "q_lag_start_deg": 90, "freq_ghz": 2.39}, rules) == []
    assert collect.misses("c0", {"startup_ns": 151, "q_lag_start_deg": 270, "freq_ghz": 2.79}, rules) == [
        "startup_time startup_ns 151", "startup_quadrature q_lag_start_deg 270", "coverage_high freq_ghz 2.79"]
    assert collect.misses("c7", {"startup_ns": 10, "q_lag_start_deg": 84, "freq_ghz": 2.41}, rules) == [
        "startup_quadrature q_lag_start_deg 84", "coverage_low freq_ghz 2.41"]


def run_collect(folder, *arguments):
    return subprocess.run([sys.executable, "benches/collect.py", str(folder), *arguments], cwd=ROOT, capture_output=True, text=True)


def test_collect_table(tmp_path):
    for corner in ("cold", "hot"):
        (tmp_path / corner).mkdir()
        (tmp_path / corner / "post.log").write_text((CASES / "collect_post.log").read_text())
    rows = ["--limits", str(CASES / "collect.limits.toml"), "--row", "startup_ns=startup_time", "--row", "q_lag_start_deg=startup_quadrature",
            "--row", "startup_c7.raw:freq_ghz=coverage_low", "--row", "startup_c0.raw:freq_ghz=coverage_high"]
    done = run_collect(tmp_path, "cold", "hot", "--figures", "startup_ns,q_lag_start_deg,freq_ghz,pre_fall_ns",
                       "--cases", "startup_c7.raw,startup_c0.raw", "--out", str(tmp_path / "table.txt"), *rows)

    # A missed row is a result, not a failure
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "table.txt").read_text() == done.stdout
    summary = done.stdout.split("rows missed:")[1]
    assert summary.count("startup_time startup_ns 151.5") == 2 and summary.count("coverage_high freq_ghz 2.79") == 2
    assert "cold startup_c0.raw: startup_quadrature q_lag_start_deg 271" in summary and "coverage_low" not in summary
    lines = done.stdout.splitlines()
    assert lines[1].split()[:3] == ["cold", "startup_c7.raw", "72.5"] and lines[1].endswith("none")

    # A corner without its log, a case or a figure missing, or an unknown row fails
    (tmp_path / "hot" / "post.log").unlink()
    done = run_collect(tmp_path, "cold", "hot", "--figures", "startup_ns")
    assert done.returncode != 0 and "hot" in done.stdout
    assert run_collect(tmp_path, "cold", "--figures", "startup_ns", "--cases", "startup_c7.raw").returncode != 0
    assert run_collect(tmp_path, "cold", "--figures", "startup_ns,power_mw").returncode != 0
    assert run_collect(tmp_path, "cold", "--figures", "startup_ns", "--limits", str(CASES / "collect.limits.toml"),
                       "--row", "startup_ns=power").returncode != 0
    assert run_collect(tmp_path, "cold", "--figures", "startup_ns", "--row", "startup_ns=startup_time").returncode != 0


def test_collect_case_figures(tmp_path):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "post.log").write_text("idle_peak_mv = 3.5\naborted: pulses\nrestart_ns = 80\nrestart1: pd falls\n")
    done = run_collect(tmp_path, "tt", "--figures", "restart_ns", "--case", "aborted=idle_peak_mv", "--cases", "aborted,restart1")
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[0].split() == ["corner", "case", "restart_ns", "idle_peak_mv", "rows", "missed"]
    assert done.stdout.splitlines()[1].split() == ["tt", "aborted", "-", "3.5", "none"]
    assert done.stdout.splitlines()[2].split() == ["tt", "restart1", "80", "-", "none"]
    assert run_collect(tmp_path, "tt", "--figures", "restart_ns").returncode != 0
    assert run_collect(tmp_path, "tt", "--figures", "restart_ns", "--case", "aborted").returncode != 0


# POST SCRIPTS

def bandstep_case(folder, lag_after=90, settle=10e-9):
    """2.5 GHz, 2.4 GHz from 100 ns and 2.5 GHz again from 250 ns, each step with a dip of the amplitude to half."""
    time = uneven_time(400e-9, 5e-12)
    frequency = np.full_like(time, 2.5e9)
    for step, (start, end) in ((100e-9, (2.5e9, 2.4e9)), (250e-9, (2.4e9, 2.5e9))):
        after = time >= step
        frequency[after] = end + (start - end) * np.exp(-(time[after] - step) / settle)
    phase = 2 * np.pi * np.concatenate([[0], np.cumsum(frequency[1:] * np.diff(time))])
    amplitude = 0.2 * (1 - 0.5 * ((time > 100e-9) & (time < 103e-9)))
    lag = np.radians(np.where(time < 250e-9, 90, lag_after))
    wave_i, wave_q = amplitude * np.sin(phase), amplitude * np.sin(phase - lag)
    write_raw(folder / "bandstep.raw", {"time": time, "v(outip)": 0.9 + wave_i / 2, "v(outin)": 0.9 - wave_i / 2,
                                        "v(outqp)": 0.9 + wave_q / 2, "v(outqn)": 0.9 - wave_q / 2})


def test_post_bandstep(tmp_path):
    bandstep_case(tmp_path)
    done = post("post_bandstep.py", tmp_path, "--steps", "100e-9", "250e-9")
    found = figures(done)
    assert [name for name, _ in found[:6]] == ["freq_before_ghz", "freq_after_ghz", "settle_ns", "envelope_before_mv",
                                               "least_envelope_mv", "q_lag_deg"]
    step1, step2 = dict(found[:6]), dict(found[6:])
    assert step1["freq_before_ghz"] == pytest.approx(2.5, rel=1e-4) and step1["freq_after_ghz"] == pytest.approx(2.4, rel=1e-4)
    assert step2["freq_before_ghz"] == pytest.approx(2.4, rel=1e-4) and step2["freq_after_ghz"] == pytest.approx(2.5, rel=1e-4)
    assert step1["settle_ns"] == pytest.approx(10 * math.log(0.1 / 0.0024), abs=0.5)
    assert step2["settle_ns"] == pytest.approx(10 * math.log(0.1 / 0.0025), abs=0.5)
    assert step1["envelope_before_mv"] == pytest.approx(200, rel=5e-3) and step1["least_envelope_mv"] == pytest.approx(100, rel=5e-3)
    assert step2["least_envelope_mv"] == pytest.approx(200, rel=5e-3)
    assert step1["q_lag_deg"] == pytest.approx(90, abs=0.5) and step2["q_lag_deg"] == pytest.approx(90, abs=0.5)
    assert done.stdout.count("band code step") == 2

    # Q leading I after the second step reads 270
    bandstep_case(tmp_path, lag_after=-90)
    assert figures(post("post_bandstep.py", tmp_path, "--steps", "100e-9", "250e-9"))[11][1] == pytest.approx(270, abs=0.5)


def test_post_bandstep_failures(tmp_path):
    assert post("post_bandstep.py", tmp_path, "--steps", "100e-9").returncode != 0

    # Settling slower than the segment allows is no figure
    bandstep_case(tmp_path, settle=40e-9)
    done = post("post_bandstep.py", tmp_path, "--steps", "100e-9", "250e-9")
    assert done.returncode != 0 and "does not settle" in done.stderr and " = " not in done.stdout
    bandstep_case(tmp_path)
    assert post("post_bandstep.py", tmp_path, "--steps", "250e-9", "100e-9").returncode != 0
    assert post("post_bandstep.py", tmp_path, "--steps", "100e-9", "250e-9", "--out-q", "v(outqp),v(outqx)").returncode != 0


def pdpulse_case(folder, stuck=None, wrong=None):
    """Three restarts from pd falling at 110, 263 and 440 ns, each released 60 ns later and grown with 4 ns."""
    time = uneven_time(590e-9, 5e-12)
    amplitude, lag, pre = np.zeros_like(time), np.full_like(time, 90.0), np.zeros_like(time)
    for number, (fall, end) in enumerate(((110e-9, 260e-9), (263e-9, 410e-9), (440e-9, 590e-9)), 1):
        inside = (time >= fall) & (time < end)
        amplitude[inside] = 1e-3 if number == stuck else growing(time[inside], fall + 60e-9, 4e-9)
        pre[inside & (time < fall + 60e-9)] = 1.2
        if number == wrong:
            lag[inside] = -90
    wave_i, wave_q = amplitude * sine(time, 2.5e9), amplitude * sine(time, 2.5e9, lag)
    idle = 0.004 * sine(time, 2.5e9) * ((time > 40e-9) & (time < 45e-9))
    write_raw(folder / "pdpulse.raw", {
        "time": time, "v(xdut.ip)": 1.2 + 0.15 * wave_i + idle, "v(xdut.in)": 1.2 - 0.15 * wave_i,
        "v(xdut.qp)": 1.2 + 0.15 * wave_q, "v(xdut.qn)": 1.2 - 0.15 * wave_q, "v(xdut.pre)": pre,
        "v(outip)": 0.9 + 0.1 * wave_i, "v(outin)": 0.9 - 0.1 * wave_i, "v(outqp)": 0.9 + 0.1 * wave_q, "v(outqn)": 0.9 - 0.1 * wave_q})


PDPULSE = ("--aborted", "10e-9,110e-9", "--restart", "110e-9,260e-9", "--restart", "263e-9,410e-9", "--restart", "440e-9,590e-9")


def test_post_pdpulse(tmp_path):
    pdpulse_case(tmp_path, wrong=2)
    done = post("post_pdpulse.py", tmp_path, *PDPULSE)
    found = figures(done)
    assert found[0] == ("idle_peak_mv", pytest.approx(4, rel=1e-2))
    restarts = [dict(found[1 + 5 * number:6 + 5 * number]) for number in range(3)]
    for restart in restarts:
        assert restart["release_ns"] == pytest.approx(60, abs=0.05)
        assert restart["restart_ns"] == pytest.approx(60 + 4 * math.log(10), abs=0.1)
        assert restart["swing_mvpp"] == pytest.approx(400, rel=1e-3)
    assert [round(restart["q_lag_start_deg"]) for restart in restarts] == [90, 270, 90]
    assert [round(restart["q_lag_deg"]) for restart in restarts] == [90, 270, 90]
    assert done.stdout.count("pd falls at") == 3 and "aborted:" in done.stdout


def test_post_pdpulse_failures(tmp_path):
    # A restart that never comes is a failure, not a figure
    pdpulse_case(tmp_path, stuck=3)
    done = post("post_pdpulse.py", tmp_path, *PDPULSE)
    assert done.returncode != 0 and "did not restart" in done.stderr and " = " not in done.stdout
    pdpulse_case(tmp_path)
    assert post("post_pdpulse.py", tmp_path, "--aborted", "10e-9,110e-9").returncode != 0
    assert post("post_pdpulse.py", tmp_path, "--aborted", "110e-9,10e-9", *PDPULSE[2:]).returncode != 0
    assert post("post_pdpulse.py", tmp_path, *PDPULSE, "--pre", "v(xdut.pra)").returncode != 0


def test_post_startup_frequency(tmp_path):
    # The output I runs at 2.5 GHz and the tank at 1.25 GHz, so the figure must come from the output
    time = uneven_time(200e-9, 5e-12)
    amplitude = growing(time, 60e-9, 4e-9)
    tank_i, tank_q = amplitude * sine(time, 1.25e9), amplitude * sine(time, 1.25e9, 90)
    out_i, out_q = amplitude * sine(time, 2.5e9), amplitude * sine(time, 2.5e9, 90)
    (tmp_path / "run.sp").write_text("frequency test deck\n.subckt gantank vdd vss\nxm1 vdd vdd vss vss sg13_lv_nmos w=1u l=0.13u\n"
                                     ".ends gantank\nxdut vdd 0 gantank\n")
    write_raw(tmp_path / "startup_c7.raw", {
        "time": time, "v(vdd)": 1.2 + 0 * time, "v(xdut.xbias.mirror)": 0.5 + 0 * time,
        "v(xdut.pre)": np.where((time > 10e-9) & (time < 60e-9), 1.2, 0.0),
        "v(xdut.ip)": 1.2 + 0.2 * tank_i, "v(xdut.in)": 1.2 - 0.2 * tank_i, "v(xdut.qp)": 1.2 + 0.2 * tank_q, "v(xdut.qn)": 1.2 - 0.2 * tank_q,
        "v(outip)": 0.9 + 0.1 * out_i, "v(outin)": 0.9 - 0.1 * out_i, "v(outqp)": 0.9 + 0.1 * out_q, "v(outqn)": 0.9 - 0.1 * out_q})
    found = dict(figures(post("post_startup.py", tmp_path, "startup_c7.raw", "--release-start", "10e-9")))
    assert found["freq_ghz"] == pytest.approx(2.5, rel=1e-4)


def test_post_precharge(tmp_path):
    time = uneven_time(200e-9, 5e-12)
    for name, fall, steer_i, steer_q in (("a.raw", 0.05e-9, -100e-6, -80e-6), ("b.raw", 5e-9, -40e-6, -50e-6)):
        pre = np.interp(time, [0, 10e-9, 10.1e-9, 70e-9, 70e-9 + fall, 200e-9], [0, 0, 1.2, 1.2, 0, 0])
        held = (time > 20e-9) & (time < 72e-9)
        write_raw(tmp_path / name, {"time": time, "v(xdut.pre)": pre, "i(l.xdut.xli.l1)": np.where(held, steer_i, 1e-3),
                                    "i(l.xdut.xlq.l1)": np.where(held, steer_q, 1e-3)})
    done = post("post_precharge.py", tmp_path, "a.raw", "b.raw", "--release-start", "10e-9")
    assert figures(done) == [
        ("release_ns", pytest.approx(60.025, abs=0.01)), ("precharge_ua", pytest.approx(80, rel=1e-6)), ("pre_fall_ns", pytest.approx(0.04, abs=0.01)),
        ("release_ns", pytest.approx(62.5, abs=0.01)), ("precharge_ua", pytest.approx(40, rel=1e-6)), ("pre_fall_ns", pytest.approx(4, abs=0.01))]
    assert "a.raw: pre-charge release" in done.stdout
    assert post("post_precharge.py", tmp_path, "a.raw", "c.raw", "--release-start", "10e-9").returncode != 0
    done = post("post_precharge.py", tmp_path, "a.raw", "--release-start", "10e-9", "--inductors", "i(l.xdut.xli.l1),i(l.xdut.xlq.l2)")
    assert done.returncode != 0 and "xlq.l2" in done.stderr
    write_raw(tmp_path / "a.raw", {"time": time, "v(xdut.pre)": 0 * time, "i(l.xdut.xli.l1)": 0 * time, "i(l.xdut.xlq.l1)": 0 * time})
    assert post("post_precharge.py", tmp_path, "a.raw", "--release-start", "10e-9").returncode != 0


# NETLIST VARIANTS

def test_variant(tmp_path):
    source = CASES / "variant"
    done = subprocess.run([sys.executable, "benches/variant.py", str(source), str(tmp_path / "half"),
                           "gantank_core.spice:xrpq:l*2", "gantank_bias.spice:xinv_pre2_n:w=0.15u,l=8u,as=0.045p"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    core = (tmp_path / "half" / "gantank_core.spice").read_text()
    assert "xrpq qp preq vss rppd w=0.5u l=40u b=0 ; l=20u is 0.1 mA" in core
    assert "xrpi ip prei vss rppd w=0.5u l=20u b=0" in core
    bias = (tmp_path / "half" / "gantank_bias.spice").read_text()
    assert "xinv_pre2_n pre pre_buf vss vss sg13_lv_nmos w=0.15u l=8u ng=1 as=0.045p ad=0.9p ps=6.6u pd=6.6u ; fast fall" in bias
    assert "xinv_pre2_p pre pre_buf vdd vdd sg13_lv_pmos w=4u l=0.13u" in bias
    assert variant.edit_line("xr a b vss rppd w=0.5u l=20u", ["l*0.5"]) == "xr a b vss rppd w=0.5u l=10u"


@pytest.mark.parametrize("edit, words", [
    ("gantank_core.spice:xrpz:l*2", "0 lines"),
    ("gantank_core.spice:xtwin1:l*2", "2 lines"),
    ("gantank_core.spice:xrpi:l*2", "continues"),
    ("gantank_core.spice:xpi:m*2", "0 settings of m"),
    ("gantank_core.spice:xpi:l+2", "neither"),
    ("gantank_wires.spice:xc1:c*2", "not FILE"),
])
def test_variant_failures(tmp_path, edit, words):
    done = subprocess.run([sys.executable, "benches/variant.py", str(CASES / "variant"), str(tmp_path / "bad"), edit],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0 and words in done.stderr
