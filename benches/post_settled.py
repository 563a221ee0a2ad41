import argparse
import sys

import measure
from post_startup import pair


def end_rise_pct(time, signal, share):
    """Mean cycle peak over the last half of the closing share of the run, over that of the half before, less 1, in percent."""
    times, peaks = measure.envelope(time, signal)
    start = time[-1] - share * (time[-1] - time[0])
    middle = time[-1] - share / 2 * (time[-1] - time[0])
    first, second = peaks[(times >= start) & (times < middle)], peaks[times >= middle]
    if len(first) < 2 or len(second) < 2:
        raise measure.MeasureError(f"fewer than two cycles in a half of the last {share:.0%} of the run")
    return (second.mean() / first.mean() - 1) * 100


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("raw", nargs="+", help="raw files in $SIGNOFF_DIR")
    parser.add_argument("--tank-i", type=pair, default=["v(xdut.ip)", "v(xdut.in)"])
    parser.add_argument("--tank-q", type=pair, default=["v(xdut.qp)", "v(xdut.qn)"])
    parser.add_argument("--share", type=float, default=0.2, help="closing share of the run, in which the startup bench takes its final figures")
    arguments = parser.parse_args()

    folder = measure.run_folder()
    lines = []
    for name in arguments.raw:
        waves = measure.read_raw(folder / name)
        time = measure.vector(waves, "time")
        rises = [end_rise_pct(time, measure.differential(waves, *tank), arguments.share) for tank in (arguments.tank_i, arguments.tank_q)]
        lines += [f"end_rise_pct = {max(rises, key=abs):.4g}", f"{name}: envelope rise over the last {arguments.share:.0%} of the run"]
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError) as error:
        sys.exit(f"post_settled: {error}")
