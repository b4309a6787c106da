# ==============================================================================
# test_measure.py   Known answers and bad input for geoar.measure
# ==============================================================================

import numpy as np
import pytest

from geoar import measure


def bit_rows(codes, vdd=1.2):
    return np.array([[vdd * ((code >> bit) & 1) for bit in range(5, -1, -1)] for code in codes])


def test_codes_msb_first():
    codes = measure.codes_from_bits(bit_rows([0, 1, 16, 32, 5]), 1.2)
    assert list(codes) == [0, 1, 16, 32, 5]


def test_undecided_bit_fails():
    rows = bit_rows([16])
    rows[0, 3] = 0.6
    with pytest.raises(measure.MeasurementError):
        measure.codes_from_bits(rows, 1.2)


def test_mean_code_error_sign_and_scale():
    # 0.8 of full scale is 12.8 LSB; codes 28 and 29 (y = 12, 13) alternate
    codes = [28, 29, 29, 29, 28] * 20
    mean, error = measure.mean_code_error(codes, 0.8)
    assert mean == pytest.approx(12.6)
    assert error == pytest.approx(-0.2)
    mean, error = measure.mean_code_error([4] * 10, -0.7)
    assert mean == pytest.approx(-12.0)
    assert error == pytest.approx(-0.8)


def test_mean_code_rejects_bad_input():
    with pytest.raises(measure.MeasurementError):
        measure.mean_code_error([], 0.1)
    with pytest.raises(measure.MeasurementError):
        measure.mean_code_error([16, 40], 0.1)


def test_rising_edges_after():
    time = np.arange(10.0)
    signal = np.array([1, 0, 1, 1, 0, 0, 1, 0, 1, 1], dtype=float)
    assert measure.rising_edges(time, signal, 0.5) == 3
    assert measure.rising_edges(time, signal, 0.5, after=3.0) == 2
    assert measure.rising_edges(time, 1 - signal, 0.5) == 3


def test_sample_takes_last_point_before():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([[0], [10], [20], [30]])
    assert list(measure.sample(time, values, [0.5, 2.0, 2.9])[:, 0]) == [0, 20, 20]
    with pytest.raises(measure.MeasurementError):
        measure.sample(time, values, [3.5])


def test_read_wrdata_shape(tmp_path):
    good = tmp_path / "good.data"
    good.write_text("0 1 0 2\n1 3 1 4\n")
    time, values = measure.read_wrdata(good, 2)
    assert list(time) == [0, 1]
    assert values.tolist() == [[1, 2], [3, 4]]
    with pytest.raises(measure.MeasurementError):
        measure.read_wrdata(good, 3)
    garbled = tmp_path / "garbled.data"
    garbled.write_text("0 1 0 x\n")
    with pytest.raises(measure.MeasurementError):
        measure.read_wrdata(garbled, 2)
    with pytest.raises(measure.MeasurementError):
        measure.read_wrdata(tmp_path / "missing.data", 2)
