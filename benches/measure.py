import itertools
import math
import os
import re
from pathlib import Path

import numpy as np

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
TERMINALS = "dgsb"
GROUND = ("0", "gnd")


class MeasureError(ValueError):
    pass


# RAW FILES

def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def read_raw(path):
    data = Path(path).read_bytes()
    head, marker, body = data.partition(b"Binary:\n")
    if not marker:
        raise MeasureError(f"{path}: no 'Binary:' section, not an ngspice binary raw file")
    fields, names = {}, []
    lines = head.decode("ascii", errors="replace").splitlines()
    for number, line in enumerate(lines):
        key, _, value = line.partition(":")
        if key == "Variables":
            names = [row.split()[1].lower() for row in lines[number + 1:] if len(row.split()) >= 3]
            break
        fields[key.strip()] = value.strip()
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
        flags = fields["Flags"].lower()
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: header lacks its variable count, point count or flags") from None
    if "complex" in flags or "real" not in flags:
        raise MeasureError(f"{path}: flags '{flags}', only real data can be read")
    if len(names) != count or count == 0:
        raise MeasureError(f"{path}: {len(names)} variable lines against 'No. Variables: {count}'")
    if len(body) != count * points * 8:
        raise MeasureError(f"{path}: {len(body)} data bytes where {count} x {points} doubles need {count * points * 8}")
    table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    return {name: table[:, column] for column, name in enumerate(names)}


def write_raw(path, waves, names):
    """Rewrite path as an ngspice binary raw file holding time and the named vectors of waves."""
    names = ["time", *dict.fromkeys(name.lower() for name in names if name.lower() != "time")]
    table = np.column_stack([vector(waves, name) for name in names])
    kinds = ["time" if name == "time" else "current" if name.startswith("i(") else "voltage" for name in names]
    head = ["Title: trimmed by the post", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {len(table)}", "Variables:"]
    head += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(zip(names, kinds))]

    # Written beside the file and moved over it, so that a failed write leaves the old file whole
    path = Path(path)
    part = path.with_name(path.name + ".part")
    part.write_bytes(("\n".join(head) + "\nBinary:\n").encode() + table.astype("<f8").tobytes())
    os.replace(part, path)


def vector(waves, name):
    try:
        return waves[name.lower()]
    except KeyError:
        raise MeasureError(f"no vector {name}") from None


def differential(waves, plus, minus):
    return vector(waves, plus) - vector(waves, minus)


# SIGNALS

def window(time, start, stop):
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise MeasureError(f"fewer than two points between {start:.4g} s and {stop:.4g} s")
    return inside


def rising_crossings(time, signal):
    index = np.nonzero((signal[:-1] < 0) & (signal[1:] >= 0))[0]
    before, after = signal[index], signal[index + 1]
    return time[index] - before * (time[index + 1] - time[index]) / (after - before)


def crossings_in(time, signal, start, stop, least):
    crossings = rising_crossings(time, signal)
    crossings = crossings[(crossings >= start) & (crossings <= stop)]
    if len(crossings) < least:
        raise MeasureError(f"{len(crossings)} rising crossings between {start:.4g} s and {stop:.4g} s, {least} needed")
    return crossings


def frequency(time, signal, start, stop):
    crossings = crossings_in(time, signal, start, stop, 2)
    return (len(crossings) - 1) / (crossings[-1] - crossings[0])


def q_lag_deg(time, signal_i, signal_q, start, stop):
    crossings_i = crossings_in(time, signal_i, start, stop, 2)
    crossings_q = rising_crossings(time, signal_q)
    lags = []
    for begin, end in zip(crossings_i[:-1], crossings_i[1:]):
        later = crossings_q[crossings_q > begin]
        if len(later):
            lags.append((later[0] - begin) / (end - begin) * 2 * np.pi)
    if not lags:
        raise MeasureError("Q has no rising crossing after any I crossing in the window")

    # Circular mean, so that lags either side of 0 degrees do not average to 180
    mean = np.angle(np.mean(np.exp(1j * np.array(lags))))
    return np.degrees(mean) % 360


def envelope(time, signal):
    """Peak |v| of each cycle between rising crossings, and the time of that peak."""
    index = np.nonzero((signal[:-1] < 0) & (signal[1:] >= 0))[0] + 1
    if len(index) < 2:
        raise MeasureError("fewer than two rising crossings, no cycle to take an envelope over")
    times, peaks = [], []
    for begin, end in zip(index[:-1], index[1:]):
        top = begin + np.argmax(np.abs(signal[begin:end]))
        times.append(time[top])
        peaks.append(abs(signal[top]))
    return np.array(times), np.array(peaks)


def final_amplitude(times, peaks, time):
    tail = times >= time[-1] - 0.2 * (time[-1] - time[0])
    if tail.sum() < 2:
        raise MeasureError("fewer than two cycles in the last 20 % of the run")
    return peaks[tail].mean()


def level_time(times, peaks, start, level):
    """Time after start at which the cycle peaks reach level and stay at or above it."""
    after = times > start
    low = np.nonzero(after & (peaks < level))[0]
    if not len(low):
        raise MeasureError(f"the envelope is above {level:.4g} from the start time on, so no start-up is seen")
    last = low[-1]
    if last == len(peaks) - 1:
        raise MeasureError(f"the envelope does not stay above {level:.4g}")
    fraction = (level - peaks[last]) / (peaks[last + 1] - peaks[last])
    return times[last] + fraction * (times[last + 1] - times[last])


def reach_time(time, signal, start, share=0.9):
    times, peaks = envelope(time, signal)
    return level_time(times, peaks, start, share * final_amplitude(times, peaks, time))


def startup(time, signal_i, signal_q, start):
    """Time at which both envelopes have reached 90 % of final and stay there, and the Q lag of the I cycle from then."""
    reached = max(reach_time(time, signal_i, start), reach_time(time, signal_q, start))
    crossings = crossings_in(time, signal_i, reached, time[-1], 2)
    return reached, q_lag_deg(time, signal_i, signal_q, crossings[0], crossings[1])


def least_swing(time, signals, start, stop):
    inside = window(time, start, stop)
    return min(np.ptp(signal[inside]) for signal in signals)


def least_envelope(time, signals, start, stop):
    """Least cycle peak of any of the signals between start and stop."""
    least = []
    for signal in signals:
        times, peaks = envelope(time, signal)
        inside = (times >= start) & (times <= stop)
        if not inside.any():
            raise MeasureError(f"no cycle peak between {start:.4g} s and {stop:.4g} s")
        least.append(peaks[inside].min())
    return min(least)


def falling_edge(time, signal, start):
    """First time after start at which signal falls through half of its peak after start."""
    after = time >= start
    level = 0.5 * np.max(signal[after])
    high = np.nonzero(after & (signal > level))[0]
    if not len(high):
        raise MeasureError("signal never rises after the start")
    low = np.nonzero((np.arange(len(time)) > high[0]) & (signal < level))[0]
    if not len(low):
        raise MeasureError("signal never falls after it rises")
    index = low[0]
    fraction = (signal[index - 1] - level) / (signal[index - 1] - signal[index])
    return time[index - 1] + fraction * (time[index] - time[index - 1])


def settling_time(time, signal, tolerance=0.01):
    final = signal[-1]
    if final == 0:
        raise MeasureError("final value is zero, so a relative band has no width")
    outside = np.nonzero(np.abs(signal - final) > tolerance * abs(final))[0]
    if not len(outside):
        return time[0]
    last = outside[-1]
    edge = final + np.sign(signal[last] - final) * tolerance * abs(final)
    fraction = (signal[last] - edge) / (signal[last] - signal[last + 1])
    return time[last] + fraction * (time[last + 1] - time[last])



def cycle_frequency(time, signal, start, stop, cycles=8):
    """Frequency over each run of cycles periods between rising crossings, at the middle of the run."""
    crossings = crossings_in(time, signal, start, stop, cycles + 1)
    spans = crossings[cycles:] - crossings[:-cycles]
    return (crossings[cycles:] + crossings[:-cycles]) / 2, cycles / spans


def fall_time(time, signal, start, high=0.9, low=0.1):
    """Time from high to low share of the peak after start, over the first fall after start."""
    middle = falling_edge(time, signal, start)
    peak = np.max(signal[time >= start])
    above = np.nonzero((time >= start) & (time <= middle) & (signal >= high * peak))[0]
    below = np.nonzero((time >= middle) & (signal <= low * peak))[0]
    if not len(above) or not len(below) or above[-1] + 1 >= len(time):
        raise MeasureError(f"the fall does not cross both {high:.0%} and {low:.0%} of its peak")
    first, last = above[-1], below[0]
    start_fall = time[first] + (signal[first] - high * peak) / (signal[first] - signal[first + 1]) * (time[first + 1] - time[first])
    end_fall = time[last - 1] + (signal[last - 1] - low * peak) / (signal[last - 1] - signal[last]) * (time[last] - time[last - 1])
    return end_fall - start_fall


def phasor(time, signal, frequency, start, stop):
    """Complex amplitude of the signal at the frequency, over the whole periods between start and stop."""
    periods = math.floor((stop - start) * frequency + 1e-9)
    if periods < 1:
        raise MeasureError(f"no whole period of {frequency:.4g} Hz between {start:.4g} s and {stop:.4g} s")
    stop = start + periods / frequency
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"{start:.4g} s to {stop:.4g} s runs outside the data, {time[0]:.4g} s to {time[-1]:.4g} s")
    inside = window(time, start, stop)
    if inside.sum() < 8 * periods:
        raise MeasureError(f"{inside.sum()} points for {periods} periods, too few to resolve the fundamental")
    grid = np.linspace(start, stop, 64 * periods + 1)
    values = np.interp(grid, time, signal) * np.exp(-2j * np.pi * frequency * grid)
    return 2 * np.trapezoid(values, grid) / (stop - start)


def growth_line(times, peaks, release, final, low, high, least):
    """Times since the release and log((final / peak)**2 - 1) of the cycles between low and high shares of final."""
    if final <= 0:
        raise MeasureError("final amplitude is not positive")
    chosen = np.flatnonzero((times > release) & (peaks > low * final) & (peaks < high * final))
    if len(chosen) < least:
        raise MeasureError(f"{len(chosen)} cycles between {low:.0%} and {high:.0%} of the final amplitude, {least} needed")
    return times[chosen] - release, np.log((final / peaks[chosen]) ** 2 - 1)


def rate_and_seed(slope, intercept, final):
    """Growth rate and seed at the release from a straight fit of growth_line."""
    if slope >= 0:
        raise MeasureError("the envelope does not grow")
    return -slope / 2, final / math.sqrt(math.exp(intercept) + 1)


def growth(times, peaks, release, final, low=0.05, high=0.8):
    """Growth rate and seed of an envelope that follows final / sqrt(1 + (final**2 / seed**2 - 1) exp(-2 rate t)).

    That form makes log((final / peak)**2 - 1) a straight line in the time t since the release, so the fit
    takes the cycles between low and high shares of the final amplitude.
    """
    since, line = growth_line(times, peaks, release, final, low, high, 4)
    return rate_and_seed(*np.polyfit(since, line, 1), final)


def fastest_growth(times, peaks, release, final, cycles=6, low=0.05, high=0.8):
    """Growth rate and seed, as growth gives them, from the steepest run of consecutive cycles.

    An envelope that grows in stages (a plateau on one current, then growth on a larger one) gives a
    rate from one straight fit that is none of its stages. Each run of cycles between low and high shares
    of the final amplitude is fitted, and the steepest one is taken, with its line carried back to the
    release for the seed.
    """
    since, line = growth_line(times, peaks, release, final, low, high, cycles)
    fits = [np.polyfit(since[start:start + cycles], line[start:start + cycles], 1)
            for start in range(len(since) - cycles + 1)]
    return rate_and_seed(*min(fits, key=lambda fit: fit[0]), final)


def least_overlap_pct(bands):
    """Least overlap of the ranges of adjacent codes, as a share of the smaller range. Negative for a gap."""
    for index, (low, high) in enumerate(bands):
        if high <= low:
            raise MeasureError(f"range {index} runs from {low:.6g} down to {high:.6g}")
    shares = []
    for (low_a, high_a), (low_b, high_b) in zip(bands[:-1], bands[1:]):
        shares.append((min(high_a, high_b) - max(low_a, low_b)) / min(high_a - low_a, high_b - low_b) * 100)
    if not shares:
        raise MeasureError("fewer than two ranges")
    return min(shares)


# NETLIST

def deck_lines(path, parents=(), title=True):
    path = Path(path)
    if path in parents:
        raise MeasureError(f"{path} includes itself")
    lines = [re.sub(r";.*|\s\$\s.*|//.*", "", line) for line in path.read_text().split("\n")[int(title):]]
    text = re.sub(r"\n\s*\+", " ", "\n".join(line for line in lines if not line.lstrip().startswith("*")))
    control = False
    for line in text.split("\n"):
        line = line.strip()
        words = line.lower().split()
        if not words:
            continue
        control = words[0] == ".control" or control and words[0] != ".endc"
        if control or words[0] in (".endc", ".lib", ".end"):
            continue
        if words[0].startswith(".inc"):
            name = line.split()[1].strip("'\"") if len(words) > 1 else ""

            # Kit model files are skipped, since they hold no project device
            if re.search(r"libs\.tech|\.lib$", name):
                continue
            if not name or not (path.parent / name).is_file():
                raise MeasureError(f"{path}: included file '{name}' not found")
            yield from deck_lines(path.parent / name, (*parents, path), title=False)
        else:
            yield line.lower()


def flatten(path):
    """Every sg13_lv MOS of the deck as (instance, model, [d, g, s, b]) with ngspice's flattened node names."""
    subckts, top, globals_, scope = {}, [], set(GROUND), []
    for line in deck_lines(path):
        words = re.split(r"\s+(?:params:|\S+\s*=)", line)[0].split()
        if words[0] == ".subckt":

            # ngspice keeps the first definition of a name
            body = []
            subckts.setdefault(words[1], (words[2:], body))
            scope.append(body)
        elif words[0] == ".ends":
            if not scope:
                raise MeasureError(f"{path}: .ends without .subckt")
            scope.pop()
        elif words[0] == ".global":
            globals_.update(words[1:])
        elif words[0].startswith("x"):
            (scope[-1] if scope else top).append(words)

    devices = []

    def net(node, inner, local):
        if node in globals_:
            return "0" if node in GROUND else node
        return inner.get(node, local + node)

    def expand(instances, inner, local, depth):
        if depth > 50:
            raise MeasureError(f"subcircuits nest deeper than 50 levels at {local}")
        for words in instances:
            if len(words) < 3:
                raise MeasureError(f"instance line '{' '.join(words)}' has no nodes")
            name, *nodes, model = words
            nets = [net(node, inner, local) for node in nodes]
            if model in MOS_MODELS:
                if len(nets) != 4:
                    raise MeasureError(f"{local + name}: {model} with {len(nets)} nodes")
                devices.append((local + name, model, nets))
            elif model in subckts:
                ports, body = subckts[model]
                if len(ports) != len(nets):
                    raise MeasureError(f"{local + name}: {len(nets)} nodes for the {len(ports)} ports of {model}")
                expand(body, dict(zip(ports, nets)), f"{local}{name}.", depth + 1)

    expand(top, {}, "", 0)
    return devices


def devices_under(path, prefix):
    """The deck's sg13_lv MOS whose instance path starts with prefix, as flatten gives them."""
    return [device for device in flatten(path) if device[0].startswith(prefix)]


def stress_v(waves, devices):
    """Largest |v(a) - v(b)| over every terminal pair of every device, with that device and pair."""
    if not devices:
        raise MeasureError("no sg13_lv device in the netlist")
    size = len(next(iter(waves.values())))
    worst = (-1.0, "", "")
    for name, _, nodes in devices:
        volts = [np.zeros(size) if node == "0" else vector(waves, f"v({node})") for node in nodes]
        for a, b in itertools.combinations(range(4), 2):
            peak = np.max(np.abs(volts[a] - volts[b]))
            if peak > worst[0]:
                worst = (float(peak), name, f"{TERMINALS[a]}-{TERMINALS[b]}")
    return worst
