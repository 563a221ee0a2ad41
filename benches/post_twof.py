import argparse
import sys

import measure


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("raw", nargs="+", help="raw files in $SIGNOFF_DIR")
    parser.add_argument("--off", nargs=2, type=float, required=True, metavar=("START", "STOP"), help="window with en2f low, seconds")
    parser.add_argument("--on", nargs=2, type=float, required=True, metavar=("START", "STOP"), help="window with en2f high, seconds")
    arguments = parser.parse_args()

    lines = []
    for name in arguments.raw:
        waves = measure.read_raw(measure.run_folder() / name)
        time = measure.vector(waves, "time")
        signal_i = measure.differential(waves, "v(outip)", "v(outin)")
        signal_q = measure.differential(waves, "v(outqp)", "v(outqn)")
        second = measure.differential(waves, "v(out2p)", "v(out2n)")

        lag_off = measure.q_lag_deg(time, signal_i, signal_q, *arguments.off)
        lag_on = measure.q_lag_deg(time, signal_i, signal_q, *arguments.on)
        lines += [f"twof_swing_mvpp = {measure.least_swing(time, [second], *arguments.on) * 1e3:.6g}",
                  f"q_lag_twof_deg = {lag_on:.6g}",
                  f"twof_lag_shift_deg = {abs(lag_on - lag_off):.6g}"]

        # An output that never crosses zero has no frequency. Its ratio is left out, so that row reads as not
        # measured, while its swing is still judged.
        try:
            ratio = measure.frequency(time, second, *arguments.on) / measure.frequency(time, signal_i, *arguments.on)
            lines.append(f"twof_ratio = {ratio:.7g}")
        except measure.MeasureError as error:
            lines.append(f"{name}: no ratio, {error}")
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError) as error:
        sys.exit(f"post_twof: {error}")
