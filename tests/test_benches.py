import math
import os
import subprocess
import sys

import pytest

from posts import BENCHES, figure, run_post


def write_outputs(folder, lag_p, lag_n, frequency=200e6, stop=450e-9, step=10e-12):
    """CMOS-like outputs: IP at phase 0, IN inverted, QP and QN lagging by the given angles."""
    lines = ["time v(ip) v(in) v(qp) v(qn)"]
    for index in range(int(stop / step)):
        moment = index * step
        angle = 2 * math.pi * frequency * moment

        def level(lag):
            return 0.9 + 0.9 * math.tanh(4.0 * math.sin(angle - math.radians(lag)))

        lines.append(f"{moment:.6e} {level(0.0)} {level(180.0)} {level(lag_p)} {level(lag_n)}")
    (folder / "iq_phase.txt").write_text("\n".join(lines) + "\n")


def run_iq_phase(folder):
    return run_post("iq_phase.py", folder, "1.8")


@pytest.mark.parametrize("lag, expected", [(91.0, 1.0), (89.0, -1.0)])
def test_iq_phase_keeps_the_sign(tmp_path, lag, expected):
    write_outputs(tmp_path, lag, lag + 180.0)
    result = run_iq_phase(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "error_deg") == pytest.approx(expected, abs=0.1)
    assert figure(result.stdout, "freq_mhz") == pytest.approx(200.0, rel=1e-4)


def test_iq_phase_fails_an_unlocked_sample(tmp_path):
    write_outputs(tmp_path, 90.0, 270.0, frequency=201e6)
    result = run_iq_phase(tmp_path)
    assert result.returncode != 0
    assert "not locked" in result.stderr
    assert "error_deg" not in result.stdout


def test_iq_phase_fails_without_its_waveform(tmp_path):
    result = run_iq_phase(tmp_path)
    assert result.returncode != 0


def test_iq_phase_fails_at_a_corner_without_a_code(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8", SIGNOFF_CORNER="tt_0C_1v80")
    result = subprocess.run([sys.executable, os.path.join(BENCHES, "iq_phase.py"), "--simulate"], env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "no trim code" in result.stderr
    assert not list(tmp_path.iterdir())
