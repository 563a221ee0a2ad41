import argparse
import sys

import measure


def pair(text):
    names = text.split(",")
    if len(names) != 2:
        raise argparse.ArgumentTypeError(f"'{text}' is not two vector names joined by a comma")
    return names


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("raw", nargs="+", help="raw files in $SIGNOFF_DIR, each with every node voltage")
    parser.add_argument("--release-start", type=float, required=True, help="time at which pd falls, seconds")
    parser.add_argument("--tank-i", type=pair, default=["v(xdut.ip)", "v(xdut.in)"])
    parser.add_argument("--tank-q", type=pair, default=["v(xdut.qp)", "v(xdut.qn)"])
    parser.add_argument("--out-i", type=pair, default=["v(outip)", "v(outin)"])
    parser.add_argument("--out-q", type=pair, default=["v(outqp)", "v(outqn)"])
    parser.add_argument("--mirror", default="v(xdut.xbias.mirror)", help="tail mirror gate, for its settling time")
    parser.add_argument("--pre", default="v(xdut.pre)", help="pre-charge command; settling is judged up to its fall")
    parser.add_argument("--within", default="xdut.", help="stress only devices under this instance path")
    parser.add_argument("--trim", action="store_true",
                        help="then keep only the vectors read here and the device terminals in each raw file")
    arguments = parser.parse_args()

    folder = measure.run_folder()
    devices = measure.devices_under(folder / "run.sp", arguments.within)
    lines = []
    for name in arguments.raw:
        waves = measure.read_raw(folder / name)
        time = measure.vector(waves, "time")
        tank_i = measure.differential(waves, *arguments.tank_i)
        tank_q = measure.differential(waves, *arguments.tank_q)
        outputs = [measure.differential(waves, *arguments.out_i), measure.differential(waves, *arguments.out_q)]

        reached, lag = measure.startup(time, tank_i, tank_q, arguments.release_start)
        steady = time[-1] - 0.2 * (time[-1] - time[0])
        swing = measure.least_swing(time, outputs, steady, time[-1])
        frequency = measure.frequency(time, outputs[0], steady, time[-1])
        stress, device, terminals = measure.stress_v(waves, devices)
        released = measure.falling_edge(time, measure.vector(waves, arguments.pre), arguments.release_start)
        before = (time >= arguments.release_start) & (time <= released)
        settled = measure.settling_time(time[before], measure.vector(waves, arguments.mirror)[before])
        lines += [f"startup_ns = {(reached - arguments.release_start) * 1e9:.6g}",
                  f"q_lag_start_deg = {lag:.6g}",
                  f"swing_mvpp = {swing * 1e3:.6g}",
                  f"stress_v = {stress:.6g}",
                  f"tail_settle_ns = {(settled - arguments.release_start) * 1e9:.6g}",
                  f"freq_ghz = {frequency / 1e9:.6g}",
                  f"{name}: worst device {device}, terminals {terminals}, {stress:.4f} V"]

        if arguments.trim:
            read = [*arguments.tank_i, *arguments.tank_q, *arguments.out_i, *arguments.out_q, arguments.mirror, arguments.pre]
            kept = [f"v({node})" for _, _, nodes in devices for node in nodes if node != "0"]
            measure.write_raw(folder / name, waves, read + kept)
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError) as error:
        sys.exit(f"post_startup: {error}")
