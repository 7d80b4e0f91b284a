import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, least_squares

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ZERO_C = 273.15
TRIM_C = 27.0
HOLD_F = 2e-12  # ADC sampling capacitor
TRIM_READINGS = 16  # mean taken at the trim
READING_PERIOD = 10e-6  # s, between readings of one channel
COMB_RATES = 256  # multiples of the reading rate integrated lobe by lobe
LOBE_POINTS = 32
FIT_HALF_WINDOW = 0.06  # volts of gate voltage either side of the loop's
MIN_FIT_POINTS = 8
FIT_TOLERANCE = 0.5e-3  # V, worst gate-voltage residual of a device fit


class ModelError(ValueError):
    """Characterisation data, a fit or a loop that the model cannot use."""


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + ZERO_C) / CHARGE


# DEVICE

@dataclass(frozen=True)
class Device:
    """EKV nfet in saturation, body at source."""
    vt0: float  # V
    beta: float  # gain factor mu Cox W/L, A/V^2
    n: float  # slope factor
    temp_c: float

    @property
    def specific_current(self):
        return 2 * self.n * self.beta * thermal_voltage(self.temp_c) ** 2

    def current(self, vgs):
        ut = thermal_voltage(self.temp_c)
        return self.specific_current * np.logaddexp(0, (vgs - self.vt0) / (2 * self.n * ut)) ** 2

    def vgs(self, current):
        if np.any(np.asarray(current) <= 0):
            raise ModelError("a device current is not positive")
        ut = thermal_voltage(self.temp_c)
        root = np.sqrt(current / self.specific_current)
        return self.vt0 + 2 * self.n * ut * np.log(np.expm1(root))


FIT_PARAMETERS = ("vt0", "beta", "n")
FIT_BOUNDS = ([0, -40, 1.0], [2, 0, 3.0])  # vt0 in V, log of beta in A/V^2, n
BOUND_TOLERANCE = 1e-5  # share of a parameter's range that counts as on its bound


def fit_device(vgs, current, temp_c, at_vgs, half_window=FIT_HALF_WINDOW):
    """Device fitted to a gate sweep near at_vgs, its worst gate-voltage residual in volts, and the names of
    the parameters that ended on a bound."""
    vgs = _vector(vgs, "gate voltage")
    current = _vector(current, "drain current")
    if vgs.size != current.size:
        raise ModelError(f"gate sweep has {vgs.size} voltages but {current.size} currents")
    inside = np.abs(vgs - at_vgs) <= half_window
    if np.count_nonzero(inside) < MIN_FIT_POINTS:
        raise ModelError(f"fewer than {MIN_FIT_POINTS} sweep points lie within {half_window} V of {at_vgs:.4f} V")
    vgs, current = vgs[inside], current[inside]
    if np.any(current <= 0):
        raise ModelError(f"drain current is not positive near {at_vgs:.4f} V")

    # start from square law through the two window ends
    root = np.sqrt(current)
    slope = (root[-1] - root[0]) / (vgs[-1] - vgs[0])
    if not slope > 0:
        raise ModelError(f"drain current does not rise with gate voltage near {at_vgs:.4f} V")
    n_start = 1.3
    start = [vgs[0] - root[0] / slope, math.log(2 * n_start * slope ** 2), n_start]

    def residual(parameters):
        vt0, log_beta, n = parameters
        return Device(vt0, math.exp(log_beta), n, temp_c).vgs(current) - vgs

    # In strong inversion n and beta trade against each other, so the fit is judged by its residual
    # rather than by the solver's convergence flag.
    result = least_squares(residual, start, bounds=FIT_BOUNDS, x_scale=[0.1, 1, 0.1], max_nfev=400)
    worst_residual = float(np.max(np.abs(result.fun)))
    if not worst_residual <= FIT_TOLERANCE:
        raise ModelError(f"device fit near {at_vgs:.4f} V leaves {1e3 * worst_residual:.3f} mV of gate voltage")
    vt0, log_beta, n = result.x
    low, high = np.array(FIT_BOUNDS)
    near = BOUND_TOLERANCE * (high - low)
    on_bound = tuple(name for name, value, lower, upper, margin in zip(FIT_PARAMETERS, result.x, low, high, near)
                     if value - lower <= margin or upper - value <= margin)
    return Device(vt0, math.exp(log_beta), n, temp_c), worst_residual, on_bound


# BLOCKS SEEN THROUGH THEIR PORTS

@dataclass(frozen=True)
class Transfer:
    """Sampled port curve y(x), read only inside its sweep."""
    x: np.ndarray
    y: np.ndarray
    name: str

    @classmethod
    def from_sweep(cls, x, y, name):
        x = _vector(x, f"{name} sweep")
        y = _vector(y, f"{name} response")
        if x.size != y.size or x.size < 2:
            raise ModelError(f"{name} sweep has {x.size} inputs and {y.size} outputs")
        if np.all(np.diff(x) < 0):
            x, y = x[::-1], y[::-1]
        elif not np.all(np.diff(x) > 0):
            raise ModelError(f"{name} sweep is not monotonic")
        return cls(x, y, name)

    def __call__(self, value):
        if not self.x[0] <= value <= self.x[-1]:
            raise ModelError(f"{self.name} asked at {value:.4f} V, outside its sweep"
                             f" ({self.x[0]:.4f} to {self.x[-1]:.4f} V)")
        return float(np.interp(value, self.x, self.y))


@dataclass(frozen=True)
class Feedback:
    """Current returned into v: its curve against vogen at v_ref, and its output conductance."""
    current: Transfer
    v_ref: float
    conductance: float

    def __call__(self, vogen, v):
        return self.current(vogen) + self.conductance * (v - self.v_ref)


@dataclass(frozen=True)
class Channel:
    q1: Device
    q2: Device
    q3: Device
    q4: Device
    offset: Transfer  # vogen against vo
    feedback: Feedback
    buffer_offset: float  # vout - vo, V


@dataclass(frozen=True)
class LoopPoint:
    v: float
    vs: float
    vo: float
    vogen: float
    vout: float


# LOOP

def extractor_nodes(channel, vs):
    """v, vo and the current drawn into v for a given vs."""
    i2 = channel.q2.current(vs)  # Q1 carries Q2's current
    v = vs + channel.q1.vgs(i2)
    i4 = channel.q4.current(vs)  # Q3 carries Q4's current
    vo = v - channel.q3.vgs(i4)
    return v, vo, i2 + i4


def solve_loop(channel, vs_low, vs_high):
    """Loop point where the feedback returns exactly the current that Q1 and Q3 draw from v."""
    def excess(vs):
        v, vo, drawn = extractor_nodes(channel, vs)
        return channel.feedback(channel.offset(vo), v) - drawn

    low, high = excess(vs_low), excess(vs_high)
    if not (low > 0 > high):
        raise ModelError(f"no loop point between vs = {vs_low:.4f} and {vs_high:.4f} V"
                         f" (feedback excess {low:.3e} and {high:.3e} A)")
    vs = brentq(excess, vs_low, vs_high, xtol=1e-9)
    v, vo, _ = extractor_nodes(channel, vs)
    return LoopPoint(v, vs, vo, channel.offset(vo), vo + channel.buffer_offset)


# TEMPERATURE

@dataclass(frozen=True)
class NominalCurve:
    """vout of the product at tt against temperature, the firmware's conversion table."""
    temp_c: np.ndarray
    vout: np.ndarray

    def __post_init__(self):
        if self.temp_c.size < 2 or self.temp_c.size != self.vout.size:
            raise ModelError("nominal curve needs matching temperature and vout columns")
        if not np.all(np.diff(self.temp_c) > 0):
            raise ModelError("nominal curve temperatures do not rise")
        if not np.all(np.diff(self.vout) < 0):
            raise ModelError("nominal curve vout does not fall with temperature")

    def vout_at(self, temp_c):
        if not self.temp_c[0] <= temp_c <= self.temp_c[-1]:
            raise ModelError(f"{temp_c} C is outside the nominal curve")
        return float(np.interp(temp_c, self.temp_c, self.vout))

    def slope_at(self, temp_c):
        return float(np.interp(temp_c, self.temp_c, np.gradient(self.vout, self.temp_c)))

    def temperature(self, vout):
        """Temperature read from vout by linear interpolation between table rows."""
        if not self.vout[-1] <= vout <= self.vout[0]:
            raise ModelError(f"vout = {vout:.5f} V is outside the nominal curve"
                             f" ({self.vout[-1]:.5f} to {self.vout[0]:.5f} V)")
        return float(np.interp(vout, self.vout[::-1], self.temp_c[::-1]))


def read_curve(path):
    temp_c, vout = read_columns(path, 2, delimiter=",")
    return NominalCurve(temp_c, vout)


def temperature_errors(temp_c, vout, curve, trim_c=TRIM_C):
    """Estimated minus true temperature after the one-point trim at trim_c."""
    temp_c = _vector(temp_c, "temperatures")
    vout = _vector(vout, "vout")
    if temp_c.size != vout.size:
        raise ModelError(f"{temp_c.size} temperatures but {vout.size} outputs")
    at_trim = np.flatnonzero(np.isclose(temp_c, trim_c))
    if at_trim.size != 1:
        raise ModelError(f"the trim needs exactly one output at {trim_c} C")
    trim = vout[at_trim[0]] - curve.vout_at(trim_c)
    estimated = np.array([curve.temperature(value - trim) for value in vout])
    return estimated - temp_c


def noise_kelvin(noise_v, trim_noise_v, curve, temp_c):
    """3 sigma of one reading and of the trim's mean, in kelvin at each temperature."""
    noise_v = _vector(noise_v, "noise")
    temp_c = _vector(temp_c, "temperatures")
    if noise_v.size != temp_c.size:
        raise ModelError("noise needs one value at each temperature")
    if not (math.isfinite(trim_noise_v) and trim_noise_v >= 0):
        raise ModelError("trim noise is not a finite, non-negative value")
    sigma = np.sqrt(noise_v ** 2 + trim_noise_v ** 2)
    slope = np.array([abs(curve.slope_at(value)) for value in temp_c])
    return 3 * sigma / slope


def average_gain(frequency, count=TRIM_READINGS, period=READING_PERIOD):
    """Power gain |H(f)|^2 of the mean of count readings taken period apart."""
    phase = np.pi * np.asarray(frequency, dtype=float) * period
    numerator = np.sin(count * phase)
    denominator = count * np.sin(phase)
    # at multiples of the reading rate every reading sees the same phase
    aliased = np.abs(denominator) < 1e-12 * count
    ratio = np.divide(numerator, denominator, out=np.ones_like(phase), where=~aliased)
    return ratio ** 2


def mean_noise(frequency, density, count=TRIM_READINGS, period=READING_PERIOD):
    """rms of the mean of count readings taken period apart, from the one-sided output noise density
    in V/rtHz, integrated between the spectrum's ends.

    sigma^2 = integral of S(f) |H(f)|^2 df. Up to COMB_RATES reading rates |H|^2 is resolved lobe by lobe,
    and above it is replaced by its mean over a reading rate, 1/count.
    """
    frequency = _vector(frequency, "noise frequencies")
    density = _vector(density, "noise density")
    if frequency.size != density.size or frequency.size < 2:
        raise ModelError(f"noise spectrum has {frequency.size} frequencies and {density.size} densities")
    if np.all(np.diff(frequency) < 0):
        frequency, density = frequency[::-1], density[::-1]
    elif not np.all(np.diff(frequency) > 0):
        raise ModelError("noise frequencies are not monotonic")
    if frequency[0] <= 0 or np.any(density <= 0):
        raise ModelError("noise spectrum holds a frequency or density that is not positive")

    def power(at):
        return np.exp(np.interp(np.log(at), np.log(frequency), 2 * np.log(density)))

    low, high = frequency[0], frequency[-1]
    split = min(high, COMB_RATES / period)
    lobe = 1 / (count * period)
    grid = np.union1d(np.geomspace(low, split, 2000), np.arange(low, split, lobe / LOBE_POINTS))
    variance = np.trapezoid(power(grid) * average_gain(grid, count, period), grid)
    if high > split:
        above = np.geomspace(split, high, 2000)
        variance += np.trapezoid(power(above), above) / count
    return math.sqrt(variance)


def hold_noise(temp_c, capacitance=HOLD_F, count=1):
    """kT/C of the sampling capacitor, for one reading or the mean of count readings."""
    return np.sqrt(BOLTZMANN * (np.asarray(temp_c) + ZERO_C) / (capacitance * count))


def sampled_noise(output_rms, temp_c, capacitance=HOLD_F):
    """Output noise with the kT/C of the sampling capacitor added."""
    return np.hypot(output_rms, hold_noise(temp_c, capacitance))


def trim_noise(frequency, density, temp_c=TRIM_C, count=TRIM_READINGS, period=READING_PERIOD):
    """rms of the trim's mean of count readings: the output spectrum through the average, and the
    sampling capacitor's kT/C, which is independent from one reading to the next."""
    return math.hypot(mean_noise(frequency, density, count, period), hold_noise(temp_c, count=count))


def worst(values):
    """Signed value of largest magnitude, the first one on a tie."""
    values = _vector(values, "values")
    return float(values[np.argmax(np.abs(values))])


# DATA

def read_columns(path, count, delimiter=None):
    """Numeric columns of a table; lines starting with # are comments."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ModelError(f"{path}: cannot read ({error.strerror or error})") from None
    rows = []
    header_seen = False
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = [field.strip() for field in line.split(delimiter)]
        if len(fields) != count:
            raise ModelError(f"{path}, line {number}: expected {count} columns, got {len(fields)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            # one row of column names may lead the data
            if not rows and not header_seen and all(field.isidentifier() for field in fields):
                header_seen = True
                continue
            raise ModelError(f"{path}, line {number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise ModelError(f"{path}, line {number}: non-finite value in {line.strip()!r}")
        rows.append(values)
    if not rows:
        raise ModelError(f"{path}: holds no data")
    return tuple(np.array(column) for column in zip(*rows))


def _vector(values, name):
    if values is None:
        raise ModelError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{name} is not numeric") from None
    if array.ndim != 1 or array.size == 0:
        raise ModelError(f"{name} must be a flat, non-empty sequence")
    if not np.all(np.isfinite(array)):
        raise ModelError(f"{name} holds a non-finite value")
    return array
