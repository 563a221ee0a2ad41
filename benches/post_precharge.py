import argparse
import sys

import numpy as np

import measure
from post_startup import pair


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("raw", nargs="+", help="raw files in $SIGNOFF_DIR")
    parser.add_argument("--release-start", type=float, required=True, help="time at which pd falls, seconds")
    parser.add_argument("--pre", default="v(xdut.pre)", help="pre-charge command")
    parser.add_argument("--inductors", type=pair, default=["i(l.xdut.xli.l1)", "i(l.xdut.xlq.l1)"],
                        help="the inductor halves that carry the pre-charge current, I and Q")
    parser.add_argument("--hold", type=float, default=5e-9, help="window before the release for the current, seconds")
    arguments = parser.parse_args()

    lines = []
    for name in arguments.raw:
        waves = measure.read_raw(measure.run_folder() / name)
        time = measure.vector(waves, "time")
        pre = measure.vector(waves, arguments.pre)
        released = measure.falling_edge(time, pre, arguments.release_start)

        # The window stops 1 ns short of the release, so that the fall itself is left out
        held = measure.window(time, released - arguments.hold, released - 1e-9)
        current = min(abs(np.mean(measure.vector(waves, inductor)[held])) for inductor in arguments.inductors)
        lines += [f"release_ns = {(released - arguments.release_start) * 1e9:.6g}",
                  f"precharge_ua = {current * 1e6:.6g}",
                  f"pre_fall_ns = {measure.fall_time(time, pre, arguments.release_start) * 1e9:.6g}",
                  f"{name}: pre-charge release"]
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError) as error:
        sys.exit(f"post_precharge: {error}")
