import argparse
import sys

import numpy as np

import measure
from post_startup import pair


def span(text):
    try:
        start, stop = (float(word) for word in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not two times joined by a comma") from None
    if stop <= start:
        raise argparse.ArgumentTypeError(f"'{text}' ends before it starts")
    return start, stop


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--raw", default="pdpulse.raw", help="raw file in $SIGNOFF_DIR")
    parser.add_argument("--aborted", type=span, required=True, help="START,STOP in which the tanks must stay idle")
    parser.add_argument("--restart", type=span, action="append", required=True, help="FALL,END: pd or sb falls for good at FALL and stays low to END")
    parser.add_argument("--tank-i", type=pair, default=["v(xdut.ip)", "v(xdut.in)"])
    parser.add_argument("--tank-q", type=pair, default=["v(xdut.qp)", "v(xdut.qn)"])
    parser.add_argument("--out-i", type=pair, default=["v(outip)", "v(outin)"])
    parser.add_argument("--out-q", type=pair, default=["v(outqp)", "v(outqn)"])
    parser.add_argument("--pre", default="v(xdut.pre)", help="pre-charge command, whose fall is the release")
    parser.add_argument("--least-swing", type=float, default=0.1, help="output swing that counts as running, Vpp")
    arguments = parser.parse_args()

    waves = measure.read_raw(measure.run_folder() / arguments.raw)
    time = measure.vector(waves, "time")
    tanks = [measure.differential(waves, *arguments.tank_i), measure.differential(waves, *arguments.tank_q)]
    outputs = [measure.differential(waves, *arguments.out_i), measure.differential(waves, *arguments.out_q)]
    pre = measure.vector(waves, arguments.pre)

    start, stop = arguments.aborted
    inside = measure.window(time, start, stop)
    idle = max(np.max(np.abs(tank[inside])) for tank in tanks)
    lines = [f"idle_peak_mv = {idle * 1e3:.6g}", f"aborted: idle between {start * 1e9:.4g} and {stop * 1e9:.4g} ns"]

    for number, (fall, end) in enumerate(arguments.restart, 1):
        inside = measure.window(time, fall, end)
        part = time[inside]
        steady = end - 0.2 * (end - fall)

        # The envelope of tank noise alone would pass for a start-up, so a small final swing is no restart
        swing = measure.least_swing(part, [output[inside] for output in outputs], steady, end)
        if swing < arguments.least_swing:
            raise measure.MeasureError(f"restart {number}: {swing * 1e3:.3g} mVpp at the end, so the oscillator did not restart")
        released = measure.falling_edge(part, pre[inside], fall)
        reached, lag = measure.startup(part, tanks[0][inside], tanks[1][inside], fall)
        lines += [f"release_ns = {(released - fall) * 1e9:.6g}",
                  f"restart_ns = {(reached - fall) * 1e9:.6g}",
                  f"q_lag_start_deg = {lag:.6g}",
                  f"q_lag_deg = {measure.q_lag_deg(part, outputs[0][inside], outputs[1][inside], steady, end):.6g}",
                  f"swing_mvpp = {swing * 1e3:.6g}",
                  f"restart{number}: from {fall * 1e9:.4g} ns, judged up to {end * 1e9:.4g} ns"]
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError) as error:
        sys.exit(f"post_pdpulse: {error}")
