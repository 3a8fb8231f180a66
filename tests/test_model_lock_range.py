import csv
import os
import subprocess
import sys

import pytest

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "model", "lock_range.py")

LOCK_UP = 0.04
LOCK_DOWN = 0.03


def write_parameters(path):
    """A model whose code 29 runs at exactly 200 MHz, with lock edges of +4% and -3% at 20 mV."""
    lines = [f"f_free {code} {200e6 * (1.0 + 0.009 * (code - 29)):.6e}" for code in range(64)]
    lines += [
        f"lock_up {LOCK_UP}",
        f"lock_down {LOCK_DOWN}",
        "lock_phase 0.1",
        "lock_harmonic 0.1",
        "bias_delay 30",
        "sync_latency 2.5",
        "release_delay 1",
        "timer_delay 30",
        "start_phase 0",
        "start_phase_slope 0",
        "fast_error 0.1",
        "fast_error_slope 0",
        "fast_settle 5",
        "slow_error 0",
        "slow_error_slope 0",
        "slow_settle 50",
    ]
    path.write_text("\n".join(lines) + "\n")


def run_sweep(parameters, out, amplitudes):
    return subprocess.run([sys.executable, SCRIPT, str(parameters), "--out", str(out), "--amplitudes"]
                          + [str(amplitude) for amplitude in amplitudes], capture_output=True, text=True)


def read_rows(path):
    with open(path) as handle:
        rows = csv.DictReader(line for line in handle if not line.startswith("#"))
        return {float(row["amplitude_mv"]): {name: float(value) for name, value in row.items()} for row in rows}


def test_edges_scale_with_amplitude(tmp_path):
    write_parameters(tmp_path / "gamil_lo.params")
    result = run_sweep(tmp_path / "gamil_lo.params", tmp_path / "sweep.csv", [10, 20])
    assert result.returncode == 0, result.stderr
    rows = read_rows(tmp_path / "sweep.csv")
    half, full = rows[10.0], rows[20.0]
    allowed = full["resolution_pct"] + 2.0 * half["resolution_pct"]

    # Twice the amplitude gives twice the range on each side
    assert full["up_pct"] == pytest.approx(2.0 * half["up_pct"], abs=allowed)
    assert full["down_pct"] == pytest.approx(2.0 * half["down_pct"], abs=allowed)

    # and at 20 mV the edges are the ones in the parameter file
    assert full["up_pct"] == pytest.approx(100.0 * LOCK_UP, abs=2.0 * full["resolution_pct"])
    assert full["down_pct"] == pytest.approx(100.0 * LOCK_DOWN, abs=2.0 * full["resolution_pct"])


def test_missing_parameter_file_fails(tmp_path):
    result = run_sweep(tmp_path / "gamil_lo.params", tmp_path / "sweep.csv", [20])
    assert result.returncode != 0
    assert "cannot read the parameter file" in result.stderr
    assert not (tmp_path / "sweep.csv").exists()
