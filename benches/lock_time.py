from concurrent.futures import ThreadPoolExecutor

import measure
import session

OFFSET = 0.02
EN_TIME = 20e-9
STOP = 300e-9
TOLERANCE = 5.0
INSTANTS = 16
FINEST = 128


def lock_times(code, reference, phases, tag):
    """Enable-to-lock time for each reference phase at EN, all in one ngspice session."""
    parameters = {"code": code, "ref_mv": 20, "test_level": 0, "fref": f"{reference:.9g}"}
    control = ["save " + " ".join(session.CORE)]
    for index, phase in enumerate(phases):
        control += [f"alterparam ref_phase={phase:.6g}", "reset"]
        control += session.tran_lines(f"{STOP:g}", f"{tag}_{index}.txt", session.CORE)
    session.run(tag, session.deck(f"Gamil lock time against the reference phase at EN", parameters, control))

    times = []
    for index, phase in enumerate(phases):
        table = session.waveform(f"{tag}_{index}.txt", session.CORE)
        edges = session.core_edges(table, EN_TIME)
        phases_seen = measure.phase_track(edges, reference)
        settled = measure.settle_time(edges, phases_seen, TOLERANCE)
        times.append(settled - EN_TIME)
        print(f"{tag} phase {phase:7.3f} deg: {(settled - EN_TIME) * 1e9:.1f} ns")
    return times


def slowest(code, reference, tag):
    """Slowest enable instant over one reference period: a coarse sweep, then a local search to 1/128."""
    step = 360.0 / INSTANTS
    phases = [index * step for index in range(INSTANTS)]
    times = lock_times(code, reference, phases, f"{tag}_sweep")
    worst_phase = phases[times.index(measure.worst(times, "max"))]
    worst_time = max(times)

    level = 0
    while step > 360.0 / FINEST:
        step /= 2.0
        around = [(worst_phase - step) % 360.0, (worst_phase + step) % 360.0]
        found = lock_times(code, reference, around, f"{tag}_fine_{level}")
        for phase, time in zip(around, found):
            if time > worst_time:
                worst_phase, worst_time = phase, time
        level += 1
    return worst_time


def main():
    code, free = session.nearest_code()
    print(f"code {code}: {free / 1e6:.3f} MHz free running")
    # The two offsets run as two single-threaded ngspice sessions side by side, which halves
    # the bench's wall time, the longest of the sign-off run.
    references = {name: 2.0 * free / (1.0 + sign * OFFSET) for sign, name in ((+1, "above"), (-1, "below"))}
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = [pool.submit(slowest, code, references[name], name) for name in ("above", "below")]
        results = [future.result() for future in futures]
    measure.emit("code", code)
    measure.emit("free_mhz", free / 1e6)
    measure.emit("above_ns", results[0] * 1e9)
    measure.emit("below_ns", results[1] * 1e9)
    measure.emit("lock_ns", measure.worst(results, "max") * 1e9)


if __name__ == "__main__":
    measure.run(main, "lock_time")
