import argparse
import sys

import numpy as np

import measure


def raw_cases(text):
    name, colon, cases = text.partition(":")
    labels = cases.split(",") if colon else []
    if not name or not labels or not all(label.isidentifier() for label in labels):
        raise argparse.ArgumentTypeError(f"'{text}' is not RAW:CASE[,CASE...]")
    return name, labels


def sb_pulses(time, sb):
    """(rise, fall) of each pulse of sb, taken at half of its highest level."""
    level = 0.5 * np.max(sb)
    if level <= 0:
        raise measure.MeasureError("sb never rises")
    rises = measure.rising_crossings(time, sb - level)
    falls = measure.rising_crossings(time, level - sb)
    if sb[0] > level:
        raise measure.MeasureError("sb is high at the start of the run")
    if len(falls) != len(rises) or np.any(falls <= rises):
        raise measure.MeasureError(f"sb rises {len(rises)} and falls {len(falls)} times, or is high at the end")
    return list(zip(rises, falls))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("raws", nargs="+", type=raw_cases, metavar="RAW:CASE[,CASE...]",
                        help="raw file in $SIGNOFF_DIR, and a case name for each sb pulse in it, in order")
    parser.add_argument("--within", default="xdut.", help="stress only devices under this instance path")
    arguments = parser.parse_args()

    folder = measure.run_folder()
    devices = measure.devices_under(folder / "run.sp", arguments.within)
    lines = []
    for raw, labels in arguments.raws:
        waves = measure.read_raw(folder / raw)
        time = measure.vector(waves, "time")
        tank_i = measure.differential(waves, "v(xdut.ip)", "v(xdut.in)")
        tank_q = measure.differential(waves, "v(xdut.qp)", "v(xdut.qn)")
        outputs = [measure.differential(waves, "v(outip)", "v(outin)"), measure.differential(waves, "v(outqp)", "v(outqn)")]
        pulses = sb_pulses(time, measure.vector(waves, "v(sb)"))
        if len(pulses) != len(labels):
            raise measure.MeasureError(f"{raw}: {len(pulses)} sb pulses for the {len(labels)} cases {', '.join(labels)}")

        # Each restart runs to the next sb rise or the end of the run
        ends = [rise for rise, _ in pulses[1:]] + [time[-1]]
        for label, (rise, fall), end in zip(labels, pulses, ends):
            after = measure.window(time, fall, end)
            reached, lag = measure.startup(time[after], tank_i[after], tank_q[after], fall)
            swing = measure.least_swing(time, outputs, end - 0.2 * (end - fall), end)
            inside = measure.window(time, rise, end)
            stress, device, terminals = measure.stress_v({name: values[inside] for name, values in waves.items()}, devices)
            lines += [f"restart_ns = {(reached - fall) * 1e9:.6g}",
                      f"q_lag_restart_deg = {lag:.6g}",
                      f"swing_mvpp = {swing * 1e3:.6g}",
                      f"stress_v = {stress:.6g}",
                      f"{label}: {raw}, sb high from {rise * 1e9:.4g} to {fall * 1e9:.4g} ns, judged to {end * 1e9:.4g} ns,"
                      f" worst device {device}, terminals {terminals}, {stress:.4f} V"]
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError) as error:
        sys.exit(f"post_standby: {error}")
