import re
import shlex
import subprocess
import sys
import tomllib
from pathlib import Path

import measure
import model

CODE, TUNE = 3, 0.6
CONDITIONS = {  # vdd and temperature, None for the corner's own
    "nominal": (None, None),
    "vdd_1v08": (1.08, None),
    "vdd_1v32": (1.32, None),
    "temp_cold": (None, -40.0),
    "temp_hot": (None, 95.0),
}


def quadrature_window(config=model.ROOT / "signoff" / "gantank.toml"):
    """The frequency window of the quadrature bench, from its post line in the sign-off configuration."""
    benches = tomllib.loads(Path(config).read_text()).get("bench", [])
    words = shlex.split(next((bench.get("post", "") for bench in benches if bench.get("name") == "quadrature"), ""))
    try:
        return float(words[words.index("--from") + 1]), float(words[words.index("--to") + 1])
    except (ValueError, IndexError):
        raise model.ModelError(f"{config}: no quadrature bench with --from and --to in its post line") from None


def moved_header(text, vdd, temperature):
    """The corner's header with its supply and temperature replaced, and its models kept."""
    text, supplies = re.subn(r"(?m)^\.param vdd=\S+$", f".param vdd={vdd:g}", text)
    text, temperatures = re.subn(r"(?m)^\.temp \S+$", f".temp {temperature:g}", text)
    if supplies != 1 or temperatures != 1:
        raise model.ModelError(f"the header sets vdd {supplies} times and the temperature {temperatures} times, once each expected")
    return text


def transistor_frequency(folder, header, netlist, window):
    model.write_spiceinit(folder, model.kit_folder(header))
    path = model.macro_deck("quadrature.sp", folder, header, netlist)
    model.ngspice(path, ["quadrature.raw"])
    waves = measure.read_raw(folder / "quadrature.raw")
    time = measure.vector(waves, "time")
    return measure.frequency(time, measure.differential(waves, "v(outip)", "v(outin)"), *window)


def model_frequency(folder, parameters, vdd, temperature):
    model.write_parameters(folder, parameters, vdd, temperature)
    points, _ = model.model_points(folder)
    return points[CODE, TUNE][0]


def errors(frequencies):
    """Each condition's model error, and the error of its shift from the nominal condition, both in percent."""
    model_nominal, transistor_nominal = frequencies["nominal"]
    rows = {}
    for name, (model_hz, transistor_hz) in frequencies.items():
        error = (model_hz / transistor_hz - 1) * 100
        shift = (model_hz / model_nominal - transistor_hz / transistor_nominal) * 100
        rows[name] = (model_hz, transistor_hz, error, shift)
    return rows


def main():
    settings = model.environment()
    folder, header, netlist = Path(settings["dir"]), settings["header"], settings["netlist"]
    vdd, temperature = float(settings["vdd"]), float(settings["temp"])
    folder.mkdir(parents=True, exist_ok=True)
    model.write_spiceinit(folder, model.kit_folder(header))

    parameters = model.characterise(folder, header, netlist, vdd, temperature)

    window = quadrature_window()
    header_text = Path(header).read_text()
    conditions = {name: (vdd if supply is None else supply, temperature if celsius is None else celsius)
                  for name, (supply, celsius) in CONDITIONS.items()}
    frequencies = {}
    for name, (supply, celsius) in conditions.items():
        place = folder / name
        place.mkdir(exist_ok=True)
        (place / "header.spice").write_text(moved_header(header_text, supply, celsius))
        frequencies[name] = (model_frequency(place, parameters, supply, celsius),
                             transistor_frequency(place, str(place / "header.spice"), netlist, window))

    lines = []
    for name, (model_hz, transistor_hz, error, shift) in errors(frequencies).items():
        supply, celsius = conditions[name]
        lines += [f"model_ghz = {model_hz / 1e9:.6g}", f"transistor_ghz = {transistor_hz / 1e9:.6g}", f"error_pct = {error:.4g}",
                  f"shift_error_pct = {shift:.4g}", f"{name}: vdd {supply:g} V, {celsius:g} C, code {CODE}, vtune {TUNE} V"]
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except (model.ModelError, measure.MeasureError, OSError) as error:
        sys.exit(f"model_terms: {error}")
    except subprocess.CalledProcessError as error:
        sys.exit(f"model_terms: {error} {error.stderr or ''}".strip())
