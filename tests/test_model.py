import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

from hoats import model, model_bench
from hoats.model import Channel, Device, Feedback, ModelError, NominalCurve, Transfer

ROOT = Path(__file__).resolve().parent.parent
UNITS = ROOT / "build" / "layout" / "hoats_extractor.units"

BETA = 12e-6  # A/V^2, unit device
N = 1.3
VT_27 = 0.776
VT_SLOPE = -1.3e-3  # V/K
OVERDRIVE_SLOPE = 0.845e-3  # V/K of absolute temperature, offset generator
TEMPS = (-40, -15, 10, 27, 50, 75, 100, 125)


@dataclass(frozen=True)
class SquareLaw:
    vt0: float
    beta: float

    def current(self, vgs):
        return self.beta / (2 * N) * max(vgs - self.vt0, 0.0) ** 2

    def vgs(self, current):
        return self.vt0 + math.sqrt(2 * N * current / self.beta)


def threshold(temp_c):
    return VT_27 + VT_SLOPE * (temp_c - 27)


def shift_of_offset_generator(temp_c):
    return OVERDRIVE_SLOPE * (temp_c + model.ZERO_C)


def square_law_channel(temp_c, q4_gain=4.0, shifts=None):
    """Extractor of square-law units, with offset generator and feedback that behave as planned."""
    shifts = shifts or {}
    vt = threshold(temp_c)
    q1, q2, q3 = (SquareLaw(vt + shifts.get(name, 0.0), BETA) for name in ("q1", "q2", "q3"))
    q4 = SquareLaw(vt + shifts.get("q4", 0.0), q4_gain * BETA)
    q9 = SquareLaw(vt, 5 * BETA)
    vo = np.linspace(vt - 0.2, vt + 0.2, 401)
    offset = Transfer.from_sweep(vo, vo + shift_of_offset_generator(temp_c), "offset generator")
    vogen = np.linspace(vt, vt + 0.8, 801)
    returned = Transfer.from_sweep(vogen, [q9.current(level) for level in vogen], "feedback")
    return Channel(q1, q2, q3, q4, offset, Feedback(returned, 2.0, 0.0), 0.0)


def solve(channel, temp_c):
    vs_guess = threshold(temp_c) + shift_of_offset_generator(temp_c)
    return model.solve_loop(channel, vs_guess - 0.1, vs_guess + 0.1)


def linear_curve():
    temps = np.arange(-55.0, 146.0, 5.0)
    return NominalCurve(temps, threshold(temps))


# DEVICE LAW

def test_device_vgs_inverts_current():
    device = Device(0.78, 12e-6, 1.3, 27.0)
    vgs = np.linspace(0.6, 1.4, 9)
    assert np.allclose(device.vgs(device.current(vgs)), vgs, atol=1e-9)


def test_device_reaches_square_law_in_strong_inversion():
    device = Device(0.78, 12e-6, 1.3, 27.0)
    assert device.current(2.78) == pytest.approx(12e-6 / (2 * 1.3) * 2.0 ** 2, rel=0.03)


def test_fit_recovers_an_ekv_device():
    truth = Device(0.7412, 9.3e-6, 1.27, 50.0)
    vgs = np.round(np.arange(0.85, 1.25, 0.002), 6)
    fitted, residual, on_bound = model.fit_device(vgs, truth.current(vgs), 50.0, 1.05)
    assert fitted.vt0 == pytest.approx(truth.vt0, abs=1e-4)
    assert fitted.beta == pytest.approx(truth.beta, rel=1e-3)
    assert fitted.n == pytest.approx(truth.n, rel=1e-3)
    assert residual < 1e-6
    assert on_bound == ()


def test_fit_reports_a_slope_factor_on_its_bound():
    # A square-law device has no weak-inversion bend, so n can only run to its lower bound.
    vgs = np.round(np.arange(0.95, 1.25, 0.002), 6)
    current = 12e-6 / 2 * (vgs - 0.78) ** 2
    _, _, on_bound = model.fit_device(vgs, current, 27.0, 1.1)
    assert on_bound == ("n",)


def test_fit_refuses_a_window_outside_the_sweep():
    truth = Device(0.78, 12e-6, 1.3, 27.0)
    vgs = np.arange(0.9, 1.1, 0.002)
    with pytest.raises(ModelError, match="fewer than"):
        model.fit_device(vgs, truth.current(vgs), 27.0, 1.3)


def test_fit_refuses_a_negative_current():
    vgs = np.arange(0.9, 1.1, 0.002)
    with pytest.raises(ModelError, match="not positive"):
        model.fit_device(vgs, -Device(0.78, 12e-6, 1.3, 27.0).current(vgs), 27.0, 1.0)


# LOOP

@pytest.mark.parametrize("temp_c", [-40.0, 27.0, 125.0])
def test_square_law_loop_gives_the_threshold(temp_c):
    point = solve(square_law_channel(temp_c), temp_c)
    assert point.vo == pytest.approx(threshold(temp_c), abs=1e-8)
    assert point.v == pytest.approx(2 * point.vs, abs=1e-8)
    assert point.vogen == pytest.approx(point.vs, abs=1e-6)  # feedback curve read linearly


def test_buffer_offset_adds_to_vout():
    channel = square_law_channel(27.0)
    shifted = Channel(*[getattr(channel, name) for name in ("q1", "q2", "q3", "q4", "offset", "feedback")], -0.8e-3)
    assert solve(shifted, 27.0).vout - solve(channel, 27.0).vout == pytest.approx(-0.8e-3, abs=1e-9)


def test_loop_without_a_crossing_fails():
    with pytest.raises(ModelError, match="no loop point"):
        model.solve_loop(square_law_channel(27.0), 1.2, 1.3)


def test_q4_gain_two_percent_high_after_trim():
    # vo = VT + c ov with c = 2 - 2 sqrt(1.02). Q9's five units against Q2 and Q4's 5.08 set
    # ov = k (vo - VT + shift) with k = sqrt(5 / 5.08), so ov = k shift / (1 - k c).
    c = 2 - 2 * math.sqrt(1.02)
    k = math.sqrt(5 / 5.08)

    def overdrive(temp_c):
        return k * shift_of_offset_generator(temp_c) / (1 - k * c)

    expected = c * (overdrive(125) - overdrive(27)) / VT_SLOPE
    assert expected == pytest.approx(1.23, abs=0.01)

    vout = [solve(square_law_channel(temp_c, q4_gain=4.08), temp_c).vout for temp_c in TEMPS]
    errors = model.temperature_errors(TEMPS, vout, linear_curve())
    assert errors[TEMPS.index(125)] == pytest.approx(expected, abs=0.01)
    assert errors[TEMPS.index(27)] == pytest.approx(0.0, abs=1e-9)
    assert model.worst(errors) == errors[TEMPS.index(125)]

    nominal = [solve(square_law_channel(temp_c), temp_c).vout for temp_c in TEMPS]
    assert np.abs(model.temperature_errors(TEMPS, nominal, linear_curve())).max() < 1e-3


def test_gradient_across_the_placed_extractor():
    # A PA 120 um away gives about 0.017 K/um. The units sit where the layout script put them.
    if not UNITS.exists():
        pytest.fail(f"{UNITS} is missing, run make layout")
    placed = {}
    for line in UNITS.read_text().splitlines():
        name, x, y = line.split()
        placed[name] = np.array([float(x), float(y)])
    assert sorted(placed) == ["Q1", "Q2", "Q3", "Q4A", "Q4B", "Q4C", "Q4D"]
    weights = {"Q1": 1.0, "Q2": -1.0, "Q3": -1.0, "Q4A": 0.5, "Q4B": 0.5, "Q4C": 0.5, "Q4D": 0.5}
    centroid = sum(weights[name] * placed[name] for name in placed)

    gradient_k_um = 0.017
    for axis, label in ((np.array([0.0, 1.0]), "towards the heat"), (np.array([1.0, 0.0]), "along the edge")):
        temperature = {name: gradient_k_um * float(placed[name] @ axis) for name in placed}
        shifts = {"q1": VT_SLOPE * temperature["Q1"], "q2": VT_SLOPE * temperature["Q2"],
                  "q3": VT_SLOPE * temperature["Q3"],
                  "q4": VT_SLOPE * np.mean([temperature[f"Q4{unit}"] for unit in "ABCD"])}
        uniform = solve(square_law_channel(27.0), 27.0).vout
        graded = solve(square_law_channel(27.0, shifts=shifts), 27.0).vout
        expected = VT_SLOPE * gradient_k_um * float(centroid @ axis)
        assert graded - uniform == pytest.approx(expected, abs=1e-7)
        error_c = linear_curve().temperature(graded) - linear_curve().temperature(uniform)
        print(f"gradient {gradient_k_um} K/um {label}: vout moves {1e6 * (graded - uniform):+.1f} uV,"
              f" the channel reads {error_c:+.3f} K off the temperature at Q2")
    assert abs(centroid[1]) < 0.01


# TEMPERATURE AND NOISE

def test_steeper_output_reads_high_when_hot_and_low_when_cold():
    temps = np.array(TEMPS, dtype=float)
    vout = threshold(27.0) + 1.1 * VT_SLOPE * (temps - 27) + 0.005
    errors = model.temperature_errors(temps, vout, linear_curve())
    assert errors[-1] == pytest.approx(0.1 * 98, abs=1e-6)
    assert errors[0] == pytest.approx(-0.1 * 67, abs=1e-6)


@pytest.mark.parametrize("values, expected", [([1.0, -3.0, 2.0], -3.0), ([-3.0, 1.0, 2.0], -3.0),
                                              ([2.0, -1.0, 3.0], 3.0), ([3.0, 2.0, -1.0], 3.0)])
def test_worst_picks_the_largest_magnitude_in_either_order(values, expected):
    assert model.worst(values) == expected


def test_trim_needs_the_trim_temperature():
    with pytest.raises(ModelError, match="exactly one output at 27"):
        model.temperature_errors([-40.0, 125.0], [0.86, 0.63], linear_curve())


def test_reading_outside_the_curve_fails():
    with pytest.raises(ModelError, match="outside the nominal curve"):
        linear_curve().temperature(0.2)


def test_sampled_noise_adds_kt_over_c():
    assert model.sampled_noise(0.0, 27.0) == pytest.approx(45.5e-6, rel=0.01)
    assert model.sampled_noise(100e-6, 27.0) == pytest.approx(math.hypot(100e-6, 45.5e-6), rel=0.01)


def test_noise_in_kelvin_counts_the_trim_mean():
    kelvin = model.noise_kelvin([200e-6, 200e-6, 300e-6], 50e-6, linear_curve(), [-40.0, 27.0, 125.0])
    assert kelvin[1] == pytest.approx(3 * math.hypot(200e-6, 50e-6) / 1.3e-3, rel=1e-6)
    assert kelvin[2] == pytest.approx(3 * math.hypot(300e-6, 50e-6) / 1.3e-3, rel=1e-6)


# AVERAGED TRIM READING

PERIOD = model.READING_PERIOD


def white(top, density=100e-9):
    """Flat density from far below the reading rate up to top, and its one-reading rms."""
    frequency = np.geomspace(1e-3, top, 400)
    return frequency, np.full(frequency.size, density), density * math.sqrt(top - 1e-3)


def test_mean_of_sixteen_readings_quarters_white_noise():
    frequency, density, sigma = white(100 / PERIOD)
    assert model.mean_noise(frequency, density, 16, PERIOD) == pytest.approx(sigma / 4, rel=0.01)


def test_mean_of_four_readings_halves_white_noise():
    frequency, density, sigma = white(40 / PERIOD)
    assert model.mean_noise(frequency, density, 4, PERIOD) == pytest.approx(sigma / 2, rel=0.01)


def test_white_noise_above_the_resolved_lobes():
    frequency, density, sigma = white(1e4 / PERIOD)
    assert model.mean_noise(frequency, density, 16, PERIOD) == pytest.approx(sigma / 4, rel=0.01)


def test_flicker_noise_is_common_to_the_readings():
    frequency = np.geomspace(1, 1e6, 200)
    density = 1e-6 / np.sqrt(frequency)
    sigma = 1e-6 * math.sqrt(math.log(1e6))
    ratio = model.mean_noise(frequency, density, 16, PERIOD) / sigma
    assert 0.7 < ratio < 0.85  # about 0.78 by hand, against 0.25 for white noise


def test_noise_at_the_reading_rate_is_not_averaged():
    # a narrow band at the reading rate aliases to the same value in every reading
    frequency = np.linspace(0.999 / PERIOD, 1.001 / PERIOD, 50)
    density = np.full(frequency.size, 1e-6)
    sigma = 1e-6 * math.sqrt(frequency[-1] - frequency[0])
    assert model.mean_noise(frequency, density, 16, PERIOD) == pytest.approx(sigma, rel=0.01)


def test_noise_at_half_the_reading_rate_cancels():
    frequency = np.linspace(0.4999 / PERIOD, 0.5001 / PERIOD, 50)
    density = np.full(frequency.size, 1e-6)
    sigma = 1e-6 * math.sqrt(frequency[-1] - frequency[0])
    assert model.mean_noise(frequency, density, 16, PERIOD) < 0.01 * sigma


def test_spectrum_in_either_order():
    frequency = np.geomspace(1, 1e8, 81)
    density = 200e-9 / np.sqrt(1 + (frequency / 150e3) ** 4) + 1e-6 / np.sqrt(frequency)
    rising = model.mean_noise(frequency, density)
    assert model.mean_noise(frequency[::-1], density[::-1]) == pytest.approx(rising, rel=1e-12)


def test_trim_noise_adds_the_mean_kt_over_c():
    frequency, density, _ = white(100 / PERIOD, density=1e-15)
    assert model.trim_noise(frequency, density) == pytest.approx(45.5e-6 / 4, rel=0.01)


@pytest.mark.parametrize("frequency, density, message", [
    (None, [1e-7, 1e-7], "missing"),
    ([1.0, 10.0], None, "missing"),
    ([1.0, 10.0, 100.0], [1e-7, 1e-7], "frequencies and"),
    ([1.0, 100.0, 10.0], [1e-7, 1e-7, 1e-7], "not monotonic"),
    ([1.0, 10.0], [1e-7, 0.0], "not positive"),
    ([1.0, 10.0], [1e-7, float("nan")], "non-finite"),
])
def test_bad_spectrum_fails(frequency, density, message):
    with pytest.raises(ModelError, match=message):
        model.mean_noise(frequency, density)


# CHARACTERISATION DATA

def test_missing_data_fails(tmp_path):
    with pytest.raises(ModelError, match="cannot read"):
        model.read_columns(tmp_path / "q4_0.dat", 3)


@pytest.mark.parametrize("text, message", [
    ("0.9 0.9 1e-7\n0.902 0.902 x1e-7\n", "line 2: not a number"),
    ("0.9 0.9 1e-7\n0.902 0.902\n", "expected 3 columns"),
    ("0.9 0.9 nan\n", "non-finite"),
    ("# nothing\n", "no data"),
])
def test_bad_data_fails(tmp_path, text, message):
    path = tmp_path / "q4_0.dat"
    path.write_text(text)
    with pytest.raises(ModelError, match=message):
        model.read_columns(path, 3)


def test_curve_that_rises_fails(tmp_path):
    path = tmp_path / "curve.csv"
    path.write_text("temp_c,vout_v\n-40,0.86\n27,0.87\n125,0.63\n")
    with pytest.raises(ModelError, match="does not fall"):
        model.read_curve(path)


def test_committed_curve_reads_and_spans_the_range():
    curve = model.read_curve(ROOT / "hoats" / "nominal_curve.csv")
    assert curve.temp_c[0] <= -50 and curve.temp_c[-1] >= 140
    assert -1.5e-3 < curve.slope_at(27.0) < -1.3e-3


def test_sweep_out_of_order_fails():
    with pytest.raises(ModelError, match="not monotonic"):
        Transfer.from_sweep([0.7, 0.9, 0.8], [1.0, 1.1, 1.2], "offset generator")


def test_transfer_refuses_a_point_outside_its_sweep():
    transfer = Transfer.from_sweep([0.8, 0.7, 0.6], [1.1, 1.0, 0.9], "offset generator")
    assert transfer(0.65) == pytest.approx(0.95)
    with pytest.raises(ModelError, match="outside its sweep"):
        transfer(0.9)


# BENCH OUTPUT

def bench_log(draws_q1="1e-3"):
    lines = [f"channel {index} 0.77 2.05 1.02 0.773 1.02 1.9" for index in range(2)]
    lines += [f"noise {index} 2.5e-4" for index in range(2)]
    lines += [f"buffer {index} 0.7725" for index in range(2)]
    for deck in ("channel", *model_bench.BLOCK_DECKS):
        draw = draws_q1 if deck == "q1" else "1e-3"
        lines += [f"draws {deck}", f"@m.{'xdut.xcore.' if deck == 'channel' else ''}xextractor.x0"
                                   f".msky130_fd_pr__nfet_g5v0d10v5[delvto] = {draw}"]
    return "\n".join(lines) + "\n"


FOUND = [("hoats_extractor", "x0", "sky130_fd_pr__nfet_g5v0d10v5")]


def test_bench_log_reads():
    channel, noise, buffer = model_bench.parse_log(bench_log(), (27, 125), FOUND)
    assert channel[1][3] == 0.773 and noise[0] == 2.5e-4 and buffer[1] == 0.7725


def test_bench_log_missing_a_temperature_fails():
    log = bench_log().replace("noise 1 2.5e-4\n", "")
    with pytest.raises(SystemExit):
        model_bench.parse_log(log, (27, 125), FOUND)


def test_bench_log_garbled_fails():
    log = bench_log().replace("channel 1 0.77", "channel 1 O.77")
    with pytest.raises(SystemExit):
        model_bench.parse_log(log, (27, 125), FOUND)


def test_bench_log_with_other_draws_fails():
    with pytest.raises(SystemExit):
        model_bench.parse_log(bench_log(draws_q1="2e-3"), (27, 125), FOUND)


# NOISE TERMS OF THE MODEL BENCH

TERMS = """inoise_total = 1.0e-02
onoise_total = 4.358899e-05
onoise_total.m.xdut.xcore.xextractor.x0.msky130_fd_pr__nfet_g5v0d10v5 = 3.162278e-05
onoise_total.m.xdut.xcore.xextractor.x0.msky130_fd_pr__nfet_g5v0d10v5.id = 3.0e-05
onoise_total.m.xdut.xcore.xextractor.x0.msky130_fd_pr__nfet_g5v0d10v5.1overf = 1.0e-05
onoise_total.m.xdut.xbuffer.xmp1.msky130_fd_pr__pfet_g5v0d10v5.id = 2.0e-05
onoise_total_r.xdut.xbuffer.xrz.x0.rbody_thermal = 2.0e-05
onoise_total_r.xdut.xbuffer.xrf1.x0.rbody_thermal = 1.0e-05
onoise_total_r.xdut.xbuffer.xrf1.x0.rbody_1overf = 0.0e+00
onoise_total.m.xdut.xstartup.xms6.msky130_fd_pr__nfet_g5v0d10v5.id = -nan
onoise_total_rsupply_thermal = 1.0e-08
"""


FILTER = {"xdut.xbuffer.xrf1"}

# Buffers cut down to their resistors, as xschem and as Magic's extraction name them
SCHEMATIC_FILTER = """.subckt hoats_buffer vdd en pbias inp filtered gate inn out vss
XRF1A rf1 inp vss sky130_fd_pr__res_high_po_0p35 L=30 mult=1 m=1
XRF1B filter1 rf1 vss sky130_fd_pr__res_high_po_0p35 L=30 mult=1 m=1
XRF2A filtered filter1 vss sky130_fd_pr__res_high_po_0p35 L=30 mult=1 m=1
XRZ comp first vss sky130_fd_pr__res_high_po_0p35 L=30 mult=1 m=1
XMP1 first gate tail tail sky130_fd_pr__pfet_g5v0d10v5 L=8 W=10 nf=1 m=1
.ends
"""
EXTRACTED_FILTER = """.subckt hoats_buffer vdd en pbias inp filtered gate inn
+ out vss
X1 vss vss vss sky130_fd_pr__res_high_po_0p35 l=30
X7 net_2_5 filtered vss sky130_fd_pr__res_high_po_0p35 l=30
X28 net_1_8 inp vss sky130_fd_pr__res_high_po_0p35 l=30
X30 net_12_6 bias vss sky130_fd_pr__res_high_po_0p35 l=30
X31 net_1_8 net_2_5 vss sky130_fd_pr__res_high_po_0p35 l=30
X40 first gate tail tail sky130_fd_pr__pfet_g5v0d10v5 w=7.2 l=11.52
.ends
"""


def test_filter_units_from_the_schematic(tmp_path):
    (tmp_path / "cells.spice").write_text(SCHEMATIC_FILTER)
    assert model_bench.filter_units(tmp_path / "cells.spice") == {"xdut.xbuffer.xrf1a", "xdut.xbuffer.xrf1b",
                                                                   "xdut.xbuffer.xrf2a"}


def test_filter_units_from_the_extracted_buffer(tmp_path):
    (tmp_path / "cells.spice").write_text(EXTRACTED_FILTER)
    assert model_bench.filter_units(tmp_path / "cells.spice") == {"xdut.xbuffer.x28", "xdut.xbuffer.x31",
                                                                   "xdut.xbuffer.x7"}


def test_filter_units_with_a_branch_fail(tmp_path):
    (tmp_path / "cells.spice").write_text(EXTRACTED_FILTER.replace("X30 net_12_6 bias", "X30 net_1_8 bias"))
    with pytest.raises(SystemExit):
        model_bench.filter_units(tmp_path / "cells.spice")


def test_filter_units_without_the_filtered_port_fail(tmp_path):
    (tmp_path / "cells.spice").write_text(SCHEMATIC_FILTER.replace("inp filtered gate inn", "inp inn")
                                          .replace("first gate tail", "first filtered tail"))
    with pytest.raises(SystemExit):
        model_bench.filter_units(tmp_path / "cells.spice")


def test_filter_units_without_the_buffer_fail(tmp_path):
    (tmp_path / "cells.spice").write_text(".subckt hoats_offset vdd v vo vogen vss\n.ends\n")
    with pytest.raises(SystemExit):
        model_bench.filter_units(tmp_path / "cells.spice")


def write_terms(tmp_path, text):
    (tmp_path / model_bench.NOISE_TERMS).write_text(text)
    return tmp_path


def test_noise_terms_by_group(tmp_path):
    terms = model_bench.noise_terms(write_terms(tmp_path, TERMS), 43.58899e-6, FILTER)
    assert terms["core"] == pytest.approx(30e-6, rel=1e-6)
    assert terms["buffer"] == pytest.approx(math.hypot(20e-6, 20e-6), rel=1e-6)
    assert terms["filter"] == pytest.approx(10e-6, rel=1e-6)
    assert terms["flicker"] == pytest.approx(10e-6, rel=1e-6)


def test_noise_terms_that_miss_the_total_fail(tmp_path):
    with pytest.raises(SystemExit):
        model_bench.noise_terms(write_terms(tmp_path, TERMS), 50e-6, FILTER)


def test_noise_terms_with_a_garbled_value_fail(tmp_path):
    with pytest.raises(SystemExit):
        model_bench.noise_terms(write_terms(tmp_path, TERMS.replace("xrz.x0.rbody_thermal = 2.0e-05",
                                                                    "xrz.x0.rbody_thermal = two")), 43.58899e-6, FILTER)


def test_noise_terms_missing_fail(tmp_path):
    with pytest.raises(SystemExit):
        model_bench.noise_terms(tmp_path, 50e-6, FILTER)
