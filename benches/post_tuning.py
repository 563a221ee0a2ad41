import argparse
import sys

import measure

CODES = range(8)


def band_ends(folder, code, windows):
    waves = measure.read_raw(folder / f"tuning_c{code}.raw")
    time = measure.vector(waves, "time")
    signal = measure.differential(waves, "v(outip)", "v(outin)")
    return tuple(measure.frequency(time, signal, start, stop) for start, stop in windows)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--low", nargs=2, type=float, required=True, metavar=("FROM", "TO"), help="vtune 0.1 V window, seconds")
    parser.add_argument("--high", nargs=2, type=float, required=True, metavar=("FROM", "TO"), help="vtune 1.1 V window, seconds")
    arguments = parser.parse_args()

    folder = measure.run_folder()
    bands = [band_ends(folder, code, (arguments.low, arguments.high)) for code in CODES]
    overlap = measure.least_overlap_pct(bands)

    lines = []
    for code, (low, high) in zip(CODES, bands):
        lines += [f"freq_c{code}_lo_ghz = {low / 1e9:.6g}", f"freq_c{code}_hi_ghz = {high / 1e9:.6g}"]
    lines += [f"low_ghz = {min(min(band) for band in bands) / 1e9:.6g}",
              f"high_ghz = {max(max(band) for band in bands) / 1e9:.6g}",
              f"overlap_pct = {overlap:.6g}"]
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError) as error:
        sys.exit(f"post_tuning: {error}")
