import math
import os

import pytest

import measure
from measure import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases")


def sine(frequency, phase_degrees=0.0, stop=50e-9, step=5e-12, offset=0.9, amplitude=0.5):
    count = int(stop / step)
    time = [index * step for index in range(count)]
    value = [offset + amplitude * math.sin(2 * math.pi * frequency * moment - math.radians(phase_degrees))
             for moment in time]
    return time, value


# TABLES

def test_read_table_columns():
    table = measure.read_table(os.path.join(CASES, "wrdata_two_vectors.txt"), ["time", "v(ip)", "v(qp)"])
    assert table["time"] == [0.0, 1e-9, 2e-9]
    assert table["v(qp)"] == [0.1, 0.2, 0.3]


def test_read_table_missing_file():
    with pytest.raises(MeasureError):
        measure.read_table(os.path.join(CASES, "absent.txt"), ["time"])


def test_read_table_missing_column():
    with pytest.raises(MeasureError):
        measure.read_table(os.path.join(CASES, "wrdata_two_vectors.txt"), ["time", "v(in)"])


def test_read_table_garbled_line():
    with pytest.raises(MeasureError):
        measure.read_table(os.path.join(CASES, "wrdata_garbled.txt"), ["time", "v(ip)"])


def test_read_table_time_backwards():
    with pytest.raises(MeasureError):
        measure.read_table(os.path.join(CASES, "wrdata_backwards.txt"), ["time", "v(ip)"])


# EDGES

def test_frequency_known_sine():
    time, value = sine(200e6)
    edges = measure.crossings(time, value, 0.9, "rise")
    assert measure.frequency(edges) == pytest.approx(200e6, rel=1e-4)


def test_frequency_catches_both_edges_counted():
    time, value = sine(200e6)
    rising = measure.crossings(time, value, 0.9, "rise")
    falling = measure.crossings(time, value, 0.9, "fall")
    both = sorted(rising + falling)
    assert measure.frequency(both) == pytest.approx(400e6, rel=1e-3)


def test_rise_and_fall_are_half_a_period_apart():
    time, value = sine(200e6)
    rising = measure.crossings(time, value, 0.9, "rise")
    falling = measure.crossings(time, value, 0.9, "fall")
    assert rising[0] == pytest.approx(0.0 + 5e-9, abs=2e-12) or rising[0] == pytest.approx(0.0, abs=2e-12)
    assert falling[0] == pytest.approx(2.5e-9, abs=2e-12)


def test_crossings_ragged_input():
    with pytest.raises(MeasureError):
        measure.crossings([0.0, 1.0], [0.0], 0.5)


def test_crossings_unknown_edge():
    with pytest.raises(MeasureError):
        measure.crossings([0.0, 1.0], [0.0, 1.0], 0.5, "both")


def test_frequency_too_few_edges():
    with pytest.raises(MeasureError):
        measure.frequency([1e-9])


def test_lag_quadrature_sign():
    time, lead = sine(200e6)
    _, lag = sine(200e6, 90.0)
    lead_edges = measure.crossings(time, lead, 0.9)
    lag_edges = measure.crossings(time, lag, 0.9)
    assert measure.lag_degrees(lead_edges, lag_edges, 5e-9) == pytest.approx(90.0, abs=0.1)
    assert measure.lag_degrees(lag_edges, lead_edges, 5e-9) == pytest.approx(270.0, abs=0.1)


def test_lag_small_error():
    time, lead = sine(200e6)
    _, lag = sine(200e6, 91.5)
    lag_value = measure.lag_degrees(measure.crossings(time, lead, 0.9), measure.crossings(time, lag, 0.9), 5e-9)
    assert measure.wrap(lag_value - 90.0) == pytest.approx(1.5, abs=0.05)


def edges_at(frequency, phase_degrees):
    time, value = sine(frequency, phase_degrees)
    return measure.crossings(time, value, 0.9)


def test_quadrature_error_sign_and_both_polarities():
    ip, in_edges = edges_at(200e6, 0.0), edges_at(200e6, 180.0)
    late = measure.quadrature_error(ip, edges_at(200e6, 91.0), in_edges, edges_at(200e6, 271.0), 5e-9)
    early = measure.quadrature_error(ip, edges_at(200e6, 89.0), in_edges, edges_at(200e6, 269.0), 5e-9)
    assert late == pytest.approx(1.0, abs=0.05)
    assert early == pytest.approx(-1.0, abs=0.05)
    one_side = measure.quadrature_error(ip, edges_at(200e6, 92.0), in_edges, edges_at(200e6, 270.0), 5e-9)
    assert one_side == pytest.approx(1.0, abs=0.05)


def test_lag_missing_lead_edges():
    with pytest.raises(MeasureError):
        measure.lag_degrees([0.0], [1e-9, 6e-9, 11e-9, 16e-9], 5e-9)


# LOCK

def test_phase_track_locked_is_constant():
    edges = [0.7e-9 + index * 5e-9 for index in range(20)]
    phases = measure.phase_track(edges, 400e6)
    assert max(phases) - min(phases) < 1e-6
    assert phases[0] == pytest.approx(360.0 * 0.7 / 5.0)


def test_settle_time_known_step():
    edges = [index * 5e-9 for index in range(40)]
    phases = [30.0 if index < 10 else (8.0 if index < 15 else 2.0) for index in range(40)]
    assert measure.settle_time(edges, phases, 5.0) == pytest.approx(15 * 5e-9)


def test_settle_time_across_wrap():
    edges = [index * 5e-9 for index in range(40)]
    phases = [300.0 if index < 12 else 358.0 for index in range(40)]
    phases[20] = 2.0
    assert measure.settle_time(edges, phases, 5.0) == pytest.approx(12 * 5e-9)


def test_settle_time_not_settled_fails():
    edges = [index * 5e-9 for index in range(40)]
    phases = [(index * 7.0) % 360 for index in range(40)]
    with pytest.raises(MeasureError):
        measure.settle_time(edges, phases, 5.0)


def test_settle_time_band_left_and_entered_again():
    edges = [index * 5e-9 for index in range(40)]
    phases = [40.0 if index < 5 else 2.0 for index in range(40)]
    phases[9] = 12.0
    phases[10] = -9.0
    assert measure.settle_time(edges, phases, 5.0) == pytest.approx(11 * 5e-9)


def test_holds_phase_steady_and_within_band():
    edges = [0.3e-9 + index / 200e6 + (1e-12 if index % 2 else -1e-12) for index in range(60)]
    assert measure.holds_phase(edges, 400e6)


def test_holds_phase_rejects_slow_slip():
    # 0.2 degree an edge: the last edges agree closely, the whole run does not
    period = 1.0 / 200e6
    edges = [index * period * (1.0 + 0.2 / 360.0) for index in range(60)]
    assert not measure.holds_phase(edges, 400e6)


def test_holds_phase_too_few_edges_fails():
    with pytest.raises(MeasureError):
        measure.holds_phase([index / 200e6 for index in range(10)], 400e6)


def test_nearest_code_within_a_step():
    frequencies = {26: 198.3e6, 27: 200.1e6, 28: 201.9e6}
    assert measure.nearest_code(frequencies, 200e6) == (27, pytest.approx(1.8e6))
    frequencies = {28: 201.9e6, 27: 200.1e6, 26: 198.3e6}
    assert measure.nearest_code(frequencies, 200e6)[0] == 27


def test_nearest_code_far_from_target_fails():
    # Code 63 stops 2.6 steps short of 200 MHz
    frequencies = {62: 193.5e6, 63: 195.3e6}
    with pytest.raises(MeasureError):
        measure.nearest_code(frequencies, 200e6)


def test_nearest_code_without_neighbour_fails():
    with pytest.raises(MeasureError):
        measure.nearest_code({27: 200.1e6}, 200e6)


def test_locked_and_offset():
    edges = [index / 200e6 for index in range(100)]
    assert measure.locked(edges, 400e6, 50, 50)
    assert not measure.locked(edges, 404e6, 50, 50)
    assert not measure.locked(edges, 800e6, 50, 50)


def test_ppm_error_sign():
    assert measure.ppm_error(200.01e6, 200e6) == pytest.approx(50.0)
    assert measure.ppm_error(199.99e6, 200e6) == pytest.approx(-50.0)


# FIGURES

def test_worst_in_both_orders():
    assert measure.worst([3.0, 7.0], "max") == 7.0
    assert measure.worst([7.0, 3.0], "max") == 7.0
    assert measure.worst([3.0, 7.0], "min") == 3.0
    assert measure.worst([7.0, 3.0], "min") == 3.0


def test_worst_missing_figure():
    with pytest.raises(MeasureError):
        measure.worst([3.0, None], "max")
    with pytest.raises(MeasureError):
        measure.worst([], "min")


def test_trim_figures_linear_law():
    frequencies = [200e6 * (0.72 + 0.56 * code / 64.0) / (0.72 + 0.56 * 32 / 64.0) for code in range(64)]
    down, up, step = measure.trim_figures(frequencies)
    assert down == pytest.approx(28.0 / 1.0 / 1.0, rel=0.02)
    assert up == pytest.approx(27.125, rel=0.02)
    assert step == pytest.approx(0.875, rel=0.01)


def test_trim_figures_picks_largest_step_anywhere():
    frequencies = [100e6 + code * 1e6 for code in range(64)]
    frequencies_high = list(frequencies)
    frequencies_high[1] = frequencies_high[0] + 3e6
    frequencies_low = list(frequencies)
    frequencies_low[62] = frequencies_low[61] + 0.1e6
    _, _, step_high = measure.trim_figures(frequencies_high)
    _, _, step_low = measure.trim_figures(frequencies_low)
    assert step_high == pytest.approx(3e6 / 132e6 * 100.0)
    assert step_low == pytest.approx(1.9e6 / 132e6 * 100.0)


def test_trim_figures_missing_code():
    with pytest.raises(MeasureError):
        measure.trim_figures([1.0] * 63)
    with pytest.raises(MeasureError):
        measure.trim_figures([1.0] * 63 + [None])


def test_band_settle_known_exponential():
    time = [index * 1e-9 for index in range(200)]
    value = [10e-6 * (1.0 - math.exp(-moment / 10e-9)) for moment in time]
    # exp(-t/tau) falls below 5% at 3 tau
    assert measure.band_settle(time, value, 0.0, 0.05) == pytest.approx(30e-9, abs=1e-9)


def test_band_settle_late_excursion_counts():
    time = [index * 1e-9 for index in range(100)]
    value = [10e-6] * 100
    value[60] = 10.6e-6
    value[20] = 9.0e-6
    assert measure.band_settle(time, value, 0.0, 0.05) == pytest.approx(61e-9)
    value[60] = 10.4e-6
    assert measure.band_settle(time, value, 0.0, 0.05) == pytest.approx(21e-9)


def test_band_settle_ignores_before_origin():
    time = [index * 1e-9 for index in range(50)]
    value = [0.0] * 10 + [1.0] * 40
    assert measure.band_settle(time, value, 20e-9, 0.05) == pytest.approx(20e-9)


def test_band_settle_ragged_fails():
    with pytest.raises(MeasureError):
        measure.band_settle([0.0, 1.0], [1.0], 0.0, 0.05)


# POST-PROCESSING EXIT

def test_run_exits_nonzero_on_measure_error(capsys):
    def broken():
        raise MeasureError("no edges")
    with pytest.raises(SystemExit) as stop:
        measure.run(broken, "bench")
    assert stop.value.code == 1
    assert "bench: no edges" in capsys.readouterr().err
