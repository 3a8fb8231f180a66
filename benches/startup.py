import os
import sys

import measure

EN_TIME = 20e-9
PULSE_START = 300e-9
PULSE_END = 305.1e-9
RAMP_END = 1e-6

BAND = 0.05

# A unit that carries under 2 uA at the end of a run has not started. It is given the whole run
# after origin, which is a lower bound of its settling time and fails the row.
UNIT_MINIMUM = 2e-6

# The core has started when the differential output first reaches half its final swing.
START_SHARE = 0.5

# run counts as low under 10% and as high over 90% of the supply.
LOW_SHARE = 0.1
HIGH_SHARE = 0.9

COLUMNS = ["time", "i(vprobe)", "v(xlo.oip)", "v(xlo.oin)", "v(xlo.run)", "v(xlo.bgood)", "v(en)"]


def load(name):
    table = measure.read_table(os.path.join(os.environ["SIGNOFF_DIR"], name), COLUMNS)
    table["unit"] = [-current for current in table["i(vprobe)"]]
    return table


def window(table, start, end):
    """The rows of a table with start <= time < end."""
    keep = [index for index, moment in enumerate(table["time"]) if start <= moment < end]
    if len(keep) < 2:
        raise measure.MeasureError(f"no waveform between {start * 1e9:.1f} and {end * 1e9:.1f} ns")
    return {name: [column[index] for index in keep] for name, column in table.items()}


def supply(table):
    return max(table["v(en)"])


def bias_settle(table, origin):
    time = table["time"]
    unit = table["unit"]
    if unit[-1] < UNIT_MINIMUM:
        print(f"startup: the vbn unit ends at {unit[-1] * 1e6:.2f} uA, not started", file=sys.stderr)
        return time[-1] - origin
    return measure.band_settle(time, unit, origin, BAND) - origin


def core_start(table, origin):
    time = table["time"]
    difference = [p - n for p, n in zip(table["v(xlo.oip)"], table["v(xlo.oin)"])]
    tail = [value for moment, value in zip(time, difference) if moment > time[-1] - 50e-9]
    swing = max(tail)
    if swing < 0.05:
        raise measure.MeasureError(f"core not oscillating ({swing:.3f} V)")
    edges = measure.crossings(time, difference, START_SHARE * swing, "rise", origin)
    if not edges:
        raise measure.MeasureError("core output never reached half swing")
    return edges[0] - origin


def release(table, origin, level):
    """First rising crossing of run through half the supply after origin."""
    edges = measure.crossings(table["time"], table["v(xlo.run)"], 0.5 * level, "rise", origin)
    if not edges:
        raise measure.MeasureError(f"run never released after {origin * 1e9:.1f} ns")
    return edges[0]


def bias_good(table, origin, moment, level):
    """Last rising crossing of bgood through half the supply between origin and moment."""
    edges = measure.crossings(table["time"], table["v(xlo.bgood)"], 0.5 * level, "rise", origin)
    edges = [edge for edge in edges if edge <= moment]
    if not edges:
        raise measure.MeasureError("run released before bgood rose")
    return edges[-1]


def rise_time(table, moment, level):
    """10% to 90% rise time of the run edge that crosses half the supply at moment."""
    time = table["time"]
    run = table["v(xlo.run)"]
    low = measure.crossings(time, run, LOW_SHARE * level, "rise", moment - 1e-9)
    high = measure.crossings(time, run, HIGH_SHARE * level, "rise", moment - 1e-9)
    if not low or not high or not low[0] <= moment <= high[0]:
        raise measure.MeasureError("run edge not found around its mid-point")
    return high[0] - low[0]


def held_through_pulse(table, level):
    pulse = window(table, PULSE_START, PULSE_END)
    lowest = min(pulse["v(xlo.run)"])
    if lowest > LOW_SHARE * level:
        raise measure.MeasureError(f"run stays at {lowest:.3f} V through the EN pulse")


def main():
    whole = load("startup_en.txt")
    edge = window(whole, 0.0, PULSE_START)
    after_pulse = window(whole, PULSE_START, whole["time"][-1] + 1e-9)
    tight = load("startup_tight.txt")
    ramp = load("startup_ramp.txt")
    level = supply(edge)
    ramp_level = supply(ramp)

    after_enable = bias_settle(edge, EN_TIME)
    after_ramp = bias_settle(ramp, RAMP_END)
    held_through_pulse(whole, level)
    after_restart = bias_settle(after_pulse, PULSE_END)
    measure.emit("enable_settle_ns", after_enable * 1e9)
    measure.emit("ramp_settle_ns", after_ramp * 1e9)
    measure.emit("pulse_settle_ns", after_restart * 1e9)
    measure.emit("settle_ns", measure.worst([after_enable, after_ramp, after_restart], "max") * 1e9)

    start = core_start(edge, EN_TIME)
    shift = abs(core_start(tight, EN_TIME) - start)
    measure.emit("core_start_ns", start * 1e9)
    measure.emit("start_shift_ns", shift * 1e9)

    released = release(edge, EN_TIME, level)
    measure.emit("release_ns", (released - EN_TIME) * 1e9)
    measure.emit("bgood_to_run_ns", (released - bias_good(edge, EN_TIME, released, level)) * 1e9)
    measure.emit("run_rise_ps", rise_time(edge, released, level) * 1e12)

    again = release(after_pulse, PULSE_END, level)
    measure.emit("pulse_release_ns", (again - PULSE_END) * 1e9)
    measure.emit("pulse_bgood_to_run_ns", (again - bias_good(after_pulse, PULSE_END, again, level)) * 1e9)

    # EN follows the supply from the start of the ramp, so the ramp case counts from there.
    free = release(ramp, 0.0, ramp_level)
    measure.emit("ramp_release_ns", free * 1e9)
    measure.emit("ramp_bgood_to_run_ns", (free - bias_good(ramp, 0.0, free, ramp_level)) * 1e9)


if __name__ == "__main__":
    measure.run(main, "startup")
