import numpy as np
import pytest

from hoats.reference import SweepError, read_sweep, tangent_threshold

VT = 0.75
K = 5e-6
LEAKAGE = 1e-15

VT0 = 0.78
N = 1.5
UT = 0.0257
IS = 1e-7


def gate_sweep():
    return np.round(np.arange(300, 1601) * 1e-3, 6)


def square_law(vgs):
    overdrive = np.clip(vgs - VT, 0.0, None)
    return K * overdrive**2 + LEAKAGE


def ekv(vgs):
    x = (vgs - VT0) / (2 * N * UT)
    return IS * np.log1p(np.exp(x)) ** 2


def ekv_threshold(vgs0):
    x = (vgs0 - VT0) / (2 * N * UT)
    return vgs0 - 2 * N * UT * np.log1p(np.exp(x)) * (1 + np.exp(-x))


def test_square_law_intercept():
    vgs = gate_sweep()
    assert tangent_threshold(vgs, square_law(vgs), 1.0) == pytest.approx(VT, abs=1e-4)


def test_ekv_matches_closed_form():
    vgs = gate_sweep()
    current = ekv(vgs)

    # tangent points far enough apart that the wrong one cannot pass
    assert abs(ekv_threshold(0.95) - ekv_threshold(1.05)) > 1e-3

    for vgs0 in (0.95, 1.05):
        assert tangent_threshold(vgs, current, vgs0) == pytest.approx(ekv_threshold(vgs0), abs=1e-3)


def test_sweep_direction():
    vgs = gate_sweep()
    current = ekv(vgs)
    rising = tangent_threshold(vgs, current, 1.0)
    falling = tangent_threshold(vgs[::-1], current[::-1], 1.0)
    assert falling == pytest.approx(rising, abs=1e-6)


def test_read_sweep(tmp_path):
    vgs = gate_sweep()
    current = square_law(vgs)

    # scale column repeated for a second vector, as wrdata writes it
    path = tmp_path / "sweep.data"
    np.savetxt(path, np.column_stack([vgs, current, vgs, -current]), fmt="% .8e")

    read_vgs, read_current = read_sweep(path)
    assert np.allclose(read_vgs, vgs, rtol=1e-8)
    assert np.allclose(read_current, current, rtol=1e-8)
    assert tangent_threshold(read_vgs, read_current, 1.0) == pytest.approx(VT, abs=1e-4)


# REFUSED FILES

def test_missing_file(tmp_path):
    with pytest.raises(SweepError, match="absent.data"):
        read_sweep(tmp_path / "absent.data")


def test_empty_file(tmp_path):
    path = tmp_path / "empty.data"
    path.write_text("")
    with pytest.raises(SweepError, match="empty.data"):
        read_sweep(path)


def test_garbled_line(tmp_path):
    path = tmp_path / "garbled.data"
    path.write_text(" 3.0e-01  1.0e-12\n 3.1e-01  current\n 3.2e-01  1.2e-12\n")
    with pytest.raises(SweepError, match="line 2"):
        read_sweep(path)


# REFUSED SWEEPS

def refused_sweeps():
    vgs = gate_sweep()
    current = square_law(vgs)
    with_nan = current.copy()
    with_nan[700] = np.nan
    return {
        "four points": (vgs[:4], current[:4], vgs[1]),
        "unequal lengths": (vgs, current[:-1], 1.0),
        "nan": (vgs, with_nan, 1.0),
        "below sweep": (vgs, current, 0.2),
        "above sweep": (vgs, current, 1.7),
        "sign swapped": (vgs, -current, 1.0),
    }


@pytest.mark.parametrize("case", refused_sweeps().keys())
def test_refused_sweep(case):
    vgs, current, vgs_at = refused_sweeps()[case]
    with pytest.raises(SweepError):
        tangent_threshold(vgs, current, vgs_at)
