import argparse
import sys

import measure


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--from", dest="start", type=float, help="window start in seconds (default: 40 ns before the end)")
    parser.add_argument("--to", dest="stop", type=float, help="window end in seconds (default: end of run)")
    arguments = parser.parse_args()

    waves = measure.read_raw(measure.run_folder() / "quadrature.raw")
    time = measure.vector(waves, "time")
    signal_i = measure.differential(waves, "v(outip)", "v(outin)")
    signal_q = measure.differential(waves, "v(outqp)", "v(outqn)")
    tank_i = measure.differential(waves, "v(xdut.ip)", "v(xdut.in)")
    tank_q = measure.differential(waves, "v(xdut.qp)", "v(xdut.qn)")
    stop = time[-1] if arguments.stop is None else arguments.stop
    start = stop - 40e-9 if arguments.start is None else arguments.start

    frequency = measure.frequency(time, signal_i, start, stop)
    lag = measure.q_lag_deg(time, signal_i, signal_q, start, stop)
    print(f"freq_ghz = {frequency / 1e9:.6g}")
    print(f"q_lag_deg = {lag:.6g}")
    print(f"tank_q_lag_deg = {measure.q_lag_deg(time, tank_i, tank_q, start, stop):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError) as error:
        sys.exit(f"post_quadrature: {error}")
