import argparse
import subprocess
import sys
from pathlib import Path

import measure
import model
import post_tuning


def main(argv=None):
    arguments = post_tuning.window_arguments(argparse.ArgumentParser()).parse_args(argv)
    settings = model.environment()
    folder, header, netlist = Path(settings["dir"]), settings["header"], settings["netlist"]
    vdd, temperature = float(settings["vdd"]), float(settings["temp"])
    folder.mkdir(parents=True, exist_ok=True)
    model.write_spiceinit(folder, model.kit_folder(header))

    # One run of the tuning deck gives the coverage rows and the points the model is held to. It runs
    # beside the block runs, so that the bench's wall time stays well inside signoff's limit for a run.
    started = model.start_transistor_points(folder, header, netlist)
    try:
        parameters = model.characterise(folder, header, netlist, vdd, temperature)
    except BaseException:
        started[1].kill()
        started[1].wait()
        raise
    transistors = model.transistor_points(folder, started, (arguments.low, arguments.high))
    coverage = post_tuning.coverage_lines([transistors[code] for code in post_tuning.CODES])

    model.write_parameters(folder, parameters, vdd, temperature)
    points, startups = model.model_points(folder)
    rows, worst = model.comparison(points, transistors)
    model.write_tables(folder, parameters, points, rows)

    print("\n".join(coverage))
    print(model.report(parameters, points, rows, worst))
    print("\n".join(f"model_startup_c{code}_{'lo' if tune == model.TUNE_POINTS[0] else 'hi'}_ns = {value * 1e9:.4g}"
                    for (code, tune), value in startups.items()))


if __name__ == "__main__":
    try:
        main()
    except (model.ModelError, measure.MeasureError, OSError, ValueError) as error:
        sys.exit(f"tuning: {error}")
    except subprocess.CalledProcessError as error:
        sys.exit(f"tuning: {error} {error.stderr or ''}".strip())
