import math
import sys


class MeasureError(Exception):
    pass


# TABLES

def read_table(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = handle.read().split("\n")
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}")
    lines = [line for line in lines if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no waveform")
    header = lines[0].split()
    columns = {}
    for name in names:
        if name not in header:
            raise MeasureError(f"{path} has no column {name}")
        columns[name] = header.index(name)
    table = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: expected {len(header)} fields")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number")
        for name, index in columns.items():
            table[name].append(values[index])
    time = table.get(names[0], [])
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time does not increase")
    return table


# EDGES

def crossings(time, value, level, edge="rise", start=0.0):
    """Times where value crosses level in the given direction, linearly interpolated."""
    if len(time) != len(value) or len(time) < 2:
        raise MeasureError("waveform too short or ragged")
    if edge not in ("rise", "fall"):
        raise MeasureError(f"unknown edge {edge}")
    found = []
    for index in range(1, len(time)):
        before = value[index - 1] - level
        after = value[index] - level
        if edge == "rise" and not (before < 0 <= after):
            continue
        if edge == "fall" and not (before >= 0 > after):
            continue
        span = after - before
        moment = time[index - 1] + (time[index] - time[index - 1]) * (-before / span)
        if moment >= start:
            found.append(moment)
    return found


def frequency(edges, periods=None):
    """Mean frequency over the last given number of periods of a list of edge times."""
    if periods is None:
        periods = len(edges) - 1
    if len(edges) < 2:
        raise MeasureError(f"need at least 2 edges, have {len(edges)}")
    if periods < 1 or len(edges) < periods + 1:
        raise MeasureError(f"need {periods + 1} edges, have {len(edges)}")
    span = edges[-1] - edges[-1 - periods]
    if span <= 0:
        raise MeasureError("edges out of order")
    return periods / span


def lag_degrees(lead_edges, lag_edges, period):
    """Mean delay of each lag edge after the lead edge before it, in degrees of period."""
    if period <= 0:
        raise MeasureError("period must be positive")
    lags = []
    for moment in lag_edges:
        earlier = [edge for edge in lead_edges if edge <= moment]
        if not earlier:
            continue
        delay = moment - earlier[-1]
        if delay > period * 1.5:
            raise MeasureError("lead signal missing an edge")
        lags.append(360.0 * (delay % period) / period)
    if not lags:
        raise MeasureError("no edge pairs")
    return circular_mean(lags)


def quadrature_error(lead_p, lag_p, lead_n, lag_n, period):
    """Signed error of the Q lag from 90 degrees, averaged over the two output polarities."""
    positive = wrap(lag_degrees(lead_p, lag_p, period) - 90.0)
    negative = wrap(lag_degrees(lead_n, lag_n, period) - 90.0)
    return (positive + negative) / 2.0


def circular_mean(angles):
    sine = sum(math.sin(math.radians(angle)) for angle in angles)
    cosine = sum(math.cos(math.radians(angle)) for angle in angles)
    if abs(sine) < 1e-12 and abs(cosine) < 1e-12:
        raise MeasureError("angles have no mean")
    return math.degrees(math.atan2(sine, cosine)) % 360.0


def wrap(angle):
    """Angle folded into -180 to 180 degrees."""
    return (angle + 180.0) % 360.0 - 180.0


# LOCK

def phase_track(edges, reference_frequency, origin=0.0):
    """Phase in degrees of each oscillator edge against half the reference frequency."""
    if reference_frequency <= 0:
        raise MeasureError("reference frequency must be positive")
    half = reference_frequency / 2.0
    return [360.0 * (((edge - origin) * half) % 1.0) for edge in edges]


def settle_time(edges, phases, tolerance, final_count=8):
    """Time of the first edge after which every phase stays within tolerance of the final phase."""
    if len(edges) != len(phases):
        raise MeasureError("edges and phases differ in length")
    if len(phases) < final_count + 2:
        raise MeasureError("too few edges to find a final phase")
    final = circular_mean(phases[-final_count:])
    spread = max(abs(wrap(phase - final)) for phase in phases[-final_count:])
    if spread > tolerance:
        raise MeasureError(f"phase not settled at the end ({spread:.1f} degrees)")
    settled = len(phases)
    for index in range(len(phases) - 1, -1, -1):
        if abs(wrap(phases[index] - final)) > tolerance:
            break
        settled = index
    if settled == 0:
        return edges[0]
    return edges[settled]


def holds_phase(edges, reference_frequency, tolerance=5.0, final_count=8):
    """True when every edge stays within tolerance of the phase that the last edges hold."""
    if len(edges) < 2 * final_count:
        raise MeasureError(f"too few edges to judge lock ({len(edges)})")
    phases = phase_track(edges, reference_frequency)
    final = circular_mean(phases[-final_count:])
    return max(abs(wrap(phase - final)) for phase in phases) <= tolerance


def nearest_code(frequencies, target):
    """The measured code nearest the target, and the step to its measured neighbour.

    A code more than one step from the target means the trim range does not reach it, which fails.
    """
    if not frequencies:
        raise MeasureError("no code measured")
    best = min(frequencies, key=lambda code: abs(frequencies[code] - target))
    neighbours = [code for code in (best - 1, best + 1) if code in frequencies]
    if not neighbours:
        raise MeasureError(f"no neighbour of code {best} measured")
    step = min(abs(frequencies[code] - frequencies[best]) for code in neighbours)
    if step <= 0:
        raise MeasureError(f"codes {best} and its neighbour give the same frequency")
    if abs(frequencies[best] - target) > step:
        raise MeasureError(f"nearest code {best} lies {abs(frequencies[best] - target) / step:.1f} steps "
                           f"from {target / 1e6:.1f} MHz")
    return best, step


def locked(edges, reference_frequency, tolerance_ppm, periods):
    """True when the last periods of the edges run at half the reference within tolerance."""
    measured = frequency(edges, periods)
    error = (measured - reference_frequency / 2.0) / (reference_frequency / 2.0)
    return abs(error) * 1e6 <= tolerance_ppm


def ppm_error(measured, target):
    if target <= 0:
        raise MeasureError("target frequency must be positive")
    return (measured - target) / target * 1e6


# SETTLING

def band_settle(time, value, origin, share):
    """First moment after origin from which value stays within share of its final value."""
    if len(time) != len(value) or len(time) < 2:
        raise MeasureError("waveform too short or ragged")
    if share <= 0:
        raise MeasureError("band must be positive")
    final = value[-1]
    band = share * abs(final)
    settled = None
    for moment, sample in zip(time, value):
        if moment < origin:
            continue
        if abs(sample - final) > band:
            settled = None
        elif settled is None:
            settled = moment
    if settled is None:
        raise MeasureError("no sample after the origin")
    return settled


# FIGURES

def worst(values, pick):
    """The worst of several figures: pick is 'max' or 'min'."""
    values = list(values)
    if not values:
        raise MeasureError("no figures to choose from")
    if any(value is None or math.isnan(value) for value in values):
        raise MeasureError("a figure is missing")
    if pick == "max":
        return max(values)
    if pick == "min":
        return min(values)
    raise MeasureError(f"unknown pick {pick}")


def trim_figures(frequencies):
    """Span below and above code 32 and the largest step, each in percent of f(32)."""
    if len(frequencies) != 64:
        raise MeasureError(f"need 64 codes, have {len(frequencies)}")
    if any(value is None or value <= 0 for value in frequencies):
        raise MeasureError("a code has no frequency")
    middle = frequencies[32]
    down = (middle - frequencies[0]) / middle * 100.0
    up = (frequencies[63] - middle) / middle * 100.0
    steps = [abs(later - earlier) / middle * 100.0 for earlier, later in zip(frequencies, frequencies[1:])]
    return down, up, max(steps)


def emit(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def run(main, bench):
    """Runs a bench's post-processing. Any measurement fault ends it with exit status 1."""
    try:
        main()
    except (MeasureError, KeyError, ValueError) as error:
        print(f"{bench}: {error}", file=sys.stderr)
        sys.exit(1)
