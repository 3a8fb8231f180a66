import argparse
import itertools
import os
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import measure  # noqa: E402

SOURCES = ["benches/model_lock_tb.sv", "model/gamil_lo.sv", "rtl/gamil_selftest.sv"]
TARGET = 200e6
FULL_SCALE_MV = 20.0
ENABLE_NS = 5.0

# A run is judged on its edges from SETTLE_NS to STOP_NS, as in the lock_range bench. Adler's time
# constant grows as the amplitude falls, so below 20 mV both instants stretch by 20 mV over the
# amplitude, or a slow but locked run near the edge would count as unlocked and a slow slip as locked.
SETTLE_NS = 300.0
STOP_NS = 500.0

# Each edge is bracketed around the model's own Adler edge and bisected.
BRACKET = (0.9, 1.1)
WIDENINGS = 4
BISECTIONS = 4
WORKERS = 2

AMPLITUDES_MV = [2.5, 4.0, 6.325, 10.0, 20.0, 30.0, 40.0]


# PARAMETERS

def read_parameters(path):
    """The free-running frequency of each code and the lock edges at 20 mV, from the model's parameter file."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise measure.MeasureError(f"cannot read the parameter file: {error}")
    free = {}
    edges = {}
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if fields[0] == "f_free" and len(fields) == 3:
            free[int(fields[1])] = float(fields[2])
        elif fields[0] in ("lock_up", "lock_down") and len(fields) == 2:
            edges[fields[0]] = float(fields[1])
    if len(free) != 64:
        raise measure.MeasureError(f"{path}: {len(free)} of 64 f_free lines")
    for name in ("lock_up", "lock_down"):
        if edges.get(name, 0.0) <= 0.0:
            raise measure.MeasureError(f"{path}: no positive {name}")
    return free, edges


# MODEL RUNS

class Model:
    def __init__(self, parameters, folder):
        self.folder = folder
        shutil.copyfile(parameters, os.path.join(folder, "gamil_lo.params"))
        self.binary = os.path.join(folder, "model_lock_tb.vvp")
        command = ["iverilog", "-g2012", "-o", self.binary] + [os.path.join(ROOT, source) for source in SOURCES]
        result = subprocess.run(command, capture_output=True, text=True)
        if result.returncode != 0:
            raise measure.MeasureError(f"iverilog failed: {result.stderr.strip()}")
        self.numbers = itertools.count()

    def edges(self, code, reference, amplitude_mv, stop_ns):
        """Rising IP edges in seconds after EN, from one run of the lock testbench."""
        name = os.path.join(self.folder, f"edges_{next(self.numbers)}.txt")
        command = ["vvp", "-n", self.binary, f"+reference_hz={reference:.6f}", "+phase_deg=0",
                   f"+enable_ns={ENABLE_NS}", f"+stop_ns={stop_ns}", f"+code={code}", f"+edges={name}",
                   f"+amplitude_mv={amplitude_mv}"]
        result = subprocess.run(command, cwd=self.folder, capture_output=True, text=True)
        if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
            raise measure.MeasureError(f"model run failed: {(result.stdout + result.stderr).strip()}")
        with open(name) as handle:
            times = [float(line) * 1e-9 for line in handle if line.strip()]
        os.remove(name)
        return times


def window(amplitude_mv):
    stretch = max(1.0, FULL_SCALE_MV / amplitude_mv)
    return SETTLE_NS * stretch, STOP_NS * stretch


def locks(model, code, free, offset_pct, amplitude_mv):
    settle_ns, stop_ns = window(amplitude_mv)
    reference = 2.0 * free * (1.0 + offset_pct / 100.0)
    edges = [edge for edge in model.edges(code, reference, amplitude_mv, stop_ns) if edge >= settle_ns * 1e-9]
    return measure.holds_phase(edges, reference)


def edge(model, code, free, sign, amplitude_mv, predicted_pct):
    """Largest offset on one side that locks, and the width of the final bracket, in percent."""
    locked_at, free_at = predicted_pct * BRACKET[0], predicted_pct * BRACKET[1]
    for _ in range(WIDENINGS):
        if locks(model, code, free, sign * locked_at, amplitude_mv):
            break
        free_at, locked_at = locked_at, locked_at / 2.0
    else:
        raise measure.MeasureError(f"{amplitude_mv} mV: no lock at {sign * locked_at:+.4f}%")
    for _ in range(WIDENINGS):
        if not locks(model, code, free, sign * free_at, amplitude_mv):
            break
        locked_at, free_at = free_at, free_at * 1.5
    else:
        raise measure.MeasureError(f"{amplitude_mv} mV: still locked at {sign * free_at:+.4f}%")

    for _ in range(BISECTIONS):
        middle = (locked_at + free_at) / 2.0
        if locks(model, code, free, sign * middle, amplitude_mv):
            locked_at = middle
        else:
            free_at = middle
    return locked_at, free_at - locked_at


def sweep(parameters, amplitudes, folder):
    """Lock edges above and below at each amplitude, at the code nearest 200 MHz."""
    free_by_code, adler = read_parameters(parameters)
    code = min(free_by_code, key=lambda number: abs(free_by_code[number] - TARGET))
    free = free_by_code[code]
    model = Model(parameters, folder)

    jobs = {}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for amplitude in amplitudes:
            for sign, name in ((+1, "lock_up"), (-1, "lock_down")):
                predicted = 100.0 * adler[name] * amplitude / FULL_SCALE_MV
                jobs[amplitude, sign] = pool.submit(edge, model, code, free, sign, amplitude, predicted)
        found = {key: job.result() for key, job in jobs.items()}

    rows = []
    for amplitude in amplitudes:
        up, up_step = found[amplitude, +1]
        down, down_step = found[amplitude, -1]
        rows.append({"amplitude_mv": amplitude, "up_pct": up, "down_pct": down,
                     "resolution_pct": max(up_step, down_step)})
    return code, free, rows


def write(path, parameters, code, free, rows):
    with open(path, "w") as handle:
        handle.write(f"# parameters {os.path.abspath(parameters)}\n")
        handle.write(f"# code {code}, {free / 1e6:.3f} MHz free running\n")
        handle.write("amplitude_mv,up_pct,down_pct,resolution_pct\n")
        for row in rows:
            handle.write(f"{row['amplitude_mv']:g},{row['up_pct']:.5f},{row['down_pct']:.5f},"
                         f"{row['resolution_pct']:.5f}\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("parameters", help="the model's parameter file, gamil_lo.params")
    parser.add_argument("--out", required=True, help="CSV of the lock edges against amplitude")
    parser.add_argument("--amplitudes", type=float, nargs="+", default=AMPLITUDES_MV, help="mV")
    arguments = parser.parse_args()

    with tempfile.TemporaryDirectory(prefix="lock_range_") as folder:
        code, free, rows = sweep(arguments.parameters, arguments.amplitudes, folder)
    print(f"code {code}: {free / 1e6:.3f} MHz free running")
    for row in rows:
        print(f"{row['amplitude_mv']:7.3f} mV: +{row['up_pct']:.3f}% -{row['down_pct']:.3f}% "
              f"(bracket {row['resolution_pct']:.4f}%)")
    write(arguments.out, arguments.parameters, code, free, rows)


if __name__ == "__main__":
    measure.run(main, "lock_range")
