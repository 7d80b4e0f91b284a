import math
from pathlib import Path

import numpy as np

HALF_WINDOW = 0.02  # volts either side of the tangent point
EDGE_TOLERANCE = 1e-9  # volts, absorbs rounding in swept gate values
MIN_POINTS = 5


class SweepError(ValueError):
    """A gate sweep that cannot give a threshold."""


def _as_vector(values, name):
    if values is None:
        raise SweepError(f"{name} is missing")
    try:
        array = np.asarray(values)
    except (TypeError, ValueError) as error:
        raise SweepError(f"{name} is not a numeric sequence ({error})") from None
    if array.ndim != 1:
        raise SweepError(f"{name} must be a flat sequence, got shape {array.shape}")
    if array.size == 0:
        raise SweepError(f"{name} is empty")

    # Strings that look like numbers are refused here, because numpy would convert them quietly.
    if array.dtype.kind not in "iuf":
        raise SweepError(f"{name} holds non-numeric values")
    array = array.astype(float)
    if not np.all(np.isfinite(array)):
        bad = int(np.flatnonzero(~np.isfinite(array))[0])
        raise SweepError(f"{name} holds a non-finite value at index {bad}")
    return array


def tangent_threshold(vgs, current, vgs_at, *, half_window=HALF_WINDOW):
    """Square-root extrapolated threshold in volts, tangent taken at vgs_at."""
    vgs = _as_vector(vgs, "vgs")
    current = _as_vector(current, "current")

    # SHAPE AND ORDER
    if vgs.size != current.size:
        raise SweepError(f"vgs has {vgs.size} points but current has {current.size}")
    if vgs.size < MIN_POINTS:
        raise SweepError(f"sweep has {vgs.size} points, at least {MIN_POINTS} are needed")
    steps = np.diff(vgs)
    if np.all(steps < 0):
        vgs = vgs[::-1]
        current = current[::-1]
    elif not np.all(steps > 0):
        raise SweepError("gate voltages are repeated or not monotonic")

    # TANGENT POINT
    if vgs_at is None or isinstance(vgs_at, (bool, np.bool_)):
        raise SweepError("vgs_at must be a number")
    try:
        vgs_at = float(vgs_at)
    except (TypeError, ValueError):
        raise SweepError(f"vgs_at is not a number: {vgs_at!r}") from None
    if not math.isfinite(vgs_at):
        raise SweepError(f"vgs_at is not finite: {vgs_at}")
    if not half_window > 0:
        raise SweepError(f"half_window must be positive, got {half_window}")
    if vgs_at < vgs[0] or vgs_at > vgs[-1]:
        raise SweepError(
            f"vgs_at = {vgs_at:.6g} V is outside the sweep ({vgs[0]:.6g} V to {vgs[-1]:.6g} V)")
    if (vgs_at - half_window < vgs[0] - EDGE_TOLERANCE
            or vgs_at + half_window > vgs[-1] + EDGE_TOLERANCE):
        raise SweepError(
            f"vgs_at = {vgs_at:.6g} V is within {half_window:.6g} V of a sweep end,"
            " so the fit window is not filled")

    # FIT WINDOW
    offset = vgs - vgs_at
    inside = np.abs(offset) <= half_window + EDGE_TOLERANCE
    below = np.count_nonzero(inside & (offset < 0))
    above = np.count_nonzero(inside & (offset > 0))
    if below < 2 or above < 2:
        raise SweepError(
            f"sweep is too coarse for a {half_window:.6g} V window around {vgs_at:.6g} V"
            f" ({below} points below, {above} above, at least 2 each are needed)")
    if np.any(current[inside] <= 0):
        raise SweepError(
            f"current is not positive within {half_window:.6g} V of {vgs_at:.6g} V"
            " (check the sign of the drain current)")

    # Fit a cubic in the offset from the tangent point, so the constant and linear terms are the
    # root current and its slope there. A quadratic leaves a bias of about 0.1 mV on an EKV curve.
    *_, slope, root = np.polyfit(offset[inside], np.sqrt(current[inside]), 3)
    if not slope > 0:
        raise SweepError(f"sqrt(current) does not rise with vgs at {vgs_at:.6g} V")
    return float(vgs_at - root / slope)


def read_sweep(path):
    """Gate voltage and drain current columns of an ngspice wrdata file."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SweepError(f"{path}: cannot read sweep ({error.strerror or error})") from None

    vgs = []
    current = []
    columns = None
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue

        # wrdata writes a scale and value pair for every vector
        if len(fields) < 2 or len(fields) % 2:
            raise SweepError(f"{path}, line {number}: expected column pairs, got {len(fields)} columns")
        if columns is None:
            columns = len(fields)
        elif len(fields) != columns:
            raise SweepError(
                f"{path}, line {number}: {len(fields)} columns, earlier lines have {columns}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise SweepError(f"{path}, line {number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise SweepError(f"{path}, line {number}: non-finite value in {line.strip()!r}")

        vgs.append(values[0])
        current.append(values[1])

    if not vgs:
        raise SweepError(f"{path}: file holds no data")
    return np.array(vgs), np.array(current)
