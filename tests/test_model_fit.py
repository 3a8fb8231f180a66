import math

import pytest

import model
from measure import MeasureError

FREE = 200e6


def start_edges(phase0, fast_error, fast, slow_error, slow, run=40e-9, count=30):
    """Rising edges of a start with a known phase and two decaying frequency errors."""
    def cycles(age):
        return phase0 + FREE * (age + fast_error * fast * (1 - math.exp(-age / fast))
                                + slow_error * slow * (1 - math.exp(-age / slow)))
    edges = []
    for number in range(1, count + 1):
        low, high = 0.0, 1e-6
        for _ in range(60):
            middle = (low + high) / 2
            low, high = (middle, high) if cycles(middle) < number else (low, middle)
        edges.append(run + low)
    return run, edges


# START

def test_start_fit_recovers_known_start():
    run, edges = start_edges(-0.2, 0.25, 8e-9, 0.025, 30e-9)
    fit = model.fit_start(FREE, run, edges)
    assert fit["phase"] == pytest.approx(-0.2, abs=0.002)
    assert fit["fast_error"] == pytest.approx(0.25, rel=0.02)
    assert fit["fast_settle"] == pytest.approx(8e-9, rel=0.02)
    assert fit["slow_error"] == pytest.approx(0.025, rel=0.05)
    assert fit["slow_settle"] == pytest.approx(30e-9, rel=0.05)


def test_start_fit_from_a_later_edge():
    run, edges = start_edges(-0.2, 0.25, 8e-9, 0.025, 30e-9)
    fit = model.fit_start(FREE, run, edges[2:], 3)
    assert fit["phase"] == pytest.approx(-0.2, abs=0.002)
    assert fit["fast_error"] == pytest.approx(0.25, rel=0.02)
    shifted = model.fit_start(FREE, run, edges[2:], 2)
    assert shifted["phase"] == pytest.approx(-1.2, abs=0.002)


def test_start_fit_tells_fast_from_slow_sign():
    run, edges = start_edges(-0.1, -0.2, 6e-9, 0.02, 40e-9)
    fit = model.fit_start(FREE, run, edges)
    assert fit["fast_error"] < 0 < fit["slow_error"]


def test_start_fit_needs_edges():
    run, edges = start_edges(-0.2, 0.25, 8e-9, 0.025, 30e-9, count=5)
    with pytest.raises(MeasureError):
        model.fit_start(FREE, run, edges)


def test_start_fit_rejects_a_missing_edge():
    run, edges = start_edges(-0.2, 0.25, 8e-9, 0.025, 30e-9)
    with pytest.raises(MeasureError):
        model.fit_start(FREE, run, edges[:10] + edges[11:])


def test_line_and_solve():
    assert model.line([(1.0, 3.0), (2.0, 5.0), (3.0, 7.0)]) == pytest.approx((1.0, 2.0))
    assert model.line([(3.0, 7.0), (1.0, 3.0), (2.0, 5.0)]) == pytest.approx((1.0, 2.0))
    with pytest.raises(MeasureError):
        model.line([(1.0, 3.0), (1.0, 5.0)])
    assert model.solve([[2.0, 0.0], [0.0, 4.0]], [2.0, 2.0]) == pytest.approx([1.0, 0.5])
    assert model.solve([[1.0, 2.0], [2.0, 4.0]], [1.0, 2.0]) is None


def test_reference_crossing_before():
    # sin(2 pi f t + 90 deg) rises through zero at t = (k - 1/4) / f
    reference = 400e6
    crossing = model.reference_crossing_before(3e-9, reference, 90.0)
    assert crossing <= 3e-9 < crossing + 1 / reference
    assert math.sin(2 * math.pi * reference * crossing + math.pi / 2) == pytest.approx(0.0, abs=1e-9)
    assert math.cos(2 * math.pi * reference * crossing + math.pi / 2) > 0


# INJECTION CHARACTERISTIC

def test_stable_point_of_plain_adler():
    assert model.stable_point(0.0, 0.5) == pytest.approx(1.0 / 12.0, abs=1e-6)
    assert model.stable_point(0.0, -0.5) == pytest.approx(-1.0 / 12.0, abs=1e-6)
    with pytest.raises(MeasureError):
        model.stable_point(0.0, 1.2)


def test_characteristic_fit_recovers_harmonic_and_zero():
    up, down, harmonic, zero = 0.05, 0.04, -0.08, 0.3
    centre, span = (up - down) / 2, (up + down) / 2
    stable = {offset: (zero + model.stable_point(harmonic, (offset - centre) / span)) % 1.0
              for offset in (-0.03, -0.01, 0.01, 0.03)}
    fitted_harmonic, fitted_zero = model.fit_characteristic(up, down, stable)
    assert fitted_harmonic == pytest.approx(harmonic, abs=0.003)
    assert fitted_zero == pytest.approx(zero, abs=0.002)


def test_characteristic_fit_rejects_scattered_phases():
    stable = {-0.03: 0.1, -0.01: 0.6, 0.01: 0.2, 0.03: 0.9}
    with pytest.raises(MeasureError):
        model.fit_characteristic(0.045, 0.045, stable)
