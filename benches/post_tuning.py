import sys

import measure

CODES = range(8)


def frequency(folder, name):
    waves = measure.read_raw(folder / name)
    time = measure.vector(waves, "time")
    signal = measure.differential(waves, "v(outip)", "v(outin)")
    return measure.frequency(time, signal, time[-1] - 20e-9, time[-1])


def main():
    folder = measure.run_folder()
    bands = [(frequency(folder, f"tuning_c{code}_lo.raw"), frequency(folder, f"tuning_c{code}_hi.raw")) for code in CODES]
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
