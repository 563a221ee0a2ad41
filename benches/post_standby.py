import argparse
import sys

import measure


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("raw", help="raw file in $SIGNOFF_DIR")
    parser.add_argument("--sb-fall", type=float, required=True, help="time at which sb falls, seconds")
    parser.add_argument("--stress-from", type=float, required=True,
                        help="start of the device voltage window, seconds; the deck's own start from full boost comes before it")
    parser.add_argument("--within", default="xdut.", help="stress only devices under this instance path")
    arguments = parser.parse_args()

    folder = measure.run_folder()
    devices = measure.devices_under(folder / "run.sp", arguments.within)
    waves = measure.read_raw(folder / arguments.raw)
    time = measure.vector(waves, "time")
    tank_i = measure.differential(waves, "v(xdut.ip)", "v(xdut.in)")
    tank_q = measure.differential(waves, "v(xdut.qp)", "v(xdut.qn)")
    reached, lag = measure.startup(time, tank_i, tank_q, arguments.sb_fall)
    inside = measure.window(time, arguments.stress_from, time[-1])
    stress, device, terminals = measure.stress_v({name: values[inside] for name, values in waves.items()}, devices)
    print(f"restart_ns = {(reached - arguments.sb_fall) * 1e9:.6g}")
    print(f"q_lag_restart_deg = {lag:.6g}")
    print(f"stress_v = {stress:.6g}")
    print(f"{arguments.raw}: worst device {device}, terminals {terminals}, {stress:.4f} V")


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError) as error:
        sys.exit(f"post_standby: {error}")
