import argparse
import sys

import measure
import post_loop
from post_startup import pair


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("raw", help="raw file in $SIGNOFF_DIR with the tank nodes and the boost control")
    parser.add_argument("--steps", type=float, nargs="+", required=True, help="times at which the tank loss steps, seconds")
    parser.add_argument("--tank", type=pair, default=["v(xdut.ip)", "v(xdut.in)"])
    parser.add_argument("--control", default="v(xdut.xbias.boost_gate)", help="gate of the boost legs")
    parser.add_argument("--span", type=float, default=5e-9, help="averaging window before each step and before the next, seconds")
    parser.add_argument("--tolerance", type=float, default=0.02, help="settling band, share of the final envelope")
    arguments = parser.parse_args()

    waves = measure.read_raw(measure.run_folder() / arguments.raw)
    time = measure.vector(waves, "time")
    times, peaks = measure.envelope(time, measure.differential(waves, *arguments.tank))
    control = measure.vector(waves, arguments.control)
    steps = sorted(arguments.steps)
    if steps[0] - arguments.span < time[0] or steps[-1] >= time[-1]:
        raise measure.MeasureError("a step lies outside the run or too close to its start")

    lines = []
    for number, (start, stop) in enumerate(zip(steps, steps[1:] + [float(time[-1])]), 1):
        inside = (times >= start) & (times <= stop)
        final = post_loop.window_mean(times, peaks, stop - arguments.span, stop)
        settled = post_loop.settled_after(times[inside], peaks[inside], start, final, arguments.tolerance)
        deviation = max(abs(peaks[inside] - final)) / final * 100
        initial_control = post_loop.window_mean(time, control, start - arguments.span, start)
        final_control = post_loop.window_mean(time, control, stop - arguments.span, stop)
        overshoot = post_loop.overshoot_pct(time, control, start, stop, initial_control, final_control)
        lines += [f"loop_settle_ns = {(settled - start) * 1e9:.6g}",
                  f"loop_overshoot_pct = {overshoot:.6g}",
                  f"envelope_deviation_pct = {deviation:.6g}",
                  f"final_envelope_mv = {final * 1e3:.6g}",
                  f"step{number}: tank loss step at {start * 1e9:g} ns, boost gate {initial_control:.4f} V to {final_control:.4f} V"]
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError) as error:
        sys.exit(f"post_loop_stability: {error}")
