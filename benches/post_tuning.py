import argparse
import sys

import measure

CODES = range(8)


def band_ends(folder, code, windows):
    waves = measure.read_raw(folder / f"tuning_c{code}.raw")
    time = measure.vector(waves, "time")
    signal = measure.differential(waves, "v(outip)", "v(outin)")
    return tuple(measure.frequency(time, signal, start, stop) for start, stop in windows)


def coverage_lines(bands):
    """Each code's two frequencies, the band edges and the least overlap of adjacent bands."""
    overlap = measure.least_overlap_pct(bands)
    lines = []
    for code, (low, high) in zip(CODES, bands):
        lines += [f"freq_c{code}_lo_ghz = {low / 1e9:.6g}", f"freq_c{code}_hi_ghz = {high / 1e9:.6g}"]
    lines += [f"low_ghz = {min(min(band) for band in bands) / 1e9:.6g}",
              f"high_ghz = {max(max(band) for band in bands) / 1e9:.6g}",
              f"overlap_pct = {overlap:.6g}"]
    return lines


def window_arguments(parser):
    parser.add_argument("--low", nargs=2, type=float, required=True, metavar=("FROM", "TO"), help="vtune 0.1 V window, seconds")
    parser.add_argument("--high", nargs=2, type=float, required=True, metavar=("FROM", "TO"), help="vtune 1.1 V window, seconds")
    return parser


def main():
    arguments = window_arguments(argparse.ArgumentParser()).parse_args()

    folder = measure.run_folder()
    bands = [band_ends(folder, code, (arguments.low, arguments.high)) for code in CODES]
    print("\n".join(coverage_lines(bands)))


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError) as error:
        sys.exit(f"post_tuning: {error}")
