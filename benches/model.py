import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

import measure
import post_tuning

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CELLS = ("gantank_core", "gantank_bias", "gantank_buffer", "gantank_twof")
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

# BLOCK RUN SETTINGS
TUNE_POINTS = (0.1, 0.35, 0.6, 0.85, 1.1)     # the model's varactor grid
MIDDLE_TUNE = 0.6
BIT_CODES = (1, 2, 4)
DRIVE_FREQUENCY = 2.6e9
DRIVE_STOP = 1.3e-9
DRIVE_STEP = 2e-12
DRIVE_CYCLES = (1, 3)                         # measured after the drive has settled
AMPLITUDE_STEP = 1.25
SUPPLY_STEP = 0.06
TEMPERATURE_STEP = 20.0
BIAS_SAMPLES = (145e-9, 195e-9)               # band2 low, then high
STARTUP_WINDOW = (155e-9, 175e-9)            # steady, for the reference frequency
STANDBY = (175e-9, 185e-9)                   # sb high, then the restart
TUNE_STEPS = 20                               # model points 0.05 V apart

NGSPICE_FAILURES = re.compile(r"^\s*error|timestep too small|simulation\(s\) aborted|doAnalyses", re.IGNORECASE | re.MULTILINE)


class ModelError(RuntimeError):
    pass


# RUNNING THE SIMULATORS

def environment():
    try:
        return {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in ("dir", "header", "netlist", "corner", "vdd", "temp")}
    except KeyError as missing:
        raise ModelError(f"{missing.args[0]} is not set; run the bench through signoff") from None


def kit_folder(header):
    for line in Path(header).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".lib" and "libs.tech" in words[1]:
            return Path(words[1].split("libs.tech")[0])
    raise ModelError(f"{header}: no kit model library to find the kit by")


def write_spiceinit(folder, kit):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {kit / 'libs.tech' / 'ngspice' / 'osdi' / name}" for name in OSDI]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def write_top(folder):
    """The top level with the listed blocks' own files left out, since their cells come from the signoff netlist."""
    lines = []
    for line in (ROOT / "netlist" / "gantank.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            path = ROOT / "netlist" / words[1]
            if path.stem in CELLS:
                continue
            line = f".include {path}"
        lines.append(line)
    (folder / "top.spice").write_text("\n".join(lines) + "\n")


def deck(name, folder, header, netlist, control=""):
    """A bench deck with the corner's header and netlist after its title, and $ROOT filled in."""
    title, _, body = (BENCHES / name).read_text().partition("\n")
    body = body.replace("$ROOT", str(ROOT))
    if control:
        body = body.replace("\n.end\n", f"\n{control}\n.end\n")
    path = folder / name
    path.write_text(f"{title}\n.include {header}\n.include {netlist}\n{body}")
    return path


def start_ngspice(path):
    """ngspice on a deck in the background, its output to the deck's log."""
    with open(path.with_suffix(".log"), "w") as stream:
        return subprocess.Popen(["ngspice", "-b", path.name], cwd=path.parent, stdout=stream, stderr=subprocess.STDOUT)


def finish_ngspice(path, process, outputs):
    """Waits for a run and fails on its exit code, an error in its log or an output it did not write."""
    returncode = process.wait()
    log = path.with_suffix(".log")
    text = log.read_text(errors="replace")
    failure = NGSPICE_FAILURES.search(text)
    if returncode or failure:
        raise ModelError(f"{path.name} failed ({failure.group(0).strip() if failure else f'exit {returncode}'}); see {log}")
    missing = [name for name in outputs if not (path.parent / name).is_file()]
    if missing:
        raise ModelError(f"{path.name} wrote no {', '.join(missing)}; see {log}")
    return text


def ngspice(path, outputs):
    return finish_ngspice(path, start_ngspice(path), outputs)


def printed(text, name):
    found = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise ModelError(f"{len(found)} lines '{name} = ...' in the log, one expected")
    return float(found[0])


# INDUCTOR

def inductor(folder, header, netlist):
    text = ngspice(deck("model_inductor.sp", folder, header, netlist), [])
    low = complex(printed(text, "inductor_low_g"), printed(text, "inductor_low_b"))
    high = complex(printed(text, "inductor_high_g"), printed(text, "inductor_high_b"))
    return inductor_parameters(low, 2 * math.pi * 100e6, high, 2 * math.pi * 2.6e9)


def inductor_parameters(low, omega_low, high, omega_high):
    """Series L and R from the admittance at a low frequency, winding capacitance from the high one."""
    impedance = 1 / low
    resistance, inductance = impedance.real, impedance.imag / omega_low
    if resistance <= 0 or inductance <= 0:
        raise ModelError(f"inductor reads {resistance:.4g} ohm and {inductance:.4g} H")
    winding = (high - 1 / complex(resistance, omega_high * inductance)).imag / omega_high
    return {"INDUCTANCE": inductance, "INDUCTOR_RESISTANCE": resistance, "INDUCTOR_CAPACITANCE": winding}


# BIAS BLOCK

def bias(folder, header, netlist):
    ngspice(deck("model_bias.sp", folder, header, netlist), ["bias.raw"])
    waves = measure.read_raw(folder / "bias.raw")
    time = measure.vector(waves, "time")
    pd_fall = measure.falling_edge(time, measure.vector(waves, "v(pd)"), 0.0)
    release = measure.falling_edge(time, measure.vector(waves, "v(pre)"), pd_fall)
    tail = np.abs(measure.vector(waves, "i(vtaili)"))
    low, high = (float(np.interp(sample, time, tail)) for sample in BIAS_SAMPLES)
    if low <= 0:
        raise ModelError("the core tail carries no current once released")
    return {"RELEASE_DELAY": release - pd_fall, "TAIL_RATIO_BAND2": high / low}


# START-UP OF THE CORE

def startup(folder, header, netlist):
    ngspice(deck("model_startup.sp", folder, header, netlist), ["startup.raw"])
    waves = measure.read_raw(folder / "startup.raw")
    time = measure.vector(waves, "time")
    signal = measure.differential(waves, "v(ip)", "v(in)")
    pd_fall = measure.falling_edge(time, measure.vector(waves, "v(pd)"), 0.0)
    release = measure.falling_edge(time, measure.vector(waves, "v(pre)"), pd_fall)
    running = time <= STANDBY[0]
    times, peaks = measure.envelope(time[running], signal[running])
    final = measure.final_amplitude(times, peaks, time[running])
    # The tanks grow on the held boost, at some corners to a plateau below the final amplitude, and the
    # loop lifts them from there. The steepest stage is the one that the model's single growth keeps.
    rate, seed = measure.fastest_growth(times, peaks, release, final)

    # The restart grows on the loop's held state back to the same amplitude.
    sb_fall = measure.falling_edge(time, measure.vector(waves, "v(sb)"), STANDBY[0])
    times, peaks = measure.envelope(time, signal)
    restart = measure.level_time(times, peaks, sb_fall, 0.9 * final)
    return {"FINAL_AMPLITUDE": final, "REFERENCE_FREQUENCY": measure.frequency(time, signal, *STARTUP_WINDOW),
            "SEED_AMPLITUDE": seed, "GROWTH_RATE": rate, "RESTART_DELAY": restart - sb_fall}


# TANKS

def tank_configurations(amplitude, temperature):
    """Name, then code, vtune, supply step, drive amplitude and temperature of each driven pair of runs."""
    runs = [(f"tune{index}", 0, tune, 0.0, amplitude, None) for index, tune in enumerate(TUNE_POINTS)]
    runs += [(f"code{code}", code, MIDDLE_TUNE, 0.0, amplitude, None) for code in BIT_CODES]
    runs += [("amplitude", 0, MIDDLE_TUNE, 0.0, amplitude * AMPLITUDE_STEP, None),
             ("supply", 0, MIDDLE_TUNE, SUPPLY_STEP, amplitude, None),
             ("temperature", 0, MIDDLE_TUNE, 0.0, amplitude, temperature + TEMPERATURE_STEP)]
    return runs


def tank_control(configurations):
    # reset drops the saves, so each run saves and writes its own
    vectors = "v(ip) v(in) v(qp) v(qn) i(vip) i(vin) i(vqp) i(vqn)"
    lines = [".control"]
    for name, code, tune, supply_step, amplitude, temperature in configurations:
        # I leads Q in the healthy lock; the lead run holds Q ahead instead
        for sequence, phase in (("lag", -90), ("lead", 90)):
            lines += [f"alterparam code = {code}", f"alterparam tune = {tune}", f"alterparam supply_step = {supply_step}",
                      f"alterparam amplitude = {amplitude:.6g}", f"alterparam q_phase = {phase}", "reset", f"save {vectors}"]
            if temperature is not None:
                lines.append(f"option temp = {temperature:g}")
            lines += [f"tran {DRIVE_STEP:g} {DRIVE_STOP:g} 0 {DRIVE_STEP:g}", f"write tank_{name}_{sequence}.raw {vectors}"]
    return "\n".join(lines + [".endc"])


def tank_admittances(path, frequency):
    """Differential admittance of each tank at the drive frequency."""
    waves = measure.read_raw(path)
    time = measure.vector(waves, "time")
    start, stop = (cycles / frequency for cycles in DRIVE_CYCLES)
    result = {}
    for tank, plus, minus in (("i", "ip", "in"), ("q", "qp", "qn")):
        voltage = measure.differential(waves, f"v({plus})", f"v({minus})")

        # The source currents flow out of the circuit, so the current into it is their negative
        current = -measure.differential(waves, f"i(v{plus})", f"i(v{minus})") / 2
        result[tank] = measure.phasor(time, current, frequency, start, stop) / measure.phasor(time, voltage, frequency, start, stop)
    return result


def tank_figures(lag, lead, omega):
    """Tank capacitance without the coupling, and the coupling's transconductance and delay.

    The coupling current turns with Q, so holding Q ahead instead of behind reverses its part of each
    admittance while the tank's own part stays. Each tank's coupling is taken by its size alone, so the
    model assumes the healthy quadrature lock whatever the wiring.
    """
    tanks = sorted(lag)
    capacitance = np.mean([(lag[tank].imag + lead[tank].imag) / (2 * omega) for tank in tanks])
    susceptance = np.mean([abs(lead[tank].imag - lag[tank].imag) / 2 for tank in tanks])
    conductance = np.mean([abs(lead[tank].real - lag[tank].real) / 2 for tank in tanks])
    if susceptance <= 0:
        raise ModelError("the coupling adds no susceptance")
    return capacitance, math.hypot(susceptance, conductance), conductance / susceptance / omega


def tanks(folder, header, netlist, amplitude, temperature):
    configurations = tank_configurations(amplitude, temperature)
    (folder / "drive.spice").write_text(f".param drive_amplitude={amplitude:.6g} drive_frequency={DRIVE_FREQUENCY:g}\n")
    outputs = [f"tank_{run[0]}_{sequence}.raw" for run in configurations for sequence in ("lag", "lead")]
    ngspice(deck("model_tank.sp", folder, header, netlist, tank_control(configurations)), outputs)
    omega = 2 * math.pi * DRIVE_FREQUENCY
    figures = {}
    for run in configurations:
        name = run[0]
        admittances = [tank_admittances(folder / f"tank_{name}_{sequence}.raw", DRIVE_FREQUENCY) for sequence in ("lag", "lead")]
        figures[name] = tank_figures(*admittances, omega)
    return figures


def tank_parameters(figures, amplitude):
    capacitance = {name: values[0] for name, values in figures.items()}
    middle = capacitance[f"tune{TUNE_POINTS.index(MIDDLE_TUNE)}"]
    least = capacitance[f"tune{len(TUNE_POINTS) - 1}"]
    parameters = {"TANK_CAPACITANCE": least}
    for index in range(len(TUNE_POINTS)):
        parameters[f"VARACTOR_CAPACITANCE_{index}"] = capacitance[f"tune{index}"] - least
    for bit, code in enumerate(BIT_CODES):
        parameters[f"BIT{bit}_CAPACITANCE"] = capacitance[f"code{code}"] - middle
    parameters["SUPPLY_COEFFICIENT"] = (capacitance["supply"] - middle) / SUPPLY_STEP
    parameters["TEMPERATURE_COEFFICIENT"] = (capacitance["temperature"] - middle) / TEMPERATURE_STEP

    base, band2, larger = (figures[name] for name in (f"tune{TUNE_POINTS.index(MIDDLE_TUNE)}", "code4", "amplitude"))
    parameters["COUPLING_TRANSCONDUCTANCE"] = base[1]
    parameters["COUPLING_TRANSCONDUCTANCE_BAND2"] = band2[1]
    parameters["COUPLING_DELAY"] = (base[2] + band2[2]) / 2
    parameters["COUPLING_EXPONENT"] = -math.log(larger[1] / base[1]) / math.log(AMPLITUDE_STEP)
    parameters["DRIVE_AMPLITUDE"] = amplitude
    return parameters


# MODEL IN ICARUS

def write_parameters(folder, parameters, vdd, temperature):
    settings = ", \\\n  ".join(f".{name}({value:.9e})" for name, value in parameters.items())
    (folder / "gantank_parameters.svh").write_text(
        f"// written by benches/model.py from this corner's block runs\n"
        f"`define CORNER_VDD {vdd}\n`define CORNER_TEMPERATURE {temperature}\n"
        f"`define GANTANK_PARAMETERS \\\n  {settings}\n")


def model_points(folder):
    binary = folder / "model_points.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(binary), str(ROOT / "model" / "gantank.sv"),
                    str(BENCHES / "model_points.sv")], check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True)
    (folder / "model_points.log").write_text(result.stdout + result.stderr)
    if re.search(r"error|warning", result.stdout + result.stderr, re.IGNORECASE):
        raise ModelError("the model reported an error; see model_points.log")
    points, startups = {}, {}
    for line in result.stdout.splitlines():
        words = line.split()
        if words[:1] == ["point"]:
            code, tune, measured, computed, resonance, amplitude = words[1:]
            points[int(code), round(float(tune), 4)] = (float(measured), float(resonance), float(amplitude))
        elif words[:1] == ["startup"]:
            startups[int(words[1]), round(float(words[2]), 4)] = float(words[3])
    if len(points) != 8 * (TUNE_STEPS + 1) or len(startups) != 2:
        raise ModelError(f"the model gave {len(points)} points and {len(startups)} start-ups, {8 * (TUNE_STEPS + 1)} and 2 expected")
    return points, startups


# TRANSISTORS

def macro_deck(name, folder, header, netlist):
    """A bench deck of the whole macro, with the top level and the bench includes taken from the project."""
    write_top(folder)
    path = deck(name, folder, header, netlist)
    text = path.read_text().replace(".include ../netlist/gantank.spice", ".include top.spice")
    for include in ("fixture.spice", "pins.spice"):
        text = text.replace(f".include {include}", f".include {BENCHES / include}")
    path.write_text(text)
    return path


def start_transistor_points(folder, header, netlist):
    """The tuning deck, the whole circuit with the corner's netlist, started in the background."""
    path = macro_deck("tuning.sp", folder, header, netlist)
    return path, start_ngspice(path)


def transistor_points(folder, started, windows):
    """Both vtune ends of every band code once the tuning deck has ended."""
    path, process = started
    finish_ngspice(path, process, [f"tuning_c{code}.raw" for code in post_tuning.CODES])
    return {code: post_tuning.band_ends(folder, code, windows) for code in post_tuning.CODES}


# COMPARISON

def comparison(model, transistors):
    """Each point's two frequencies and signed error, and the worst error by size."""
    rows = []
    for code, ends in transistors.items():
        for end, tune, transistor in zip(("lo", "hi"), (TUNE_POINTS[0], TUNE_POINTS[-1]), ends):
            frequency = model[code, tune][0]
            rows.append((code, end, frequency, transistor, (frequency / transistor - 1) * 100))
    return rows, max(abs(row[4]) for row in rows)


UNITS = {  # printed scale and unit of each parameter
    "INDUCTANCE": (1e9, "nh"), "INDUCTOR_RESISTANCE": (1, "ohm"), "INDUCTOR_CAPACITANCE": (1e15, "ff"),
    "TANK_CAPACITANCE": (1e15, "ff"), "BIT0_CAPACITANCE": (1e15, "ff"), "BIT1_CAPACITANCE": (1e15, "ff"),
    "BIT2_CAPACITANCE": (1e15, "ff"), "SUPPLY_COEFFICIENT": (1e15, "ff_per_v"), "TEMPERATURE_COEFFICIENT": (1e15, "ff_per_k"),
    "CHARACTERISED_VDD": (1, "v"), "CHARACTERISED_TEMPERATURE": (1, "c"),
    "COUPLING_TRANSCONDUCTANCE": (1e3, "ms"), "COUPLING_TRANSCONDUCTANCE_BAND2": (1e3, "ms"), "COUPLING_DELAY": (1e12, "ps"),
    "COUPLING_EXPONENT": (1, "exponent"), "DRIVE_AMPLITUDE": (1e3, "mv"), "FINAL_AMPLITUDE": (1e3, "mv"),
    "REFERENCE_FREQUENCY": (1e-9, "ghz"), "TAIL_RATIO_BAND2": (1, "ratio"), "RELEASE_DELAY": (1e9, "ns"), "RESTART_DELAY": (1e9, "ns"),
    "SEED_AMPLITUDE": (1e3, "mv"), "GROWTH_RATE": (1e-9, "per_ns"),
    **{f"VARACTOR_CAPACITANCE_{index}": (1e15, "ff") for index in range(len(TUNE_POINTS))},
}


def report(parameters, model, rows, worst):
    lines = []
    for name, value in parameters.items():
        scale, unit = UNITS[name]
        lines.append(f"model_{name.lower()}_{unit} = {value * scale:.6g}")
    for code, end, frequency, transistor, error in rows:
        tune = TUNE_POINTS[0] if end == "lo" else TUNE_POINTS[-1]
        offset = (frequency / model[code, tune][1] - 1) * 100
        lines += [f"freq_c{code}_{end}_model_ghz = {frequency / 1e9:.6g}", f"freq_c{code}_{end}_transistor_ghz = {transistor / 1e9:.6g}",
                  f"error_c{code}_{end}_pct = {error:.4g}", f"coupling_offset_c{code}_{end}_pct = {offset:.4g}"]
    lines.append(f"model_error_pct = {worst:.4g}")
    return "\n".join(lines)


def write_tables(folder, parameters, model, rows):
    with open(folder / "model_parameters.csv", "w") as stream:
        stream.write("name,value\n" + "".join(f"{name},{value:.9e}\n" for name, value in parameters.items()))
    with open(folder / "model_points.csv", "w") as stream:
        stream.write("code,vtune,model_hz,resonance_hz,amplitude_v\n")
        stream.write("".join(f"{code},{tune},{values[0]:.9e},{values[1]:.9e},{values[2]:.6e}\n" for (code, tune), values in sorted(model.items())))
    with open(folder / "model_comparison.csv", "w") as stream:
        stream.write("code,end,model_hz,transistor_hz,error_pct\n")
        stream.write("".join(f"{code},{end},{model_hz:.9e},{transistor:.9e},{error:.6f}\n" for code, end, model_hz, transistor, error in rows))


def characterise(folder, header, netlist, vdd, temperature):
    """Every model parameter from this corner's block runs."""
    parameters = inductor(folder, header, netlist)
    parameters.update(bias(folder, header, netlist))
    parameters.update(startup(folder, header, netlist))
    parameters.update(tank_parameters(tanks(folder, header, netlist, parameters["FINAL_AMPLITUDE"], temperature),
                                      parameters["FINAL_AMPLITUDE"]))
    parameters.update({"CHARACTERISED_VDD": vdd, "CHARACTERISED_TEMPERATURE": temperature})
    return parameters
