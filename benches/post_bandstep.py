import argparse
import sys

import measure
from post_startup import pair


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--steps", type=float, nargs="+", required=True, help="times of the band code steps, seconds")
    parser.add_argument("--out-i", type=pair, default=["v(outip)", "v(outin)"])
    parser.add_argument("--out-q", type=pair, default=["v(outqp)", "v(outqn)"])
    parser.add_argument("--cycles", type=int, default=8, help="periods in each frequency reading")
    parser.add_argument("--tolerance", type=float, default=1e-3, help="settling band, as a share of the final frequency")
    parser.add_argument("--steady", type=float, default=20e-9, help="window before each step and at the end of each segment, seconds")
    arguments = parser.parse_args()

    waves = measure.read_raw(measure.run_folder() / "bandstep.raw")
    time = measure.vector(waves, "time")
    signal_i = measure.differential(waves, *arguments.out_i)
    signal_q = measure.differential(waves, *arguments.out_q)
    ends = [*arguments.steps[1:], time[-1]]
    if sorted(arguments.steps) != arguments.steps or arguments.steps[0] - arguments.steady < time[0] or ends[-1] <= arguments.steps[-1]:
        raise measure.MeasureError("steps must rise, each with its steady window inside the run")

    lines = []
    for number, (step, end) in enumerate(zip(arguments.steps, ends), 1):
        before = step - arguments.steady
        times, frequencies = measure.cycle_frequency(time, signal_i, step, end, arguments.cycles)
        settled = measure.settling_time(times, frequencies, arguments.tolerance)

        # A reading that settles only in the last fifth of the segment may still be drifting
        if settled > end - 0.2 * (end - step):
            raise measure.MeasureError(f"step {number}: the frequency does not settle within {arguments.tolerance:.1%} before {end * 1e9:.4g} ns")
        lines += [f"freq_before_ghz = {measure.frequency(time, signal_i, before, step) / 1e9:.6g}",
                  f"freq_after_ghz = {measure.frequency(time, signal_i, end - arguments.steady, end) / 1e9:.6g}",
                  f"settle_ns = {(settled - step) * 1e9:.6g}",
                  f"envelope_before_mv = {measure.least_envelope(time, [signal_i, signal_q], before, step) * 1e3:.6g}",
                  f"least_envelope_mv = {measure.least_envelope(time, [signal_i, signal_q], step, end) * 1e3:.6g}",
                  f"q_lag_deg = {measure.q_lag_deg(time, signal_i, signal_q, end - arguments.steady, end):.6g}",
                  f"step{number}: band code step at {step * 1e9:.4g} ns, judged up to {end * 1e9:.4g} ns"]
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError) as error:
        sys.exit(f"post_bandstep: {error}")
