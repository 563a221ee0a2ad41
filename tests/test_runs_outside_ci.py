import math
import re
import shlex
import subprocess
import sys
import tomllib

import numpy as np
import pytest

from test_measure import CASES, ROOT, figures, growing, post, sine, uneven_time, write_raw

import measure  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
import collect  # noqa: E402
import model  # noqa: E402
import model_terms  # noqa: E402
import post_tuninggain  # noqa: E402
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


def test_collect_command_log(tmp_path):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "command.log").write_text("error_pct = 0.25\nnominal: vdd 1.2 V\nerror_pct = -0.15\nvdd_1v08: vdd 1.08 V\n")
    done = run_collect(tmp_path, "tt", "--figures", "error_pct", "--cases", "nominal,vdd_1v08", "--log", "command.log")
    assert done.returncode == 0, done.stderr
    assert [line.split()[:3] for line in done.stdout.splitlines()[1:3]] == [["tt", "nominal", "0.25"], ["tt", "vdd_1v08", "-0.15"]]
    done = run_collect(tmp_path, "tt", "--figures", "error_pct", "--cases", "nominal,vdd_1v08")
    assert done.returncode != 0 and "post.log" in done.stdout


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
    assert done.stdout.count("from 110 ns, judged up to 260 ns") == 1 and done.stdout.count(", judged up to") == 3 and "aborted:" in done.stdout

    # another raw file by name, and a missing one
    (tmp_path / "pdpulse.raw").rename(tmp_path / "sbpulse.raw")
    assert figures(post("post_pdpulse.py", tmp_path, *PDPULSE, "--raw", "sbpulse.raw")) == found
    assert post("post_pdpulse.py", tmp_path, *PDPULSE).returncode != 0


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


def test_variant_element_value():
    assert variant.edit_line("l1 p a 1.25n", ["value*0.96"]) == "l1 p a 1.2n"
    assert variant.edit_line("r1 a ct 3.27 ; loss", ["value=3.92"]) == "r1 a ct 3.92 ; loss"
    assert variant.edit_line("k12 l1 l2 0.6", ["value*0.5"]) == "k12 l1 l2 0.3"
    with pytest.raises(variant.VariantError, match="no R, L, C or K"):
        variant.edit_line("xrpi ip prei vss rppd w=0.5u l=20u", ["value*2"])
    with pytest.raises(variant.VariantError, match="no number"):
        variant.edit_line("r1 a ct {rloss}", ["value*2"])


def differential_inductance(values):
    return values["l1"] + values["l2"] + 2 * values["k12"] * math.sqrt(values["l1"] * values["l2"])


@pytest.mark.parametrize("inductance, quality", [(4e-9, 10), (3.84e-9, 8), (4.16e-9, 16)])
def test_variant_coil(tmp_path, inductance, quality):
    done = subprocess.run([sys.executable, "benches/variant.py", "netlist", str(tmp_path / "coil"), "--coil", f"{inductance},{quality}"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    product = variant.element_values((ROOT / "netlist" / "gantank_inductor.spice").read_text())
    values = variant.element_values((tmp_path / "coil" / "gantank_inductor.spice").read_text())
    assert differential_inductance(values) == pytest.approx(inductance, rel=1e-5)
    omega = 2 * math.pi * 2.6e9
    assert omega * inductance / (values["r1"] + values["r2"]) == pytest.approx(quality, rel=1e-5)
    assert values["r1"] == values["r2"] and values["l1"] == values["l2"]
    assert (values["k12"], values["c1"], values["c2"]) == (product["k12"], product["c1"], product["c2"])

    # The specification's coil comes back as the product model within its rounding
    if quality == 10:
        assert values["r1"] == pytest.approx(product["r1"], rel=2e-3) and values["l1"] == pytest.approx(product["l1"], rel=1e-9)
    assert (tmp_path / "coil" / "gantank_core.spice").read_text() == (ROOT / "netlist" / "gantank_core.spice").read_text()


@pytest.mark.parametrize("arguments, words", [
    (["--coil", "4e-9"], "INDUCTANCE,Q"),
    (["--coil", "4e-9,0"], "not a coil"),
    (["--coil", "4nH,10"], "INDUCTANCE,Q"),
])
def test_variant_coil_failures(tmp_path, arguments, words):
    done = subprocess.run([sys.executable, "benches/variant.py", "netlist", str(tmp_path / "bad"), *arguments], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0 and words in done.stderr


def test_variant_coil_needs_every_element():
    text = (ROOT / "netlist" / "gantank_inductor.spice").read_text().replace("k12 l1 l2 0.6", "")
    with pytest.raises(variant.VariantError, match="k12"):
        variant.coil_edits(text, 4e-9, 10)
    with pytest.raises(variant.VariantError, match="no number"):
        variant.element_values("r1 a b 3.2x7")


# COLLECT SETS

def set_folders(tmp_path):
    for label in ("small", "large"):
        (tmp_path / label / "ss_hot").mkdir(parents=True)
    (tmp_path / "small" / "ss_hot" / "post.log").write_text((CASES / "collect_post.log").read_text())
    (tmp_path / "large" / "ss_hot" / "post.log").write_text("freq_ghz = 2.39\ntuning_c7.raw: code 7\nfreq_ghz = 2.81\ntuning_c0.raw: code 0\n")


def test_collect_sets(tmp_path):
    set_folders(tmp_path)
    rules = ["--limits", str(CASES / "collect.limits.toml"), "--row", "startup_ns=startup_time",
             "--row", "tuning_c7.raw:freq_ghz=coverage_low", "--row", "tuning_c0.raw:freq_ghz=coverage_high"]
    done = subprocess.run([sys.executable, "benches/collect.py", "--set", "small", str(tmp_path / "small"), "ss_hot", "startup_c7.raw,startup_c0.raw",
                           "--set", "large", str(tmp_path / "large"), "ss_hot", "tuning_c7.raw,tuning_c0.raw", "--figures", "startup_ns,freq_ghz",
                           "--case", "tuning_c7.raw=freq_ghz", "--case", "tuning_c0.raw=freq_ghz", *rules], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert lines[0].split()[:4] == ["set", "corner", "case", "startup_ns"]
    assert lines[1].split()[:4] == ["small", "ss_hot", "startup_c7.raw", "72.5"]
    assert lines[4].split() == ["large", "ss_hot", "tuning_c0.raw", "-", "2.81", "none"]
    assert "small ss_hot startup_c0.raw: startup_time startup_ns 151.5" in done.stdout
    assert "coverage" not in done.stdout.split("rows missed:")[1]

    # A case of another set, a missing log or a mix with the plain form fails
    base = [sys.executable, "benches/collect.py", "--figures", "freq_ghz"]
    wrong = subprocess.run([*base, "--set", "large", str(tmp_path / "large"), "ss_hot", "startup_c7.raw,startup_c0.raw"], cwd=ROOT, capture_output=True, text=True)
    assert wrong.returncode != 0 and "large ss_hot: cases" in wrong.stdout
    absent = subprocess.run([*base, "--set", "large", str(tmp_path / "large"), "ss_hot,ff_cold", "tuning_c7.raw,tuning_c0.raw"], cwd=ROOT, capture_output=True, text=True)
    assert absent.returncode != 0 and "large ff_cold" in absent.stdout
    mixed = subprocess.run([*base, str(tmp_path / "large"), "ss_hot", "--set", "large", str(tmp_path / "large"), "ss_hot", "tuning_c7.raw,tuning_c0.raw"],
                           cwd=ROOT, capture_output=True, text=True)
    assert mixed.returncode != 0 and "either" in mixed.stderr
    assert subprocess.run(base, cwd=ROOT, capture_output=True, text=True).returncode != 0


# BAND EDGES

def edge_raw(path, before, after, stop):
    """The first frequency up to 26 ns, then the second, on the outputs."""
    time = np.append(uneven_time(stop, 5e-12)[:-1], stop)
    frequency = np.where(time < 26e-9, before, after)
    phase = 2 * np.pi * np.concatenate([[0], np.cumsum(frequency[1:] * np.diff(time))])
    write_raw(path, {"time": time, "v(outip)": 0.9 + 0.1 * np.sin(phase), "v(outin)": 0.9 - 0.1 * np.sin(phase)})


def test_post_bandedges(tmp_path):
    edge_raw(tmp_path / "tuning_c7.raw", 2.35e9, 2.2e9, 25e-9)
    edge_raw(tmp_path / "tuning_c0.raw", 2.7e9, 2.9e9, 40e-9)
    done = post("post_bandedges.py", tmp_path, "--low", "17e-9", "25e-9", "--high", "32e-9", "40e-9")
    assert figures(done) == [("freq_ghz", pytest.approx(2.35, rel=1e-4)), ("freq_ghz", pytest.approx(2.9, rel=1e-4))]
    assert [line.split(":")[0] for line in done.stdout.splitlines() if " = " not in line] == ["tuning_c7.raw", "tuning_c0.raw"]

    # A run that stops before its window, or a missing one, fails
    edge_raw(tmp_path / "tuning_c0.raw", 2.7e9, 2.9e9, 30e-9)
    done = post("post_bandedges.py", tmp_path, "--low", "17e-9", "25e-9", "--high", "32e-9", "40e-9")
    assert done.returncode != 0 and "before its window ends" in done.stderr
    (tmp_path / "tuning_c0.raw").unlink()
    assert post("post_bandedges.py", tmp_path, "--low", "17e-9", "25e-9", "--high", "32e-9", "40e-9").returncode != 0


# TUNING GAIN

def pwl_points(deck, source, vdd):
    """Times and values of a source's pwl in the deck, with {vdd} expressions evaluated."""
    text = re.sub(r"\n\+", " ", deck)
    points = re.search(rf"(?m)^{source} \S+ \S+ pwl\(([^)]*)\)", text)[1].split()

    def value(word):
        if word.startswith("{"):
            return eval(word.strip("{}"), {"vdd": vdd})
        return float(word[:-1]) * 1e-9 if word.endswith("n") else float(word)

    numbers = [value(word) for word in points]
    return numbers[0::2], numbers[1::2]


def post_line(bench):
    benches = tomllib.loads((ROOT / "benches" / "outside_ci.toml").read_text())["bench"]
    words = shlex.split(next(entry["post"] for entry in benches if entry["name"] == bench))
    return words[2:]


def tuninggain_case(folder, frequency, vdd=1.2, short_codes=(), garbled=(), drift=0.0):
    """Raw files of every code from the deck's own levels, with the frequency a function of vtune and vdd."""
    deck = (ROOT / "benches" / "tuninggain.sp").read_text()
    tune_times, tune_values = pwl_points(deck, "vtn", vdd)
    supply_times, supply_values = pwl_points(deck, "vvdd", vdd)
    for code in range(8):
        stop = 132e-9 if code in (0, 3, 7) and code not in short_codes else 103e-9
        # ngspice steps onto every corner of a pwl, so each level's last sample falls on its end
        corners = [moment for moment in tune_times + supply_times if 0 < moment < stop]
        time = np.unique(np.concatenate([uneven_time(stop, 5e-12, seed=code + 1), corners, [stop]]))
        tune, supply = np.interp(time, tune_times, tune_values), np.interp(time, supply_times, supply_values)
        hertz = frequency(tune, supply - vdd) + code * 50e6 + drift * time
        phase = 2 * np.pi * np.concatenate([[0], np.cumsum(hertz[1:] * np.diff(time))])
        vectors = {"time": time, "v(outip)": 0.9 + 0.1 * np.sin(phase), "v(outin)": 0.9 - 0.1 * np.sin(phase), "v(vtune)": tune, "v(vdd)": supply}
        if code in garbled:
            vectors.pop("v(vtune)")
        write_raw(folder / f"tuninggain_c{code}.raw", vectors)


def falling_gain(tune, supply_offset):
    return 2.5e9 + 300e6 * tune - 100e6 * tune ** 2 - 150e6 * supply_offset


def test_post_tuninggain(tmp_path):
    # Gain 300 - 200 vtune MHz/V, which central differences give exactly, and -150 MHz/V of pushing
    tuninggain_case(tmp_path, falling_gain)
    done = post("post_tuninggain.py", tmp_path, *post_line("tuninggain"))
    found = collect.cases(done.stdout)
    assert [case for case, _ in found] == [f"tuninggain_c{code}.raw" for code in range(8)]
    for case, values in found:
        for point in (100, 350, 600, 850, 1100):
            assert values[f"gain_{point}mv_mhz_per_v"] == pytest.approx(300 - 0.2 * point, rel=2e-3)
        assert values["gain_ratio"] == pytest.approx(280 / 80, rel=3e-3)
        if case in ("tuninggain_c0.raw", "tuninggain_c3.raw", "tuninggain_c7.raw"):
            assert values["pushing_mhz_per_v"] == pytest.approx(-150, rel=2e-3)
            assert values["pushing_share"] == pytest.approx(150 / 180, rel=3e-3)
        else:
            assert "pushing_mhz_per_v" not in values
        assert values["drift_mhz"] < 0.05


def test_post_tuninggain_rising_gain(tmp_path):
    # The least gain now falls at the bottom, and the pushing is positive
    tuninggain_case(tmp_path, lambda tune, offset: 2.4e9 + 100e6 * tune + 100e6 * tune ** 2 + 40e6 * offset, vdd=1.08)
    values = dict(collect.cases(post("post_tuninggain.py", tmp_path, *post_line("tuninggain")).stdout))["tuninggain_c3.raw"]
    assert values["gain_100mv_mhz_per_v"] == pytest.approx(120, rel=2e-3) and values["gain_1100mv_mhz_per_v"] == pytest.approx(320, rel=2e-3)
    assert values["gain_ratio"] == pytest.approx(320 / 120, rel=3e-3)
    assert values["pushing_mhz_per_v"] == pytest.approx(40, rel=5e-3)


@pytest.mark.parametrize("case, words", [
    ({"short_codes": (3,)}, "0 levels at vtune 0.6 V and vdd 1.23 V"),
    ({"garbled": (5,)}, "no vector v(vtune)"),
])
def test_post_tuninggain_failures(tmp_path, case, words):
    tuninggain_case(tmp_path, falling_gain, **case)
    done = post("post_tuninggain.py", tmp_path, *post_line("tuninggain"))
    assert done.returncode != 0 and words in done.stderr and " = " not in done.stdout


def test_post_tuninggain_refuses(tmp_path):
    # A band that tunes the wrong way somewhere has no gain ratio
    tuninggain_case(tmp_path, lambda tune, offset: 2.5e9 + 100e6 * (tune - 0.6) ** 2)
    done = post("post_tuninggain.py", tmp_path, *post_line("tuninggain"))
    assert done.returncode != 0 and "not positive" in done.stderr

    # Levels closer together than the settling time, or windows before the cores have grown
    tuninggain_case(tmp_path, falling_gain)
    arguments = post_line("tuninggain")
    settle = arguments.index("--settle") + 1
    assert post("post_tuninggain.py", tmp_path, *arguments[:settle], "6e-9", *arguments[settle + 1:]).returncode != 0
    start = arguments.index("--start") + 1
    done = post("post_tuninggain.py", tmp_path, *arguments[:start], "18e-9", *arguments[start + 1:])
    assert done.returncode != 0 and "before" in done.stderr
    (tmp_path / "tuninggain_c6.raw").unlink()
    assert post("post_tuninggain.py", tmp_path, *arguments).returncode != 0


def test_post_tuninggain_drift(tmp_path):
    # 0.1 MHz/ns drifts the halves of a 5 ns window 0.25 MHz apart
    tuninggain_case(tmp_path, falling_gain, drift=1e14)
    found = collect.cases(post("post_tuninggain.py", tmp_path, *post_line("tuninggain")).stdout)
    assert [values["drift_mhz"] for _, values in found] == [pytest.approx(0.25, rel=0.1)] * 8


def test_tuninggain_plateaus():
    time = np.linspace(0, 10e-9, 1001)
    tune = np.interp(time, [0, 3e-9, 3.2e-9, 10e-9], [0.05, 0.05, 0.15, 0.15])
    supply = np.interp(time, [0, 6e-9, 6.2e-9, 10e-9], [1.2, 1.2, 1.23, 1.23])
    found = post_tuninggain.plateaus(time, tune, supply)
    assert found == [pytest.approx(level, abs=1e-15) for level in ((0, 3e-9, 0.05, 1.2), (3.2e-9, 6e-9, 0.15, 1.2), (6.2e-9, 10e-9, 0.15, 1.23))]


# CROSSINGS AND REFERENCE CURRENT

def make_dry(target, *settings):
    done = subprocess.run(["make", "-n", "--no-print-directory", target, *settings], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return done.stdout


def outside_corners():
    corners = {}
    for path in ("signoff/gantank.limits.toml", "signoff/gantank.toml", "benches/outside_ci.toml"):
        corners |= {corner["name"]: corner for corner in tomllib.loads((ROOT / path).read_text()).get("corner", [])}
    return corners


def assert_variant(corner, base, params):
    """A corner that is its base corner with the given parameters."""
    assert corner["params"] == {name: pytest.approx(value) for name, value in params.items()}
    assert {key: value for key, value in corner.items() if key not in ("name", "params")} == \
        {key: value for key, value in base.items() if key != "name"}


def test_crossings_cover_the_set():
    names = re.search(r"startup_settled --corner (\S+)", make_dry("crossings"))[1].split(",")
    corners = outside_corners()
    assert len(names) == len(set(names)) == 60
    assert set(names) <= set(corners)
    for process in ("ss", "ff", "sf", "fs"):
        for temp, celsius in (("cold", -40), ("hot", 95)):
            for supply, volts in (("1v08", 1.08), ("1v32", 1.32)):
                for passives, res, cap in (("bcs", "bcs", "bcs"), ("wcs", "wcs", "wcs"), ("resbcs_capwcs", "bcs", "wcs")):
                    corner = corners[f"{process}_{temp}_{supply}_{passives}"]
                    assert (corner["process"], corner["temp"], corner["vdd"], corner["res"], corner["cap"]) == (process, celsius, volts, res, cap)
                    assert "params" not in corner
    for base in ("ss_hot_1v08_resbcs_capwcs", "ss_hot_1v08_wcs", "ff_cold_bcs", "ss_cold_1v32", "ff_hot_1v32_bcs"):
        assert base in names
        for current in (40, 60):
            assert_variant(corners[f"{base}_{current}ua"], corners[base], {"reference_current": current * 1e-6})

    # A few crossings can be run on their own
    assert re.search(r"startup_settled --corner ss_hot_1v32_wcs,ff_cold_bcs_60ua ", make_dry("crossings", "CROSSINGS=ss_hot_1v32_wcs ff_cold_bcs_60ua"))


def test_bench_reference_default():
    fixture = (ROOT / "benches" / "fixture.spice").read_text()
    assert re.findall(r"(?m)^\.param reference_current=(\S+) iref_capacitance=(\S+) reference_step=(\S+)$", fixture) == [("50u", "0", "0")]
    assert re.search(r"(?m)^iset ref vss \{reference_current\}$", fixture)
    assert re.search(r"(?m)^cpin out vss \{iref_capacitance\}$", fixture)


def test_irefcap_corners():
    names = re.search(r"startup_settled --corner (\S+)", make_dry("irefcap"))[1].split(",")
    corners = outside_corners()
    assert len(names) == len(set(names)) == 6
    for base in ("ff_hot", "ff_cold_bcs", "ss_hot_1v08_wcs"):
        for picofarads in (2, 5):
            corner = corners[f"{base}_{picofarads}pf"]
            assert corner["name"] in names
            assert_variant(corner, corners[base], {"iref_capacitance": picofarads * 1e-12})


def test_coil_runs_and_their_collection():
    dry = make_dry("coils")
    assert "variant.py netlist build/coils/small --coil 3.84e-9,8" in dry and "variant.py netlist build/coils/large --coil 4.16e-9,16" in dry
    runs = re.search(r'printf "%s %s %s\\n" (.*?) \|', dry)[1].split()
    runs = [tuple(runs[index:index + 3]) for index in range(0, len(runs), 3)]
    assert sorted(runs) == sorted([("small", "bandedges", "ss_cold,ss_hot,ss_cold_1v32"), ("large", "bandedges", "ff_cold,ff_hot,ff_cold_bcs"),
                                   ("small", "startup_settled", "ss_hot_1v08_wcs_40ua,ss_hot_1v08_resbcs_capwcs_40ua"),
                                   ("large", "startup_settled", "ff_cold_bcs_60ua,ff_hot_1v32_bcs_60ua")])
    for variant_name, bench, corners in runs:
        assert f"--set {variant_name} build/signoff/coils-{variant_name}.sim.{bench}/spec/{bench} {corners} " in dry


# MODEL TERMS

def test_model_terms_header():
    header = ".lib /kit/cornerMOSlv.lib mos_tt\n.option seed=1 \n.temp 27\n.param vdd=1.2\n.param reference_current=4e-05\n"
    moved = model_terms.moved_header(header, 1.08, -40)
    assert moved == header.replace(".temp 27", ".temp -40").replace(".param vdd=1.2", ".param vdd=1.08")
    with pytest.raises(model.ModelError, match="temperature 0 times"):
        model_terms.moved_header(header.replace(".temp 27\n", ""), 1.08, 27)
    with pytest.raises(model.ModelError, match="vdd 2 times"):
        model_terms.moved_header(header + ".param vdd=1.2\n", 1.08, 27)


def test_model_terms_errors():
    # The model reads 1 % high at nominal; its supply shift is 0.5 % short of the transistors' and its cold shift right
    rows = model_terms.errors({"nominal": (2.626e9, 2.6e9), "vdd_1v08": (2.626e9 * 1.015, 2.6e9 * 1.02), "temp_cold": (2.626e9 * 0.99, 2.6e9 * 0.99)})
    assert rows["nominal"][2:] == (pytest.approx(1.0), pytest.approx(0, abs=1e-12))
    assert rows["vdd_1v08"][2] == pytest.approx((1.01 * 1.015 / 1.02 - 1) * 100) and rows["vdd_1v08"][3] == pytest.approx(-0.5)
    assert rows["temp_cold"][2] == pytest.approx(1.0) and rows["temp_cold"][3] == pytest.approx(0, abs=1e-12)
    with pytest.raises(KeyError):
        model_terms.errors({"vdd_1v08": (2.6e9, 2.6e9)})


def test_model_terms_window(tmp_path):
    assert model_terms.quadrature_window() == (30e-9, 50e-9)
    (tmp_path / "none.toml").write_text('[[bench]]\nname = "quadrature"\npost = "python3 benches/post_quadrature.py --from 30e-9"\n')
    with pytest.raises(model.ModelError, match="--from and --to"):
        model_terms.quadrature_window(tmp_path / "none.toml")


def deck_circuit(name):
    """The deck's element and dot lines outside .control, less its title and comments, with the shared bench
    lines of pins.spice in place of their include."""
    text = re.sub(r"\n\+", " ", (ROOT / "benches" / name).read_text().split("\n", 1)[1])
    text = text.replace(".include pins.spice\n", (ROOT / "benches" / "pins.spice").read_text())
    text = re.sub(r"(?ms)^\.control\b.*?^\.endc\b", "", text)
    return [line for line in text.split("\n") if line.strip() and not line.startswith("*")]


def test_short_decks_follow_the_tuning_bench():
    # The band edge deck is the tuning bench's circuit, so its figures stand for the tuning bench's
    tuning = deck_circuit("tuning.sp")
    assert [line for line in deck_circuit("bandedges.sp") if not line.startswith(".param")] == \
        [line for line in tuning if not line.startswith(".param")]

    # The gain deck drives vtune, vdd and the band bits its own way and keeps the rest
    kept = sorted(line for line in tuning if re.match(r"(x|\.inc|\.option|\.ic|vref|viref|vpd|rpd|vsb|rsb|ven2f|ren2f)", line))
    assert kept == sorted(line for line in deck_circuit("tuninggain.sp")
                          if re.match(r"(x|\.inc|\.option|\.ic|vref|viref|vpd|rpd|vsb|rsb|ven2f|ren2f)", line))


def test_post_tuninggain_arguments(tmp_path):
    tuninggain_case(tmp_path, falling_gain)
    arguments = post_line("tuninggain")
    tune = arguments.index("--push-tune") + 1
    done = post("post_tuninggain.py", tmp_path, *arguments[:tune], "0.5", *arguments[tune + 1:])
    assert done.returncode != 0 and "--push-tune" in done.stderr
    points = arguments.index("--points") + 1
    done = post("post_tuninggain.py", tmp_path, *arguments[:points], "0.1,0.3x", *arguments[points + 1:])
    assert done.returncode != 0 and "numbers" in done.stderr


# SETTLING AT THE END OF THE STARTUP BENCH

def test_startup_settled_is_the_startup_bench():
    signoff_benches = {entry["name"]: entry for entry in tomllib.loads((ROOT / "signoff" / "gantank.toml").read_text())["bench"]}
    outside = {entry["name"]: entry for entry in tomllib.loads((ROOT / "benches" / "outside_ci.toml").read_text())["bench"]}
    assert outside["startup_settled"]["deck"] == signoff_benches["startup"]["deck"]
    first, second = outside["startup_settled"]["post"].split(" && ")

    # Only CI trims its raw files, since the settled runs read them again
    assert first == signoff_benches["startup"]["post"].replace(" --trim", "")
    assert second.split()[2:] == first.split()[4:]


def settled_case(folder, grow):
    """A tank envelope that rises to 0.2 V, or still grows over the last 20 % of a 150 ns run."""
    time = uneven_time(150e-9, 5e-12)
    amplitude = 0.2 * (growing(time, 60e-9, 4e-9) if not grow else np.exp((time - 150e-9) / grow))
    wave_i, wave_q = amplitude * sine(time, 2.5e9), amplitude * sine(time, 2.5e9, 90)
    write_raw(folder / "startup_c7.raw", {"time": time, "v(xdut.ip)": 1.2 + wave_i / 2, "v(xdut.in)": 1.2 - wave_i / 2,
                                          "v(xdut.qp)": 1.2 + wave_q / 2, "v(xdut.qn)": 1.2 - wave_q / 2})


def test_post_settled(tmp_path):
    settled_case(tmp_path, None)
    assert figures(post("post_settled.py", tmp_path, "startup_c7.raw")) == [("end_rise_pct", pytest.approx(0, abs=0.05))]

    # Growing by e every 30 ns, the last 15 ns average e**0.5 above the 15 ns before
    settled_case(tmp_path, 30e-9)
    done = post("post_settled.py", tmp_path, "startup_c7.raw")
    assert figures(done) == [("end_rise_pct", pytest.approx((math.exp(0.5) - 1) * 100, rel=0.03))]
    assert "startup_c7.raw: envelope rise" in done.stdout

    # A decaying envelope reads negative
    settled_case(tmp_path, -30e-9)
    assert figures(post("post_settled.py", tmp_path, "startup_c7.raw")) == [("end_rise_pct", pytest.approx((math.exp(-0.5) - 1) * 100, rel=0.03))]
    assert post("post_settled.py", tmp_path, "startup_c0.raw").returncode != 0
    assert post("post_settled.py", tmp_path, "startup_c7.raw", "--tank-q", "v(xdut.qp),v(xdut.qm)").returncode != 0
    assert post("post_settled.py", tmp_path, "startup_c7.raw", "--share", "0.0001").returncode != 0


def test_collect_settled(tmp_path):
    (tmp_path / "hot").mkdir()
    (tmp_path / "hot" / "post.log").write_text("startup_ns = 127\nend_rise_pct = 389\nc7.raw: x\nstartup_ns = 108\nend_rise_pct = -0.5\nc0.raw: y\n"
                                               "startup_ns = 90\nend_rise_pct = -3\nc1.raw: z\n")
    rules = ["--limits", str(CASES / "collect.limits.toml"), "--row", "startup_ns=startup_time"]
    done = run_collect(tmp_path, "hot", "--figures", "startup_ns,end_rise_pct", "--settled", "end_rise_pct=2", *rules)
    assert done.returncode == 0, done.stderr
    summary = done.stdout.split("rows missed:")[1]
    assert "hot c7.raw: unsettled end_rise_pct 389" in summary and "hot c1.raw: unsettled end_rise_pct -3" in summary and "c0.raw" not in summary
    for bad in ("end_rise_pct=0", "end_rise_pct=two", "power_mw=2", "startup_ns=2"):
        assert run_collect(tmp_path, "hot", "--figures", "startup_ns,end_rise_pct", "--settled", bad, *rules).returncode != 0
