import math

import pytest

from posts import figure, run_post

INPUTS = ["xlo.xbufi.sb_in_p", "xlo.xbufi.sb_in_n", "xlo.xbufq.sb_in_p", "xlo.xbufq.sb_in_n"]
PINS = ["ip", "in", "qp", "qn"]


def write_run(folder, pin_level, trip=0.6, swing=0.3, frequency=165e6, stop=400e-9, step=20e-12):
    """Inputs swing around the trip point; pin_level(angle) gives the four pin voltages."""
    (folder / "buffer_trip.txt").write_text(f"{trip}\n")
    names = ["time"] + [f"v({node})" for node in INPUTS] + [f"v({pin})" for pin in PINS]
    lines = [" ".join(names)]
    for index in range(int(stop / step)):
        moment = index * step
        angle = 2 * math.pi * frequency * moment
        inputs = [trip + swing * math.sin(angle + shift) for shift in (0.0, math.pi, 0.5 * math.pi, 1.5 * math.pi)]
        lines.append(" ".join(f"{value:.6e}" for value in [moment] + inputs + pin_level(angle)))
    (folder / "buffer.txt").write_text("\n".join(lines) + "\n")


def run_buffer(folder):
    return run_post("buffer.py", folder, "1.62")


def toggling(angle):
    return [0.81 + 0.81 * math.tanh(4.0 * math.sin(angle + shift)) for shift in (0.0, math.pi, 0.5 * math.pi, 1.5 * math.pi)]


def stuck_high(angle):
    """Pins that ripple between 1.14 and 1.62 V and never reach mid-supply."""
    return [1.38 + 0.24 * math.sin(angle + shift) for shift in (0.0, math.pi, 0.5 * math.pi, 1.5 * math.pi)]


def test_buffer_counts_the_pin_edges(tmp_path):
    write_run(tmp_path, toggling)
    result = run_buffer(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "edges_min") in (16, 17)
    assert figure(result.stdout, "margin_mv") == pytest.approx(300.0, abs=1.0)
    assert figure(result.stdout, "trip_v") == pytest.approx(0.6)


def test_buffer_reports_pins_that_stop(tmp_path):
    write_run(tmp_path, stuck_high)
    result = run_buffer(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "edges_min") == 0
    assert figure(result.stdout, "margin_mv") == pytest.approx(300.0, abs=1.0)


def test_buffer_takes_the_slowest_pin(tmp_path):
    def one_stopped(angle):
        levels = toggling(angle)
        levels[2] = 1.5
        return levels

    write_run(tmp_path, one_stopped)
    result = run_buffer(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "edges_min") == 0


def test_buffer_fails_without_a_trip_point(tmp_path):
    write_run(tmp_path, toggling)
    (tmp_path / "buffer_trip.txt").write_text("\n")
    result = run_buffer(tmp_path)
    assert result.returncode != 0
