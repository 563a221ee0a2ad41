import argparse
import sys

import numpy as np

import measure
import post_loop
from post_startup import pair


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("raw", nargs="+", help="raw files in $SIGNOFF_DIR, each with every node voltage")
    parser.add_argument("--release-start", type=float, required=True, help="time at which pd falls, seconds")
    parser.add_argument("--tank-i", type=pair, default=["v(xdut.ip)", "v(xdut.in)"])
    parser.add_argument("--control", default="v(xdut.xbias.boost_gate)", help="gate of the boost legs")
    parser.add_argument("--pre", default="v(xdut.pre)", help="pre-charge command, whose fall is the release")
    parser.add_argument("--regulate", default="v(xdut.xbias.regulate)", help="enable of the error amplifier")
    parser.add_argument("--tolerance", type=float, default=0.02, help="settling band of the control, share of its final value")
    parser.add_argument("--within", default="xdut.", help="stress only devices under this instance path")
    arguments = parser.parse_args()

    folder = measure.run_folder()
    devices = measure.devices_under(folder / "run.sp", arguments.within)
    lines = []
    for name in arguments.raw:
        waves = measure.read_raw(folder / name)
        time = measure.vector(waves, "time")
        start = arguments.release_start
        times, peaks = measure.envelope(time, measure.differential(waves, *arguments.tank_i))
        final = measure.final_amplitude(times, peaks, time)
        reached = measure.reach_time(time, measure.differential(waves, *arguments.tank_i), start)
        overshoot = (peaks[times >= reached].max() / final - 1) * 100

        control = measure.vector(waves, arguments.control)
        tail = time >= time[-1] - 0.2 * (time[-1] - time[0])
        settled = post_loop.settled_after(time, control, start, float(control[tail].mean()), arguments.tolerance)
        stress, device, terminals = measure.stress_v(waves, devices)
        released = measure.falling_edge(time, measure.vector(waves, arguments.pre), start)
        regulated = post_loop.rising_edge(time, measure.vector(waves, arguments.regulate), start)
        lines += [f"loop_settle_ns = {(settled - start) * 1e9:.6g}",
                  f"amplitude_overshoot_pct = {overshoot:.6g}",
                  f"stress_v = {stress:.6g}",
                  f"release_ns = {(released - start) * 1e9:.6g}",
                  f"regulate_ns = {(regulated - start) * 1e9:.6g}",
                  f"{name}: boost gate {np.interp(regulated, time, control):.4f} V at regulate, {control[tail].mean():.4f} V settled, "
                  f"worst device {device}, terminals {terminals}"]
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError) as error:
        sys.exit(f"post_loop_startup: {error}")
