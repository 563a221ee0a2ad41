import argparse
import sys

import numpy as np

import measure

CODES = range(8)
STEADY = 1e-6       # V, most change between two samples of a held source
MATCH = 1e-3        # V, between a level and the voltage sought


def numbers(text):
    try:
        return [float(word) for word in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not numbers joined by commas") from None


def plateaus(time, tune, supply):
    """Each run of samples over which both sources hold still, as (start, stop, vtune, vdd)."""
    still = (np.abs(np.diff(tune)) <= STEADY) & (np.abs(np.diff(supply)) <= STEADY)
    edges = np.diff(np.concatenate([[0], still.astype(int), [0]]))
    starts, stops = np.nonzero(edges == 1)[0], np.nonzero(edges == -1)[0]
    return [(time[start], time[stop], tune[start], supply[start]) for start, stop in zip(starts, stops)]


def levels(time, signal, tune, supply, window, settle, start):
    """Frequency over the last window of every plateau long enough to settle first, as (vtune, vdd, Hz, drift in Hz).

    The drift is the second half of the window less the first, for judging the settling.
    """
    found = []
    for begin, end, level_tune, level_supply in plateaus(time, tune, supply):
        if end - begin < window + settle - 1e-12:
            continue
        if end - window < start - 1e-12:
            raise measure.MeasureError(f"the window at vtune {level_tune:.4g} V begins at {end - window:.4g} s, before {start:.4g} s")
        middle = end - window / 2
        drift = measure.frequency(time, signal, middle, end) - measure.frequency(time, signal, end - window, middle)
        found.append((level_tune, level_supply, measure.frequency(time, signal, end - window, end), drift))
    if not found:
        raise measure.MeasureError("no level is held long enough to be measured")
    return found


def at(found, tune, supply):
    hits = [frequency for level_tune, level_supply, frequency, _ in found
            if abs(level_tune - tune) < MATCH and abs(level_supply - supply) < MATCH]
    if len(hits) != 1:
        raise measure.MeasureError(f"{len(hits)} levels at vtune {tune:.4g} V and vdd {supply:.4g} V, one expected")
    return hits[0]


def gains(found, points, delta, supply):
    """Tuning gain in MHz/V at each point, by the central difference over 2 delta."""
    return [(at(found, point + delta, supply) - at(found, point - delta, supply)) / (2 * delta) / 1e6 for point in points]


def pushing(found, tune, supply, step):
    """Frequency change with vdd in MHz/V at fixed vtune, by the central difference over 2 step."""
    return (at(found, tune, supply + step) - at(found, tune, supply - step)) / (2 * step) / 1e6


def spread(values):
    if min(values) <= 0:
        raise measure.MeasureError(f"gains {', '.join(f'{value:.4g}' for value in values)} MHz/V: one is not positive, so they have no ratio")
    return max(values) / min(values)


def code_figures(path, arguments, push):
    waves = measure.read_raw(path)
    time = measure.vector(waves, "time")
    signal = measure.differential(waves, "v(outip)", "v(outin)")
    tune, supply = measure.vector(waves, "v(vtune)"), measure.vector(waves, "v(vdd)")
    found = levels(time, signal, tune, supply, arguments.window, arguments.settle, arguments.start)
    nominal = supply[0]
    local = gains(found, arguments.points, arguments.delta, nominal)
    lines = [f"gain_{round(point * 1000)}mv_mhz_per_v = {gain:.6g}" for point, gain in zip(arguments.points, local)]
    lines.append(f"gain_ratio = {spread(local):.6g}")
    if push:
        middle = local[arguments.points.index(arguments.push_tune)]
        supply_gain = pushing(found, arguments.push_tune, nominal, arguments.supply_step)
        lines += [f"pushing_mhz_per_v = {supply_gain:.6g}", f"pushing_share = {abs(supply_gain) / middle:.6g}"]
    lines.append(f"drift_mhz = {max(abs(level[3]) for level in found) / 1e6:.4g}")
    return lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--points", type=numbers, required=True, help="vtune points of the gains, volts, with commas")
    parser.add_argument("--delta", type=float, required=True, help="vtune step either side of each point, volts")
    parser.add_argument("--supply-step", type=float, required=True, help="vdd step either side of the corner's, volts")
    parser.add_argument("--push-tune", type=float, required=True, help="vtune of the pushing levels, one of the points")
    parser.add_argument("--push-codes", type=numbers, required=True, help="codes that run the pushing levels")
    parser.add_argument("--start", type=float, required=True, help="earliest window start, once the cores have grown, seconds")
    parser.add_argument("--window", type=float, required=True, help="measured time at the end of each level, seconds")
    parser.add_argument("--settle", type=float, required=True, help="least time from a level's start to its window, seconds")
    arguments = parser.parse_args()
    if arguments.push_tune not in arguments.points or arguments.delta <= 0 or arguments.supply_step <= 0:
        raise measure.MeasureError("--push-tune must be one of --points, and both steps positive")

    folder = measure.run_folder()
    lines = []
    for code in CODES:
        name = f"tuninggain_c{code}.raw"
        lines += code_figures(folder / name, arguments, code in arguments.push_codes)
        lines.append(f"{name}: code {code}")
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError) as error:
        sys.exit(f"post_tuninggain: {error}")
