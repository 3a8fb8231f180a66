"""One ngspice session over the whole macro, for the benches that search."""

import os
import subprocess

import measure

ROOT = os.getcwd()

# Matches the [spice] options of the sign-off configuration, which command benches do not receive.
# KLU gives the same edges as the default solver to within 1 ps on the lock decks, in two thirds of the time.
OPTIONS = ".option reltol=1e-3 klu"

# Where lock and frequency are read: at the pins by default, or at the core outputs for the
# bench of the core alone, whose configuration supplies only the core, so the other blocks come
# from their schematics.
SETTINGS = {"probe": "pins", "schematics": []}


def configure(probe="pins", schematics=()):
    if probe not in ("pins", "core"):
        raise measure.MeasureError(f"unknown probe {probe}")
    SETTINGS["probe"] = probe
    SETTINGS["schematics"] = list(schematics)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise measure.MeasureError(f"{name} is not set; run this bench through signoff")
    return value


def folder():
    return environment("SIGNOFF_DIR")


def vdd():
    return float(environment("SIGNOFF_VDD"))


def deck(title, parameters, control, trim_sources=None):
    """A deck over the macro and fixture; trim_sources replaces the static code of trim_code.spice."""
    lines = [
        title,
        f".include {environment('SIGNOFF_HEADER')}",
        f".include {environment('SIGNOFF_NETLIST')}",
    ]
    lines += [f".include {ROOT}/circuits/{cell}.spice" for cell in SETTINGS["schematics"]]
    lines += [
        f".include {ROOT}/circuits/gamil.spice",
        f".include {ROOT}/benches/fixture.spice",
        OPTIONS,
    ]
    lines += trim_sources or [f".include {ROOT}/benches/trim_code.spice"]
    lines += [f".param {name}={value}" for name, value in parameters.items()]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    lines += control
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run(name, text):
    """Run one deck in the bench's folder and return its log; any ngspice error fails the bench."""
    path = os.path.join(folder(), f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    log_path = os.path.join(folder(), f"{name}.log")
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder(), stdout=log, stderr=subprocess.STDOUT)
    with open(log_path) as log:
        output = log.read()
    if result.returncode != 0:
        raise measure.MeasureError(f"ngspice exited {result.returncode} on {name}; see {log_path}")
    for marker in ("Error", "error:", "Timestep too small", "singular matrix"):
        if marker in output:
            raise measure.MeasureError(f"ngspice reported '{marker}' on {name}; see {log_path}")
    return output


def waveform(name, vectors):
    return measure.read_table(os.path.join(folder(), name), ["time"] + [f"v({vector})" for vector in vectors])


def pin_edges(table, start):
    """Rising crossings of IP against IN, where the user sees the LO."""
    difference = [p - n for p, n in zip(table["v(ip)"], table["v(in)"])]
    return measure.crossings(table["time"], difference, 0.0, "rise", start)


def core_edges(table, start):
    """Rising zero crossings of the I core output, differentially."""
    difference = [p - n for p, n in zip(table["v(xlo.oip)"], table["v(xlo.oin)"])]
    return measure.crossings(table["time"], difference, 0.0, "rise", start)


def tran_lines(stop, output, vectors, max_step="50p"):
    return [
        f"tran 10p {stop} 0 {max_step}",
        f"wrdata {output} " + " ".join(f"v({vector})" for vector in vectors),
    ]


PINS = ["ip", "in"]
CORE = ["xlo.oip", "xlo.oin"]


def probe_vectors():
    return PINS if SETTINGS["probe"] == "pins" else CORE


def probe_edges(table, start):
    return pin_edges(table, start) if SETTINGS["probe"] == "pins" else core_edges(table, start)


# FREE-RUNNING FREQUENCY

# Without REF the release timer frees the core about 100 ns after EN at ss_n40C_1v62, and the
# self-biased buffer inputs need a few tens of ns more before every edge reaches the pins.
FREE_STOP = 280e-9
FREE_START = 200e-9
TARGET = 200e6


def free_frequency(code, tag):
    vectors = probe_vectors()
    control = ["save " + " ".join(vectors)] + tran_lines(f"{FREE_STOP:g}", f"{tag}.txt", vectors)
    run(tag, deck(f"Gamil free-running frequency at code {code}", {"code": code, "ref_mv": 0, "test_level": 1},
                  control))
    return measure.frequency(probe_edges(waveform(f"{tag}.txt", vectors), FREE_START))


def nearest_code():
    """The trim code whose free-running frequency is nearest 200 MHz, with that frequency.

    Fails when no code lies within one step of 200 MHz.
    """
    measured = {}

    def measure_code(code):
        code = min(63, max(0, code))
        if code not in measured:
            measured[code] = free_frequency(code, f"free_{code}")
        return code

    # Nominal step of 0.875% of f(32) for the first guess, then secants through the nearest two codes
    measure_code(32)
    guess = measure_code(round(32 + (TARGET / measured[32] - 1.0) / 0.00875))
    for _ in range(3):
        nearest = sorted(measured, key=lambda code: abs(measured[code] - TARGET))[:2]
        if len(nearest) < 2 or measured[nearest[0]] == measured[nearest[1]]:
            break
        first, second = nearest
        slope = (measured[second] - measured[first]) / (second - first)
        guess = min(63, max(0, round(first + (TARGET - measured[first]) / slope)))
        if guess in measured:
            break
        measure_code(guess)

    best = min(measured, key=lambda code: abs(measured[code] - TARGET))
    for neighbour in (best - 1, best + 1):
        if 0 <= neighbour <= 63:
            measure_code(neighbour)
    for code in sorted(measured):
        print(f"code {code}: {measured[code] / 1e6:.3f} MHz free running")
    best, step = measure.nearest_code(measured, TARGET)
    return best, measured[best]


# LOCK

def lock_run(code, reference, amplitude_mv, stop, tag, phase=0.0):
    parameters = {"code": code, "ref_mv": amplitude_mv, "test_level": 0, "fref": f"{reference:.9g}",
                  "ref_phase": f"{phase:.6g}"}
    vectors = probe_vectors()
    control = ["save " + " ".join(vectors)] + tran_lines(f"{stop:g}", f"{tag}.txt", vectors)
    run(tag, deck(f"Gamil locking to {reference / 1e6:.4f} MHz", parameters, control))
    return waveform(f"{tag}.txt", vectors)


def holds_lock(table, reference, settle_from, tolerance=5.0):
    """True when the output edges hold one phase against half the reference after settle_from."""
    return measure.holds_phase(probe_edges(table, settle_from), reference, tolerance)
