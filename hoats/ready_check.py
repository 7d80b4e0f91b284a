import argparse
import os
import sys
from pathlib import Path

import numpy as np

# trace column and the vector that the deck writes into it
VECTORS = {
    "time": "time",
    "vout": "v(vout)",
    "ready": "v(ready)",
    "vdd": "v(supply)",
    "vccd": "v(logic_supply)",
    "gate0": "v(xhub.gate0)",
    "gate1": "v(xhub.gate1)",
    "gate2": "v(xhub.gate2)",
    "gate3": "v(xhub.gate3)",
    "gate4": "v(xhub.gate4)",
    "filtered0": "v(vo0)",
    "filtered1": "v(vo1)",
    "filtered2": "v(vo2)",
    "filtered3": "v(vo3)",
    "filtered4": "v(xhub.filtered4)",
    "mux": "v(xhub.mux)",
}
COLUMNS = tuple(VECTORS)
GATES = ("gate0", "gate1", "gate2", "gate3", "gate4")
CORES = ("filtered0", "filtered1", "filtered2", "filtered3", "filtered4")


class ReadyError(Exception):
    pass


def read_trace(path):
    """Columns of the deck's wrdata file, by name."""
    path = Path(path)
    if not path.exists():
        raise ReadyError(f"{path} is missing")
    with open(path) as lines:
        header = lines.readline().split()
    if header != list(VECTORS.values()):
        raise ReadyError(f"{path} holds the columns {' '.join(header)}, not {' '.join(VECTORS.values())}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise ReadyError(f"{path} is garbled: {error}")
    if data.shape[1] != len(COLUMNS) or data.shape[0] < 2:
        raise ReadyError(f"{path} does not hold {len(COLUMNS)} columns over two samples or more")
    if not np.all(np.isfinite(data)):
        raise ReadyError(f"{path} holds a value that is not a number")
    trace = {name: data[:, column] for column, name in enumerate(COLUMNS)}
    if np.any(np.diff(trace["time"]) <= 0):
        raise ReadyError(f"{path} has time going backwards")
    return trace


def windows(ready, level):
    """(first, last) sample index of every stretch with ready above level."""
    high = ready > level
    edges = np.diff(high.astype(int))
    starts = list(np.flatnonzero(edges == 1) + 1)
    ends = list(np.flatnonzero(edges == -1))
    if high[0]:
        starts.insert(0, 0)
    if high[-1]:
        ends.append(len(ready) - 1)
    return list(zip(starts, ends))


def steady_supplies(trace, steady):
    """True where both supplies are within the share steady of their highest level."""
    return (trace["vdd"] >= (1 - steady) * trace["vdd"].max()) & (trace["vccd"] >= (1 - steady) * trace["vccd"].max())


def selected_core(trace, first, last, steady, gate_level):
    """Index of the core whose switch is closed through one ready window.

    With the supplies steady, exactly that switch's gate must be above gate_level at every sample.
    While they sag the gates sag with them, so the window's selection is the gate that is highest
    on average over its steady samples."""
    span = slice(first, last + 1)
    gates = np.array([trace[name][span] for name in GATES])
    inside = steady[span]
    chosen = int(np.argmax(gates[:, inside].mean(axis=1) if inside.any() else gates.mean(axis=1)))
    closed = gates > gate_level
    wrong = inside & ((closed.sum(axis=0) != 1) | ~closed[chosen])
    if wrong.any():
        at = trace["time"][first + int(np.flatnonzero(wrong)[0])]
        pattern = "".join("1" if bit else "0" for bit in closed[:, int(np.flatnonzero(wrong)[0])])
        raise ReadyError(f"ready high at {at * 1e6:.3f} us with switch gates {pattern} above {gate_level} V")
    return chosen


def buffer_offset(trace, found, steady):
    """vout minus the mux node at the end of the longest ready window with the supplies steady throughout.

    This is the run's one figure for the buffer's offset. Windows of one length to the nanosecond
    count as equal, and the earliest of them is taken. The spread of the same difference at the end
    of every such window is returned beside it, to show how far the offset moves with the input level."""
    settled = [(first, last) for first, last in found if steady[first:last + 1].all()]
    if not settled:
        raise ReadyError("no ready window with steady supplies to take the buffer's offset from")
    time = trace["time"]
    lengths = [round(1e9 * (time[last] - time[first])) for first, last in settled]
    _, longest = settled[lengths.index(max(lengths))]
    ends = [last for _, last in settled]
    difference = trace["vout"][ends] - trace["mux"][ends]
    return float(difference[ends.index(longest)]), float(difference.max() - difference.min())


def ready_error(trace, level, steady_share, gate_level=1.0):
    """Worst distance of vout from the selected core's filtered output plus the buffer's offset while ready is high.

    The core's output is taken at the window's last sample with steady supplies, where it has settled.
    The switch drags the core's own output when it closes, and a sag or a dip moves it as well, so an
    instantaneous comparison would follow the core through the very errors that ready must cover.
    Returns the worst with the supplies steady, the worst anywhere, the time with ready high and the
    supplies not steady, the number of windows and the buffer's offset with its spread, all in V and s."""
    steady = steady_supplies(trace, steady_share)
    found = windows(trace["ready"], level)
    if not found:
        return 0.0, 0.0, 0.0, 0, 0.0, 0.0
    offset, spread = buffer_offset(trace, found, steady)
    worst_in_range, worst_any, out_of_range = 0.0, 0.0, 0.0
    for first, last in found:
        span = slice(first, last + 1)
        core = trace[CORES[selected_core(trace, first, last, steady, gate_level)]][span]
        inside = steady[span]
        settled = int(np.flatnonzero(inside)[-1]) if inside.any() else -1
        reference = core[settled] + offset
        distance = np.abs(trace["vout"][span] - reference)
        worst_any = max(worst_any, float(distance.max()))
        if inside.any():
            worst_in_range = max(worst_in_range, float(distance[inside].max()))
        time = trace["time"][span]
        out_of_range += float(np.sum(np.diff(time)[~inside[:-1]])) if len(time) > 1 else 0.0
    return worst_in_range, worst_any, out_of_range, len(found), offset, spread


def first_ready(trace, level, vdd_threshold, vccd_threshold):
    """Worst time from the later supply passing its threshold to the next rising ready, and how many power-ups."""
    vdd_high = trace["vdd"] >= vdd_threshold
    vccd_high = trace["vccd"] >= vccd_threshold
    both = vdd_high & vccd_high
    time = trace["time"]
    ups = time[1:][both[1:] & ~both[:-1]]
    if len(ups) == 0:
        raise ReadyError("the supplies never both pass their thresholds")
    rises = np.array([time[first] for first, _ in windows(trace["ready"], level) if first > 0])
    worst = 0.0
    for up in ups:
        later = rises[rises >= up]
        if len(later) == 0:
            raise ReadyError(f"no ready after the supplies came up at {up * 1e6:.2f} us")
        worst = max(worst, float(later[0] - up))
    return worst, len(ups)


def overlap(trace, gate_level=1.0):
    """Time with two switch gates above gate_level together."""
    above = np.array([trace[name] > gate_level for name in GATES])
    together = above.sum(axis=0) >= 2
    step = np.diff(trace["time"])
    return float(np.sum(step[together[:-1] | together[1:]]))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--windows", type=int, required=True, help="least number of ready windows the sequence makes")
    parser.add_argument("--file", default="sequenced.dat")
    parser.add_argument("--level", type=float, default=0.8, help="ready's logic threshold, V")
    parser.add_argument("--gate-level", type=float, default=1.0, help="level above which a switch gate is closed, V")
    parser.add_argument("--vdd-low", type=float, default=2.97, help="vdd's lowest operating level, V")
    parser.add_argument("--vccd-low", type=float, default=1.62, help="vccd's lowest operating level, V")
    parser.add_argument("--steady", type=float, default=0.01, help="share below their level at which the supplies are steady")
    options = parser.parse_args()
    try:
        trace = read_trace(Path(os.environ.get("SIGNOFF_DIR", ".")) / options.file)
        # the lowest operating level, or the corner's own level where it is the lowest
        vdd_low = min(options.vdd_low, 0.999 * trace["vdd"].max())
        vccd_low = min(options.vccd_low, 0.999 * trace["vccd"].max())
        in_range, anywhere, out_of_range, count, offset, spread = ready_error(
            trace, options.level, options.steady, options.gate_level)
        if count < options.windows:
            raise ReadyError(f"ready rose {count} times, the sequence needs {options.windows}")
        delay, ups = first_ready(trace, options.level, vdd_low, vccd_low)
        gates_together = overlap(trace, options.gate_level)
    except ReadyError as error:
        print(f"ready_check: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"ready_error_mv = {1000 * in_range:.4f}")
    print(f"ready_error_any_mv = {1000 * anywhere:.4f}")
    print(f"ready_unsteady_us = {1e6 * out_of_range:.3f}")
    print(f"ready_windows = {count}")
    print(f"buffer_offset_mv = {1000 * offset:.4f}")
    print(f"offset_spread_mv = {1000 * spread:.4f}")
    print(f"first_ready_us = {1e6 * delay:.3f}")
    print(f"power_ups = {ups}")
    print(f"overlap_ns = {1e9 * gates_together:.3f}")


if __name__ == "__main__":
    main()
