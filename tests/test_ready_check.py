import numpy as np
import pytest

from hoats.ready_check import (CORES, GATES, VECTORS, ReadyError, first_ready, overlap, read_trace, ready_error,
                               windows)

LEVELS = (0.60, 0.65, 0.70, 0.75, 0.80)  # filtered output of each core, V
OFFSET = 1.7e-3


def trace(selection, ready, **columns):
    """Every switch and core ideal: the mux node is the selected core's output and vout sits the offset above it."""
    selection = np.asarray(selection)
    time = np.arange(len(selection)) * 1e-6
    base = {"time": time, "ready": np.asarray(ready, dtype=float)}
    base["vdd"] = np.full_like(time, 3.3)
    base["vccd"] = np.full_like(time, 1.8)
    for index, (gate, core) in enumerate(zip(GATES, CORES)):
        base[gate] = np.where(selection == index, 3.3, 0.0)
        base[core] = np.full_like(time, LEVELS[index])
    base["mux"] = np.array([LEVELS[index] if index >= 0 else 0.0 for index in selection])
    base["vout"] = base["mux"] + OFFSET
    base.update(columns)
    return base


def two_windows(first_core, second_core, first_length=50, second_length=30):
    """Ready high over steps 10 to 10 + first_length and 110 to 110 + second_length."""
    step = np.arange(200)
    selection = np.where(step < 100, first_core, second_core)
    ready = np.where(((step >= 10) & (step < 10 + first_length)) | ((step >= 110) & (step < 110 + second_length)),
                     1.8, 0.0)
    return step, selection, ready


def test_windows_at_both_ends():
    assert windows(np.array([1.8, 1.8, 0, 0, 1.8, 0, 1.8]), 0.9) == [(0, 1), (4, 4), (6, 6)]


def test_known_bump_at_the_rising_ready():
    step, selection, ready = two_windows(0, 2)
    data = trace(selection, ready)
    data["vout"][10] += 1.5e-3  # not settled at the rising ready
    steady, anywhere, unsteady, count, offset, spread = ready_error(data, 0.9, 0.01)
    assert count == 2
    assert steady == pytest.approx(1.5e-3)
    assert anywhere == pytest.approx(1.5e-3)
    assert unsteady == 0
    assert offset == pytest.approx(OFFSET)
    assert spread == pytest.approx(0, abs=1e-12)


def test_steady_and_wrong_vout_is_seen():
    # site 1's switch drops 2 mV, so vout is steady and 2 mV low for the whole window
    step, selection, ready = two_windows(0, 1)
    data = trace(selection, ready)
    data["mux"][step >= 100] -= 2e-3
    data["vout"][step >= 100] -= 2e-3
    steady, _, _, _, offset, _ = ready_error(data, 0.9, 0.01)
    assert steady == pytest.approx(2e-3)
    assert offset == pytest.approx(OFFSET)
    window = data["vout"][110:140]
    assert np.abs(window - np.median(window)).max() == 0  # what the median of the window saw


def test_core_dragged_by_its_switch():
    # site 2's output is still 0.3 mV low from the switch's charge when ready rises, and vout follows it
    step, selection, ready = two_windows(0, 2)
    data = trace(selection, ready)
    drag = np.where(step >= 110, -0.3e-3 * np.exp(-(step - 110.0) / 2), 0.0)
    for name in ("filtered2", "mux", "vout"):
        data[name] = data[name] + drag
    steady, _, _, _, offset, _ = ready_error(data, 0.9, 0.01)
    assert offset == pytest.approx(OFFSET)
    assert steady == pytest.approx(0.3e-3, rel=1e-3)


def test_wrong_switch_closed():
    # gate 2 is high, but vout follows core 3
    step, selection, ready = two_windows(0, 2)
    data = trace(selection, ready)
    data["mux"][step >= 100] = LEVELS[3]
    data["vout"][step >= 100] = LEVELS[3] + OFFSET
    steady, anywhere, _, _, _, _ = ready_error(data, 0.9, 0.01)
    assert steady == pytest.approx(LEVELS[3] - LEVELS[2])
    assert anywhere == pytest.approx(LEVELS[3] - LEVELS[2])


@pytest.mark.parametrize("order", [(0.2e-3, 2e-3), (2e-3, 0.2e-3)])
def test_worst_window_either_order(order):
    step, selection, ready = two_windows(1, 3)
    data = trace(selection, ready)
    data["vout"][10] += order[0]
    data["vout"][110] -= order[1]
    steady, anywhere, _, count, _, _ = ready_error(data, 0.9, 0.01)
    assert count == 2
    assert steady == pytest.approx(max(order))
    assert anywhere == pytest.approx(max(order))


@pytest.mark.parametrize("lengths, offset", [((50, 30), OFFSET), ((30, 50), OFFSET + 0.4e-3), ((40, 40), OFFSET)])
def test_one_offset_from_the_longest_window(lengths, offset):
    # the buffer's offset is 0.4 mV larger at core 4's level, which a per-window offset would hide
    step, selection, ready = two_windows(0, 4, *lengths)
    data = trace(selection, ready)
    data["vout"][step >= 100] += 0.4e-3
    steady, _, _, _, found, spread = ready_error(data, 0.9, 0.01)
    assert found == pytest.approx(offset)
    assert steady == pytest.approx(0.4e-3)
    assert spread == pytest.approx(0.4e-3)


def test_dip_held_to_the_settled_core():
    step, selection, ready = two_windows(4, 4)
    dip = (step >= 120) & (step < 130)
    data = trace(selection, ready)
    data["vdd"][dip] = 0.5
    data["gate4"][dip] = 0.5
    data["filtered4"][dip] = 0.5  # the core sags with its supply
    data["vout"][dip] = 0.2
    steady, anywhere, unsteady, _, _, _ = ready_error(data, 0.9, 0.01)
    assert steady == pytest.approx(0, abs=1e-12)
    assert anywhere == pytest.approx(LEVELS[4] + OFFSET - 0.2)
    assert unsteady == pytest.approx(10e-6)


@pytest.mark.parametrize("gates", [(), ("gate0", "gate1")])
def test_ready_without_one_closed_switch_fails(gates):
    step, selection, ready = two_windows(0, 1)
    data = trace(selection, ready)
    data["gate1"][step >= 100] = 0.0
    for gate in gates:
        data[gate][120] = 3.3
    with pytest.raises(ReadyError):
        ready_error(data, 0.9, 0.01)


def test_no_steady_window_fails():
    step, selection, ready = two_windows(0, 1)
    data = trace(selection, ready, vdd=np.where(step % 20 == 0, 2.5, 3.3))
    with pytest.raises(ReadyError):
        ready_error(data, 0.9, 0.01)


def test_first_ready_from_the_later_supply():
    step = np.arange(300)
    vccd = np.where(step >= 20, 1.8, 0.0)
    vdd = np.where(step >= 50, 3.3, 0.0)
    ready = np.where(step >= 120, 1.8, 0.0)
    delay, ups = first_ready(trace(np.zeros(300, dtype=int), ready, vdd=vdd, vccd=vccd), 0.9, 2.97, 1.62)
    assert ups == 1
    assert delay == pytest.approx(70e-6)


def test_first_ready_missing_fails():
    with pytest.raises(ReadyError):
        first_ready(trace(np.zeros(100, dtype=int), np.zeros(100)), 0.9, 2.97, 1.62)


def test_overlap_counts_two_gates_only():
    step = np.arange(10)
    data = trace(np.full(10, -1), np.zeros(10))
    data["time"] = step * 1e-9
    data["gate0"] = np.where(step < 5, 3.3, 0.0)
    assert overlap(data) == 0
    data["gate1"] = np.where(step >= 4, 3.3, 0.0)
    assert overlap(data) == pytest.approx(2e-9)


def write(path, header, rows):
    path.write_text(" ".join(header) + "\n" + "\n".join(" ".join(row) for row in rows) + "\n")


def test_trace_read_by_vector_name(tmp_path):
    good = tmp_path / "good.dat"
    values = [[f"{row * 1e-6:g}"] + [f"{row + column / 100:g}" for column in range(1, len(VECTORS))] for row in range(3)]
    write(good, VECTORS.values(), values)
    data = read_trace(good)
    assert data["mux"] == pytest.approx([0.15, 1.15, 2.15])
    assert data["vout"] == pytest.approx([0.01, 1.01, 2.01])


def test_missing_and_garbled_files_fail(tmp_path):
    header = list(VECTORS.values())
    row = ["0"] * len(header)
    later = ["1e-9"] + ["0"] * (len(header) - 1)
    with pytest.raises(ReadyError):
        read_trace(tmp_path / "absent.dat")
    cases = {
        "old_columns.dat": (header[:10], [row[:10], later[:10]]),
        "swapped.dat": (header[:10] + [header[11], header[10]] + header[12:], [row, later]),
        "not_a_number.dat": (header, [row, later[:1] + ["nan"] + later[2:]]),
        "text.dat": (header, [row, later[:1] + ["high"] + later[2:]]),
        "short_row.dat": (header, [row, later[:-1]]),
        "one_sample.dat": (header, [row]),
        "backwards.dat": (header, [later, row]),
    }
    for name, (columns, rows) in cases.items():
        path = tmp_path / name
        write(path, columns, rows)
        with pytest.raises(ReadyError):
            read_trace(path)
