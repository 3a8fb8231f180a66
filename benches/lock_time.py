from concurrent.futures import ThreadPoolExecutor

import measure
import session

OFFSET = 0.02
EN_TIME = 5e-9
TOLERANCE = 5.0

# Enable instants, as reference phases at EN: a uniform sweep over one reference period, then
# midpoints wherever two neighbours differ by more than REFINE_GAP, for at most REFINE_LEVELS rounds.
INSTANTS = 64
REFINE_GAP = 10e-9
REFINE_LEVELS = 4

# Runs stop early enough to be cheap. One that has not settled by then runs again to LONG_STOP.
SHORT_STOP = EN_TIME + 190e-9
LONG_STOP = EN_TIME + 700e-9
SESSIONS_PER_SIGN = 2

# A 100 ps largest step halves the run time. At typical it moved the settling instant by under
# 0.01 ns against 50 ps, and the final phase by 1.4 degrees, which the band is taken about.
MAX_STEP = "100p"

VECTORS = session.PINS + ["xlo.run"]


def settle(table, reference):
    edges = session.pin_edges(table, EN_TIME)
    return measure.settle_time(edges, measure.phase_track(edges, reference), TOLERANCE) - EN_TIME


def lock_times(code, reference, phases, tag, stop):
    """Enable-to-lock time for each reference phase at EN, in one ngspice session; None where unsettled."""
    parameters = {"code": code, "ref_mv": 20, "test_level": 0, "fref": f"{reference:.9g}",
                  "t_en": f"{EN_TIME:g}"}
    control = ["save " + " ".join(VECTORS)]
    for index, phase in enumerate(phases):
        control += [f"alterparam ref_phase={phase:.6g}", "reset"]
        control += session.tran_lines(f"{stop:g}", f"{tag}_{index}.txt", VECTORS, MAX_STEP)
    session.run(tag, session.deck("Gamil lock time against the reference phase at EN", parameters, control))

    times = {}
    for index, phase in enumerate(phases):
        table = session.waveform(f"{tag}_{index}.txt", VECTORS)
        try:
            times[phase] = settle(table, reference)
        except measure.MeasureError as error:
            print(f"{tag} phase {phase:8.4f} deg: {error}")
            times[phase] = None
    return times


def release_timing(code, reference, tag):
    """Delay from EN to release, and from release to the first output crossing, at phase 0."""
    parameters = {"code": code, "ref_mv": 20, "test_level": 0, "fref": f"{reference:.9g}",
                  "t_en": f"{EN_TIME:g}"}
    control = ["save " + " ".join(VECTORS)] + session.tran_lines(f"{SHORT_STOP:g}", f"{tag}.txt", VECTORS)
    session.run(tag, session.deck("Gamil release timing", parameters, control))
    table = session.waveform(f"{tag}.txt", VECTORS)
    vdd = session.vdd()
    releases = measure.crossings(table["time"], table["v(xlo.run)"], vdd / 2.0, "rise", EN_TIME)
    if not releases:
        raise measure.MeasureError("the core is never released")
    edges = session.pin_edges(table, releases[0])
    if not edges:
        raise measure.MeasureError("no output edge after release")
    return releases[0] - EN_TIME, edges[0] - releases[0]


def sweep(code, reference, name, pool):
    """Lock time at every phase of the sweep and its refinement, each run in a pool of sessions."""
    times = {}

    def run_phases(phases, level, stop):
        chunks = [phases[start::SESSIONS_PER_SIGN] for start in range(SESSIONS_PER_SIGN)]
        futures = [pool.submit(lock_times, code, reference, chunk, f"{name}_{level}_{index}", stop)
                   for index, chunk in enumerate(chunks) if chunk]
        found = {}
        for future in futures:
            found.update(future.result())
        return found

    def add(phases, level):
        found = run_phases(phases, level, SHORT_STOP)
        unsettled = [phase for phase, time in found.items() if time is None]
        if unsettled:
            found.update(run_phases(unsettled, f"{level}_long", LONG_STOP))
        missing = [phase for phase, time in found.items() if time is None]
        if missing:
            raise measure.MeasureError(f"{name}: no lock within {LONG_STOP * 1e9:.0f} ns at phases {missing}")
        times.update(found)

    add([360.0 * index / INSTANTS for index in range(INSTANTS)], "sweep")
    for level in range(REFINE_LEVELS):
        ordered = sorted(times)
        middles = []
        for first, second in zip(ordered, ordered[1:] + ordered[:1]):
            if abs(times[first] - times[second]) > REFINE_GAP:
                middles.append((first + (second - first) % 360.0 / 2.0) % 360.0)
        if not middles:
            break
        add(middles, f"refine{level}")

    for phase in sorted(times):
        print(f"{name} phase {phase:8.4f} deg: {times[phase] * 1e9:.2f} ns")
    return times


def main():
    code, free = session.nearest_code()
    print(f"code {code}: {free / 1e6:.3f} MHz free running")

    # The reference sits exactly 2% off twice the free-running frequency, on each side.
    references = {"above": 2.0 * free * (1.0 + OFFSET), "below": 2.0 * free * (1.0 - OFFSET)}
    release, first_edge = release_timing(code, references["above"], "release")
    with ThreadPoolExecutor(max_workers=2 * SESSIONS_PER_SIGN) as pool, ThreadPoolExecutor(max_workers=2) as signs:
        futures = {name: signs.submit(sweep, code, reference, name, pool) for name, reference in references.items()}
        results = {name: future.result() for name, future in futures.items()}

    every = [time for times in results.values() for time in times.values()]
    measure.emit("code", code)
    measure.emit("free_mhz", free / 1e6)
    measure.emit("release_ns", release * 1e9)
    measure.emit("first_edge_ns", first_edge * 1e9)
    measure.emit("instants", len(every))
    measure.emit("above_ns", measure.worst(results["above"].values(), "max") * 1e9)
    measure.emit("below_ns", measure.worst(results["below"].values(), "max") * 1e9)
    measure.emit("spread_ns", (measure.worst(every, "max") - measure.worst(every, "min")) * 1e9)
    measure.emit("lock_ns", measure.worst(every, "max") * 1e9)


if __name__ == "__main__":
    measure.run(main, "lock_time")
