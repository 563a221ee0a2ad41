import argparse
import sys

import measure


def edge(folder, code, start, stop):
    waves = measure.read_raw(folder / f"tuning_c{code}.raw")
    time = measure.vector(waves, "time")
    if time[-1] < stop - 1e-12:
        raise measure.MeasureError(f"tuning_c{code}.raw ends at {time[-1]:.4g} s, before its window ends at {stop:.4g} s")
    return measure.frequency(time, measure.differential(waves, "v(outip)", "v(outin)"), start, stop)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--low", nargs=2, type=float, required=True, metavar=("FROM", "TO"), help="code 7 at vtune 0.1 V, seconds")
    parser.add_argument("--high", nargs=2, type=float, required=True, metavar=("FROM", "TO"), help="code 0 at vtune 1.1 V, seconds")
    arguments = parser.parse_args()

    folder = measure.run_folder()
    low = edge(folder, 7, *arguments.low)
    high = edge(folder, 0, *arguments.high)
    print(f"freq_ghz = {low / 1e9:.6g}\ntuning_c7.raw: code 7, vtune 0.1 V")
    print(f"freq_ghz = {high / 1e9:.6g}\ntuning_c0.raw: code 0, vtune 1.1 V")


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError) as error:
        sys.exit(f"post_bandedges: {error}")
