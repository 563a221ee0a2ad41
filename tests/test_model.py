import cmath
import math
import os
import shlex
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import model  # noqa: E402
import tuning  # noqa: E402

from test_measure import uneven_time  # noqa: E402

MeasureError = measure.MeasureError
ModelError = model.ModelError
ICARUS = shutil.which("iverilog") and shutil.which("vvp")


# FUNDAMENTAL

def test_phasor_gives_amplitude_and_phase():
    time = uneven_time(6e-9, 2e-12)
    signal = 0.3 * np.cos(2 * np.pi * 2.6e9 * time + math.radians(30)) + 0.1 * np.cos(2 * np.pi * 7.8e9 * time) + 1.2
    value = measure.phasor(time, signal, 2.6e9, 1e-9, 5e-9)
    assert abs(value) == pytest.approx(0.3, rel=2e-3)
    assert math.degrees(cmath.phase(value)) == pytest.approx(30, abs=0.2)


def test_phasor_of_a_lagging_wave_has_negative_phase():
    time = uneven_time(6e-9, 2e-12, seed=3)
    value = measure.phasor(time, np.sin(2 * np.pi * 2.6e9 * time), 2.6e9, 1e-9, 5e-9)
    assert math.degrees(cmath.phase(value)) == pytest.approx(-90, abs=0.2)


def test_phasor_needs_a_whole_period():
    time = uneven_time(6e-9, 2e-12)
    with pytest.raises(MeasureError):
        measure.phasor(time, np.sin(time), 2.6e9, 1e-9, 1.2e-9)


def test_phasor_needs_the_window_inside_the_data():
    time = uneven_time(6e-9, 2e-12)
    with pytest.raises(MeasureError):
        measure.phasor(time, np.sin(2 * np.pi * 2.6e9 * time), 2.6e9, 4e-9, 8e-9)


def test_phasor_needs_points():
    time = np.linspace(0, 6e-9, 20)
    with pytest.raises(MeasureError):
        measure.phasor(time, np.sin(2 * np.pi * 2.6e9 * time), 2.6e9, 1e-9, 5e-9)


# ENVELOPE GROWTH

def van_der_pol(time, final, seed, rate):
    return final / np.sqrt(1 + ((final / seed) ** 2 - 1) * np.exp(-2 * rate * time))


@pytest.mark.parametrize("fit, rate_tolerance, seed_tolerance",
                         [(measure.growth, 1e-3, 1e-2), (measure.fastest_growth, 2e-2, 1e-1)])
def test_growth_returns_rate_and_seed_of_one_stage(fit, rate_tolerance, seed_tolerance):
    times = np.arange(0, 40e-9, 0.38e-9) + 5e-9
    peaks = van_der_pol(times - 5e-9, 0.26, 4e-3, 0.4e9)
    rate, seed = fit(times, peaks, 5e-9, 0.26)
    assert rate == pytest.approx(0.4e9, rel=rate_tolerance)
    assert seed == pytest.approx(4e-3, rel=seed_tolerance)


def test_growth_doubles_with_a_faster_envelope():
    times = np.arange(0, 40e-9, 0.38e-9)
    slow = measure.growth(times, van_der_pol(times, 0.26, 4e-3, 0.3e9), 0.0, 0.26)[0]
    fast = measure.growth(times, van_der_pol(times, 0.26, 4e-3, 0.6e9), 0.0, 0.26)[0]
    assert fast / slow == pytest.approx(2, rel=2e-2)


def test_growth_refuses_a_flat_envelope():
    times = np.arange(0, 40e-9, 0.38e-9)
    with pytest.raises(MeasureError):
        measure.growth(times, np.full(len(times), 0.1), 0.0, 0.26)


def test_growth_refuses_a_falling_envelope():
    times = np.arange(0, 40e-9, 0.38e-9)
    peaks = van_der_pol(times, 0.26, 4e-3, 0.4e9)[::-1].copy()
    with pytest.raises(MeasureError):
        measure.growth(times, peaks, 0.0, 0.26)


def test_fastest_growth_takes_the_fast_stage_after_a_plateau():
    times = np.arange(0, 120e-9, 0.38e-9)
    slow = van_der_pol(times, 0.1, 4e-3, 0.15e9)
    fast = van_der_pol(times - 60e-9, 0.26, 0.05, 0.6e9)
    peaks = np.where(times < 60e-9, np.minimum(slow, 0.05), fast)
    rate = measure.fastest_growth(times, peaks, 0.0, 0.26)[0]
    assert rate == pytest.approx(0.6e9, rel=5e-2)
    assert measure.growth(times, peaks, 0.0, 0.26)[0] < 0.5 * rate


def test_fastest_growth_needs_enough_cycles():
    times = np.arange(0, 2e-9, 0.38e-9)
    with pytest.raises(MeasureError):
        measure.fastest_growth(times, van_der_pol(times, 0.26, 0.05, 0.6e9), 0.0, 0.26)


def test_fastest_growth_refuses_a_falling_envelope():
    times = np.arange(0, 40e-9, 0.38e-9)
    peaks = van_der_pol(times, 0.26, 4e-3, 0.4e9)[::-1].copy()
    with pytest.raises(MeasureError):
        measure.fastest_growth(times, peaks, 0.0, 0.26)


# INDUCTOR

def test_inductor_parameters_from_admittances():
    resistance, inductance, winding = 6.54, 4e-9, 10e-15
    low, high = 2 * math.pi * 100e6, 2 * math.pi * 2.6e9
    admittance = lambda omega: 1 / complex(resistance, omega * inductance) + 1j * omega * winding  # noqa: E731
    found = model.inductor_parameters(admittance(low), low, admittance(high), high)
    assert found["INDUCTOR_RESISTANCE"] == pytest.approx(resistance, rel=1e-3)
    assert found["INDUCTANCE"] == pytest.approx(inductance, rel=1e-3)
    assert found["INDUCTOR_CAPACITANCE"] == pytest.approx(winding, rel=2e-2)


def test_inductor_with_a_negative_resistance_fails():
    with pytest.raises(ModelError):
        model.inductor_parameters(complex(-0.1, -0.05), 1e9, complex(1e-3, -1e-2), 1e10)


# TANK ADMITTANCES

OMEGA = 2 * math.pi * 2.6e9


def admittances(capacitance, transconductance, delay, swapped=False):
    susceptance = transconductance * math.cos(math.atan(OMEGA * delay))
    conductance = transconductance * math.sin(math.atan(OMEGA * delay))
    lag = complex(-1.6e-3 + conductance, OMEGA * capacitance - susceptance)
    lead = complex(-1.6e-3 - conductance, OMEGA * capacitance + susceptance)
    return {"i": lag, "q": lead if swapped else lag}, {"i": lead, "q": lag if swapped else lead}


def test_tank_figures_recover_capacitance_and_coupling():
    capacitance, transconductance, delay = model.tank_figures(*admittances(1.08e-12, 1.8e-3, 30e-12), OMEGA)
    assert capacitance == pytest.approx(1.08e-12, rel=1e-6)
    assert transconductance == pytest.approx(1.8e-3, rel=1e-6)
    assert delay == pytest.approx(30e-12, rel=1e-6)


def test_tank_figures_take_the_coupling_by_size():
    # a reversed cross in one core turns its coupling the other way; the model keeps the healthy lock
    healthy = model.tank_figures(*admittances(1.08e-12, 1.8e-3, 30e-12), OMEGA)
    reversed_cross = model.tank_figures(*admittances(1.08e-12, 1.8e-3, 30e-12, swapped=True), OMEGA)
    assert reversed_cross == pytest.approx(healthy, rel=1e-6)


def test_tank_figures_without_coupling_fail():
    lag = {"i": complex(-1e-3, 1e-2), "q": complex(-1e-3, 1e-2)}
    with pytest.raises(ModelError):
        model.tank_figures(lag, dict(lag), OMEGA)


def test_tank_parameters_from_figures():
    delay, transconductance = 30e-12, 1.8e-3
    figures = {f"tune{index}": (900e-15 - 30e-15 * index, transconductance, delay) for index in range(5)}
    figures.update({"code1": (946e-15, transconductance, delay), "code2": (1012e-15, transconductance, delay),
                    "code4": (1140e-15, 2.2e-3, 32e-12), "amplitude": (840e-15, transconductance / 1.25 ** 0.5, delay),
                    "supply": (837e-15, transconductance, delay), "temperature": (842e-15, transconductance, delay)})
    found = model.tank_parameters(figures, 0.29)
    assert found["TANK_CAPACITANCE"] == pytest.approx(780e-15)
    assert found["VARACTOR_CAPACITANCE_0"] == pytest.approx(120e-15)
    assert found["VARACTOR_CAPACITANCE_4"] == 0
    assert [found[f"BIT{bit}_CAPACITANCE"] for bit in range(3)] == pytest.approx([106e-15, 172e-15, 300e-15])
    assert found["SUPPLY_COEFFICIENT"] == pytest.approx(-3e-15 / model.SUPPLY_STEP)
    assert found["TEMPERATURE_COEFFICIENT"] == pytest.approx(2e-15 / model.TEMPERATURE_STEP)
    assert found["COUPLING_TRANSCONDUCTANCE_BAND2"] == pytest.approx(2.2e-3)
    assert found["COUPLING_DELAY"] == pytest.approx(31e-12)
    assert found["COUPLING_EXPONENT"] == pytest.approx(0.5)


def test_tank_parameters_need_every_run():
    with pytest.raises(KeyError):
        model.tank_parameters({"tune0": (900e-15, 1.8e-3, 30e-12)}, 0.29)


# COMPARISON

@pytest.mark.parametrize("order", [1, -1])
def test_comparison_picks_the_largest_error_by_size(order):
    transistors = {0: (2.70e9, 2.90e9), 1: (2.60e9, 2.80e9)}
    model_points = {(0, 0.1): (2.70e9 * 1.004,), (0, 1.1): (2.90e9 * 0.992,), (1, 0.1): (2.60e9,), (1, 1.1): (2.80e9 * 1.001,)}
    ordered = dict(list(transistors.items())[::order])
    rows, worst = model.comparison(model_points, ordered)
    assert worst == pytest.approx(0.8, rel=1e-6)
    assert {(row[0], row[1]): round(row[4], 6) for row in rows}[0, "hi"] == pytest.approx(-0.8)


def tuning_command():
    benches = tomllib.loads((ROOT / "signoff" / "gantank.toml").read_text())["bench"]
    return shlex.split(next(bench["command"] for bench in benches if bench["name"] == "tuning"))


def test_band_edge_deck_shares_the_tuning_windows():
    # make bandedges stands for the tuning bench at the band edges, so it reads the same windows
    words = tuning_command()
    assert words[:2] == ["python3", "benches/tuning.py"]
    outside = tomllib.loads((ROOT / "benches" / "outside_ci.toml").read_text())["bench"]
    bandedges = shlex.split(next(bench["post"] for bench in outside if bench["name"] == "bandedges"))
    assert bandedges[2:] == words[2:] == ["--low", "15e-9", "20e-9", "--high", "28e-9", "35e-9"]


def fake_corner(monkeypatch, tmp_path, errors):
    """The tuning command with its simulations replaced: code c reads 2.8 - 0.06 c GHz at vtune 0.1 V and
    0.1 GHz more at 1.1 V, and the model misses each point by the given percentage."""
    for name, value in (("DIR", tmp_path), ("HEADER", tmp_path / "header.spice"), ("NETLIST", tmp_path / "netlist.spice"),
                        ("CORNER", "tt"), ("VDD", "1.2"), ("TEMP", "27")):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    transistors = {code: ((2.8 - 0.06 * code) * 1e9, (2.9 - 0.06 * code) * 1e9) for code in range(8)}
    points = {(code, tune): (frequency * (1 + errors.get((code, tune), 0) / 100), frequency / 1.05, 0.3)
              for code, ends in transistors.items() for tune, frequency in zip((0.1, 1.1), ends)}
    monkeypatch.setattr(model, "write_spiceinit", lambda folder, kit: None)
    monkeypatch.setattr(model, "kit_folder", lambda header: tmp_path)
    monkeypatch.setattr(model, "start_transistor_points", lambda folder, header, netlist: (tmp_path / "tuning.sp", None))
    monkeypatch.setattr(model, "transistor_points", lambda folder, started, windows: transistors)
    monkeypatch.setattr(model, "characterise", lambda folder, header, netlist, vdd, temperature: {"INDUCTANCE": 4e-9})
    monkeypatch.setattr(model, "model_points", lambda folder: (points, {(7, 0.1): 90e-9, (0, 1.1): 80e-9}))


@pytest.mark.parametrize("errors", [{(7, 0.1): 0.6, (0, 1.1): -0.3}, {(7, 0.1): 0.3, (0, 1.1): -0.6}])
def test_tuning_command_prints_coverage_and_model_error(monkeypatch, tmp_path, capsys, errors):
    fake_corner(monkeypatch, tmp_path, errors)
    tuning.main(tuning_command()[2:])
    found = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(found["low_ghz"]) == pytest.approx(2.38)
    assert float(found["high_ghz"]) == pytest.approx(2.9)

    # adjacent bands overlap by 0.04 of their 0.1 GHz range
    assert float(found["overlap_pct"]) == pytest.approx(40, abs=0.01)
    assert float(found["model_error_pct"]) == pytest.approx(0.6, rel=1e-3)
    assert float(found["error_c0_hi_pct"]) == pytest.approx(errors[0, 1.1], rel=1e-3)
    assert float(found["model_startup_c7_lo_ns"]) == pytest.approx(90)
    assert (tmp_path / "model_comparison.csv").is_file()


def test_tuning_command_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(ModelError):
        tuning.main(tuning_command()[2:])
    with pytest.raises(SystemExit):
        tuning.main(["--low", "17e-9"])


def test_printed_needs_exactly_one_line():
    assert model.printed("a = 1\nb = 2.5\n", "b") == 2.5
    with pytest.raises(ModelError):
        model.printed("a = 1\n", "b")
    with pytest.raises(ModelError):
        model.printed("b = 1\nb = 2\n", "b")
    with pytest.raises(ValueError):
        model.printed("b = garbled\n", "b")


def test_environment_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(ModelError):
        model.environment()


def test_ngspice_error_fails_the_run(tmp_path):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed")
    deck = tmp_path / "broken.sp"
    deck.write_text("broken deck\nr1 a 0 1k\nx1 a 0 no_such_cell\n.control\nop\n.endc\n.end\n")
    with pytest.raises(ModelError):
        model.ngspice(deck, [])


def test_failed_block_run_ends_the_tuning_deck(monkeypatch, tmp_path):
    # A block run that fails must not leave the tuning deck running behind the bench
    fake_corner(monkeypatch, tmp_path, {})
    sleeper = subprocess.Popen(["sleep", "60"])
    monkeypatch.setattr(model, "start_transistor_points", lambda folder, header, netlist: (tmp_path / "tuning.sp", sleeper))

    def failing(*arguments):
        raise ModelError("start-up block run failed")

    monkeypatch.setattr(model, "characterise", failing)
    with pytest.raises(ModelError):
        tuning.main(tuning_command()[2:])
    assert sleeper.poll() is not None


def test_ngspice_missing_output_fails_the_run(tmp_path):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed")
    deck = tmp_path / "quiet.sp"
    deck.write_text("quiet deck\nr1 a 0 1k\nv1 a 0 1\n.control\nop\n.endc\n.end\n")
    model.ngspice(deck, [])
    with pytest.raises(ModelError):
        model.ngspice(deck, ["quiet.raw"])


# MODEL IN ICARUS

def test_testbench_passes():
    if not ICARUS:
        pytest.fail("Icarus Verilog is not installed")
    result = subprocess.run(["make", "-s", "model_tb"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "gantank_tb: PASS" in result.stdout
    assert result.stdout.count("gantank: input out of range or unknown") == 7


def test_model_points_with_plan_values(tmp_path):
    if not ICARUS:
        pytest.fail("Icarus Verilog is not installed")
    model.write_parameters(tmp_path, {"INDUCTANCE": 4e-9}, 1.2, 27.0)
    points, startups = model.model_points(tmp_path)
    assert len(points) == 8 * (model.TUNE_STEPS + 1)

    # the plan's release delay is 60 ns, and code 7 starts more slowly than code 0
    assert 60e-9 < startups[0, 1.1] < startups[7, 0.1] < 90e-9
    for code in range(8):
        assert points[code, 0.1][0] < points[code, 0.6][0] < points[code, 1.1][0]
    for code in range(7):
        assert points[code + 1, 0.6][0] < points[code, 0.6][0]

    # the quadrature lock sits above the tank's own resonance
    assert all(values[0] > values[1] for values in points.values())


def test_model_points_fail_when_the_model_never_starts(tmp_path):
    if not ICARUS:
        pytest.fail("Icarus Verilog is not installed")
    model.write_parameters(tmp_path, {"GROWTH_RATE": 1e3}, 1.2, 27.0)
    with pytest.raises(subprocess.CalledProcessError):
        model.model_points(tmp_path)
