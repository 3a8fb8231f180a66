import os
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
PHASES = 32
STARTS = 8


def compile_bench(folder, name):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")
    binary = str(folder / name)
    subprocess.run(["iverilog", "-g2012", "-o", binary, os.path.join(ROOT, "rtl", "gamil_selftest.sv"),
                    os.path.join(ROOT, "tests", "rtl", f"{name}.sv")], check=True)
    return binary


def summary(output):
    lines = [line for line in output.splitlines() if line.startswith("checks ")]
    if len(lines) != 1:
        return None
    fields = lines[0].split()
    return int(fields[1]), int(fields[3])


@pytest.fixture(scope="module")
def window_bench(tmp_path_factory):
    return compile_bench(tmp_path_factory.mktemp("rtl"), "window_phase_tb")


def run_phase(binary, phase, start):
    result = subprocess.run(["vvp", "-n", binary, f"+phase={phase}", f"+start={start}"],
                            capture_output=True, text=True, check=True)
    return phase, start, summary(result.stdout), result.stdout


def test_window_counts_exactly_at_every_phase(window_bench):
    jobs = [(phase, start) for start in range(STARTS) for phase in range(PHASES)]
    with ThreadPoolExecutor(max_workers=4) as pool:
        results = list(pool.map(lambda job: run_phase(window_bench, *job), jobs))
    broken = [(phase, start, output) for phase, start, summary, output in results
              if summary is None or summary[0] < 2 or summary[1] != 0]
    assert not broken, broken[:3]


def test_lock_cases(tmp_path):
    binary = compile_bench(tmp_path, "lock_cases_tb")
    result = subprocess.run(["vvp", "-n", binary], capture_output=True, text=True, check=True)
    counts = summary(result.stdout)
    assert counts is not None, result.stdout
    assert counts[0] == 17 and counts[1] == 0, result.stdout
