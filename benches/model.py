import math
import os
import subprocess
from concurrent.futures import ThreadPoolExecutor

import lock_range
import lock_time
import measure
import session
import trim

OFFSET = lock_time.OFFSET
EN_TIME = lock_time.EN_TIME
INSTANTS = 16

# Reference phases at EN for the runs that give the start parameters
START_PHASES = [0.0, 90.0, 180.0, 270.0]
START_STOP = EN_TIME + 160e-9
START_FIT = 120e-9
# The buffers' pin delay falls by about 0.4 ns over the first two output periods after release, while
# their inputs recover from the core's first swing. That is not the oscillator's phase, so the start
# fit begins at the third rising edge.
SETTLING_EDGES = 2
START_FIT_RMS = 2.0 / 360.0
FAST_SETTLE_GRID = [step * 0.5e-9 for step in range(4, 61)]
SLOW_SETTLE_GRID = [step * 2e-9 for step in range(5, 61)]
TIMER_STOP = EN_TIME + 200e-9
STABLE_STOP = 400e-9
STABLE_OFFSETS = [-0.03, -0.01, 0.01, 0.03]
HARMONIC_GRID = [step * 0.005 for step in range(-60, 61)]
CHARACTERISTIC_RMS_DEG = 2.0
LOCK_EDGE_BISECTIONS = 4

START_VECTORS = session.PINS + ["xlo.run", "bgood"]
PARAMETER_FILE = "gamil_lo.params"


# TRANSISTOR RUNS

def start_run(code, reference, phase, amplitude_mv, tag, stop):
    parameters = {"code": code, "ref_mv": amplitude_mv, "test_level": 1, "fref": f"{reference:.9g}",
                  "ref_phase": f"{phase:.6g}", "t_en": f"{EN_TIME:g}"}
    control = ["save " + " ".join(START_VECTORS)] + session.tran_lines(f"{stop:g}", f"{tag}.txt", START_VECTORS)
    session.run(tag, session.deck("Gamil start in test mode", parameters, control))
    table = session.waveform(f"{tag}.txt", START_VECTORS)
    half = session.vdd() / 2.0
    bias_good = measure.crossings(table["time"], table["v(bgood)"], half, "rise", EN_TIME)
    run = measure.crossings(table["time"], table["v(xlo.run)"], half, "rise", EN_TIME)
    if not bias_good or not run:
        raise measure.MeasureError(f"{tag}: bias-good or release missing")
    edges = session.pin_edges(table, run[0])
    return bias_good[0], run[0], edges


def reference_crossing_before(moment, reference, phase):
    """Last positive-going zero crossing of sin(2 pi f t + phase) at or before moment."""
    cycles = math.floor(moment * reference + phase / 360.0)
    return (cycles - phase / 360.0) / reference


def solve(matrix, vector):
    """Solution of a small linear system by Gauss-Jordan elimination with pivoting, or None."""
    size = len(vector)
    rows = [list(row) + [value] for row, value in zip(matrix, vector)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        rows[column], rows[pivot] = rows[pivot], rows[column]
        if abs(rows[column][column]) < 1e-30:
            return None
        for row in range(size):
            if row != column:
                factor = rows[row][column] / rows[column][column]
                rows[row] = [value - factor * lead for value, lead in zip(rows[row], rows[column])]
    return [rows[index][size] / rows[index][index] for index in range(size)]


def fit_start(free, run, edges, first=1):
    """Start phase and the two decaying parts of the frequency error, from free-running edges after release.

    The phase in cycles is phase0 + f (t' + e1 tau1 (1 - exp(-t'/tau1)) + e2 tau2 (1 - exp(-t'/tau2))),
    with t' the time since release, and the n-th rising edge after release lies at phase n. edges start
    at the first-th edge. For each pair of decay times on a grid, phase0, e1 and e2 follow from linear
    least squares; the pair with the smallest residual is kept.
    """
    points = [(edge - run, first + index) for index, edge in enumerate(edges) if edge - run <= START_FIT]
    if len(points) < 10:
        raise measure.MeasureError(f"only {len(points)} edges to fit the start")
    best = None
    for fast in FAST_SETTLE_GRID:
        for slow in SLOW_SETTLE_GRID:
            if slow < 1.5 * fast:
                continue
            rows = [(1.0, free * fast * (1.0 - math.exp(-age / fast)), free * slow * (1.0 - math.exp(-age / slow)),
                     cycles - free * age) for age, cycles in points]
            matrix = [[sum(row[i] * row[j] for row in rows) for j in range(3)] for i in range(3)]
            vector = [sum(row[i] * row[3] for row in rows) for i in range(3)]
            solution = solve(matrix, vector)
            if solution is None:
                continue
            residual = sum((solution[0] + solution[1] * row[1] + solution[2] * row[2] - row[3]) ** 2 for row in rows)
            if best is None or residual < best[0]:
                best = (residual, solution, fast, slow)
    if best is None:
        raise measure.MeasureError("start fit failed")
    residual, (phase0, fast_error, slow_error), fast, slow = best
    rms = math.sqrt(residual / len(points))
    if rms > START_FIT_RMS:
        raise measure.MeasureError(f"start fit leaves {rms * 360:.2f} degrees rms")
    return {"phase": phase0, "fast_error": fast_error, "fast_settle": fast, "slow_error": slow_error,
            "slow_settle": slow, "rms_deg": rms * 360.0}


def line(points):
    """Intercept and slope of a least-squares line through (x, y) points."""
    count = len(points)
    mean_x = sum(x for x, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    spread = sum((x - mean_x) ** 2 for x, _ in points)
    if spread <= 0:
        raise measure.MeasureError("points share one abscissa")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in points) / spread
    return mean_y - slope * mean_x, slope


def start_parameters(code, free, pool):
    """Bias, release and start parameters from test-mode starts at several reference phases."""
    reference = 2.0 * free * (1.0 + OFFSET)
    futures = [pool.submit(start_run, code, reference, phase, 20, f"start_{index}", START_STOP)
               for index, phase in enumerate(START_PHASES)]
    timer = pool.submit(start_run, code, reference, 0.0, 0, "start_timer", TIMER_STOP)
    starts = [future.result() for future in futures]
    period = 1.0 / reference

    bias_delays, crossings_after, release_delays, fits = [], [], [], []
    for phase, (bias_good, run, edges) in zip(START_PHASES, starts):
        crossing = reference_crossing_before(run, reference, phase)
        bias_delays.append(bias_good - EN_TIME)
        crossings_after.append(crossing - bias_good)
        release_delays.append(run - crossing)
        fit = fit_start(free, run, edges[SETTLING_EDGES:], SETTLING_EDGES + 1)
        fit["age"] = run - bias_good
        fits.append(fit)
        print(f"start phase {phase:5.1f} deg: bias-good {(bias_good - EN_TIME) * 1e9:.3f} ns, release "
              f"{fit['age'] * 1e9:.3f} ns later, {(run - crossing) * 1e12:.0f} ps after a crossing, "
              f"phase {fit['phase']:.4f} cycles, error {fit['fast_error'] * 100:.2f}% over "
              f"{fit['fast_settle'] * 1e9:.1f} ns and {fit['slow_error'] * 100:.2f}% over "
              f"{fit['slow_settle'] * 1e9:.1f} ns, {fit['rms_deg']:.2f} degrees rms")

    # The first crossing at least sync_latency after bias-good releases the core. Each run bounds
    # that latency from both sides, and the middle of the common interval is taken.
    lowest = max(after - period for after in crossings_after)
    highest = min(crossings_after)
    if lowest >= highest:
        raise measure.MeasureError("release crossings do not fit one synchroniser latency")
    timer_bias_good, timer_run, _ = timer.result()
    start_phase, start_phase_slope = line([(fit["age"], fit["phase"]) for fit in fits])
    fast_error, fast_error_slope = line([(fit["age"], fit["fast_error"]) for fit in fits])
    slow_error, slow_error_slope = line([(fit["age"], fit["slow_error"]) for fit in fits])
    return {
        "bias_delay": sum(bias_delays) / len(bias_delays) * 1e9,
        "sync_latency": (lowest + highest) / 2.0 * 1e9,
        "release_delay": sum(release_delays) / len(release_delays) * 1e9,
        "timer_delay": (timer_run - timer_bias_good) * 1e9,
        "start_phase": start_phase,
        "start_phase_slope": start_phase_slope * 1e-9,
        "fast_error": fast_error,
        "fast_error_slope": fast_error_slope * 1e-9,
        "fast_settle": sum(fit["fast_settle"] for fit in fits) / len(fits) * 1e9,
        "slow_error": slow_error,
        "slow_error_slope": slow_error_slope * 1e-9,
        "slow_settle": sum(fit["slow_settle"] for fit in fits) / len(fits) * 1e9,
    }


def lock_edges(code, free, pool):
    """Lock range at -30 dBm on each side, in fractions of 2 f_free."""
    up = pool.submit(lock_range.edge, code, free, +1, 20, LOCK_EDGE_BISECTIONS)
    down = pool.submit(lock_range.edge, code, free, -1, 20, LOCK_EDGE_BISECTIONS)
    return up.result() / 100.0, down.result() / 100.0


def stable_phase(code, free, offset):
    """Locked 2f phase error psi, in cycles, with the reference at 2 f_free (1 + offset) and phase 0 at t = 0."""
    reference = 2.0 * free * (1.0 + offset)
    table = session.lock_run(code, reference, 20, STABLE_STOP, f"stable_{offset * 100:+.0f}")
    edges = session.pin_edges(table, STABLE_STOP - 100e-9)
    if not measure.holds_phase(edges, reference):
        raise measure.MeasureError(f"not locked at {offset * 100:+.1f}%")
    return 2.0 * measure.circular_mean(measure.phase_track(edges, reference)) / 360.0 % 1.0


def characteristic(harmonic, cycles):
    return math.sin(2.0 * math.pi * cycles) + harmonic * math.sin(4.0 * math.pi * cycles)


def stable_point(harmonic, target):
    """Phase in cycles, within half a cycle of zero, where the characteristic scaled to a peak of 1
    equals target on a rising slope."""
    grid = [index / 2000.0 - 0.5 for index in range(2001)]
    peak = max(characteristic(harmonic, x) for x in grid)
    found = None
    for left, right in zip(grid, grid[1:]):
        low, high = characteristic(harmonic, left) / peak - target, characteristic(harmonic, right) / peak - target
        if low <= 0.0 < high:
            for _ in range(40):
                middle = (left + right) / 2.0
                if characteristic(harmonic, middle) / peak - target <= 0.0:
                    left = middle
                else:
                    right = middle
            if found is None or abs(left) < abs(found):
                found = left
    if found is None:
        raise measure.MeasureError(f"no stable point at {target:.3f} of the peak")
    return found


def fit_characteristic(up, down, stable):
    """Second harmonic and zero phase of the injection characteristic from stable phases at several offsets.

    The lock edges fix its centre and peak. For each harmonic on a grid, every stable phase gives one
    estimate of the zero phase, and the harmonic whose estimates agree best is kept.
    """
    centre, span = (up - down) / 2.0, (up + down) / 2.0
    best = None
    for harmonic in HARMONIC_GRID:
        estimates = [(psi - stable_point(harmonic, (offset - centre) / span)) % 1.0 for offset, psi in stable.items()]
        zero = measure.circular_mean([estimate * 360.0 for estimate in estimates]) / 360.0
        spread = sum(measure.wrap((estimate - zero) * 360.0) ** 2 for estimate in estimates)
        if best is None or spread < best[0]:
            best = (spread, harmonic, zero)
    spread, harmonic, zero = best
    rms = math.sqrt(spread / len(stable))
    if rms > CHARACTERISTIC_RMS_DEG:
        raise measure.MeasureError(f"injection characteristic fit leaves {rms:.2f} degrees rms")
    return harmonic, zero


# MODEL RUNS

def compile_model():
    binary = os.path.join(session.folder(), "model_lock.vvp")
    sources = [os.path.join(session.ROOT, path) for path in
               ("model/gamil_lo.sv", "rtl/gamil_selftest.sv", "benches/model_lock_tb.sv")]
    result = subprocess.run(["iverilog", "-g2012", "-o", binary] + sources, capture_output=True, text=True)
    if result.returncode != 0:
        raise measure.MeasureError(f"iverilog failed: {result.stderr.strip()}")
    return binary


def write_parameters(table, values):
    path = os.path.join(session.folder(), PARAMETER_FILE)
    with open(path, "w") as handle:
        for name, value in values.items():
            handle.write(f"{name} {value:.9g}\n")
        for code in range(64):
            handle.write(f"f_free {code} {table[code]:.9g}\n")
    return path


def model_lock_time(binary, code, reference, phase, stop, tag):
    edges_name = f"{tag}.edges"
    result = subprocess.run(["vvp", "-n", binary, f"+reference_hz={reference:.12g}", f"+phase_deg={phase:.6g}",
                             f"+enable_ns={EN_TIME * 1e9:g}", f"+stop_ns={stop * 1e9:g}", f"+code={code}",
                             f"+edges={edges_name}"],
                            cwd=session.folder(), capture_output=True, text=True)
    if result.returncode != 0 or "FATAL" in result.stdout or "ERROR" in result.stdout:
        raise measure.MeasureError(f"model run {tag} failed: {result.stdout.strip()} {result.stderr.strip()}")
    with open(os.path.join(session.folder(), edges_name)) as handle:
        try:
            edges = [float(text) * 1e-9 for text in handle.read().split()]
        except ValueError:
            raise measure.MeasureError(f"{edges_name} is garbled")
    return lock_time.settle(edges_table(edges), reference)


def edges_table(edges):
    """The model's IP rising edges as a table that session.pin_edges reads (IP against IN)."""
    table = {"time": [], "v(ip)": [], "v(in)": []}
    for edge in edges:
        table["time"] += [edge - 1e-12, edge + 1e-12]
        table["v(ip)"] += [0.0, 1.0]
        table["v(in)"] += [1.0, 0.0]
    return table


# COMPARISON

def transistor_lock_times(code, reference, phases, name, pool):
    """Lock time at each phase, with the stop time used; unsettled runs go again to the long stop."""
    halves = [phases[0::2], phases[1::2]]
    found = {}
    for half, times in zip(("a", "b"), pool.map(
            lambda part: lock_time.lock_times(code, reference, part[1], f"{name}_{part[0]}", lock_time.SHORT_STOP),
            zip(("a", "b"), halves))):
        found.update({phase: (time, lock_time.SHORT_STOP) for phase, time in times.items()})
    unsettled = [phase for phase, (time, _) in found.items() if time is None]
    if unsettled:
        again = lock_time.lock_times(code, reference, unsettled, f"{name}_long", lock_time.LONG_STOP)
        found.update({phase: (time, lock_time.LONG_STOP) for phase, time in again.items()})
    missing = [phase for phase, (time, _) in found.items() if time is None]
    if missing:
        raise measure.MeasureError(f"{name}: no lock at phases {missing}")
    return found


def main():
    # Runs go to one pool of ngspice processes. The two sweeps of lock times wait on their runs
    # from a pool of their own, so that they never hold a place that a run needs.
    with ThreadPoolExecutor(max_workers=4) as pool, ThreadPoolExecutor(max_workers=2) as plans:
        sweep = pool.submit(trim.sweep, list(range(64)))
        code, free = session.nearest_code()
        print(f"code {code}: {free / 1e6:.3f} MHz free running")
        references = {"above": 2.0 * free * (1.0 + OFFSET), "below": 2.0 * free * (1.0 - OFFSET)}
        phases = [360.0 * index / INSTANTS for index in range(INSTANTS)]
        transistor = {name: plans.submit(transistor_lock_times, code, reference, phases, name, pool)
                      for name, reference in references.items()}
        stable = {offset: pool.submit(stable_phase, code, free, offset) for offset in STABLE_OFFSETS}
        start = start_parameters(code, free, pool)
        up, down = lock_edges(code, free, pool)
        stable = {offset: future.result() for offset, future in stable.items()}
        table = sweep.result()

    # The model's table is the sweep's; the static run at the compared code replaces its entry, since
    # the offset is set against that run.
    print(f"code {code}: sweep {table[code] / 1e6:.3f} MHz, static {free / 1e6:.3f} MHz")
    table = dict(table)
    table[code] = free
    harmonic, zero = fit_characteristic(up, down, stable)
    for offset, psi in sorted(stable.items()):
        print(f"stable 2f phase at {offset * 100:+.0f}%: {psi:.4f} cycles")
    values = {"lock_up": up, "lock_down": down, "lock_phase": zero, "lock_harmonic": harmonic}
    values.update(start)
    for name, value in values.items():
        print(f"parameter {name} = {value:.6g}")
    write_parameters(table, values)
    binary = compile_model()

    errors = []
    for name, reference in references.items():
        for phase, (time, stop) in sorted(transistor[name].result().items()):
            model = model_lock_time(binary, code, reference, phase, stop, f"model_{name}_{phase:.1f}")
            error = (model - time) / time * 100.0
            errors.append(abs(error))
            print(f"{name} phase {phase:6.2f} deg: transistors {time * 1e9:7.2f} ns, model {model * 1e9:7.2f} ns, "
                  f"{error:+.1f}%")

    measure.emit("code", code)
    measure.emit("lock_up_pct", up * 100.0)
    measure.emit("lock_down_pct", down * 100.0)
    measure.emit("instants", len(errors))
    measure.emit("lock_time_error_pct", measure.worst(errors, "max"))


if __name__ == "__main__":
    measure.run(main, "model")
