import os
import sys

import measure

EN_TIME = 20e-9
PULSE_START = 300e-9
PULSE_END = 305.1e-9
MISMATCH_PULSE_START = 200e-9
MISMATCH_PULSE_END = 205.1e-9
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

# The release state (both flip-flops and the timer) must be low by the end of the EN pulse.
STATE = ["v(xlo.xrelease.first_q)", "v(xlo.xrelease.second_q)", "v(xlo.xrelease.timer)"]

# On a supply ramp run is judged once the supply is past 75% of its final value. Below about 60%
# at ss_n40C_1v62 no gate switches, and every node floats at a leakage divider.
RAMP_SHARE = 0.75

# Bias outputs that must be within 5% of final when run rises; final is their mean over the
# last 20 ns before the EN pulse.
OUTPUTS = ["v(xlo.vbn)", "v(xlo.vinj)", "v(xlo.vcml)"]
FINAL_SPAN = 20e-9

COLUMNS = ["time", "i(vprobe)", "v(xlo.oip)", "v(xlo.oin)", "v(xlo.run)", "v(bgood)", "v(en)"] + STATE + OUTPUTS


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
    """First fall of the differential output through half its final swing after origin.

    The held core sits latched with IP high, so its first transition after release is a fall.
    """
    time = table["time"]
    difference = [p - n for p, n in zip(table["v(xlo.oip)"], table["v(xlo.oin)"])]
    tail = [value for moment, value in zip(time, difference) if moment > time[-1] - 50e-9]
    swing = max(tail)
    if swing < 0.05:
        raise measure.MeasureError(f"core not oscillating ({swing:.3f} V)")
    edges = measure.crossings(time, difference, -START_SHARE * swing, "fall", origin)
    if not edges:
        raise measure.MeasureError("core output never fell through half swing after release")
    return edges[0] - origin


def release(table, origin, level):
    """First rising crossing of run through half the supply after origin."""
    edges = measure.crossings(table["time"], table["v(xlo.run)"], 0.5 * level, "rise", origin)
    if not edges:
        raise measure.MeasureError(f"run never released after {origin * 1e9:.1f} ns")
    return edges[0]


def bias_good(table, origin, moment, level):
    """Last rising crossing of bgood through half the supply between origin and moment."""
    edges = measure.crossings(table["time"], table["v(bgood)"], 0.5 * level, "rise", origin)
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


def held_through_pulse(table, level, start=PULSE_START, end=PULSE_END):
    pulse = window(table, start, end)
    lowest = min(pulse["v(xlo.run)"])
    if lowest > LOW_SHARE * level:
        raise measure.MeasureError(f"run stays at {lowest:.3f} V through the EN pulse")


def bias_error(table, moment, end):
    """Largest error of a bias output at moment against its mean just before end, in %, signed."""
    final = window(table, end - FINAL_SPAN, end)
    worst = 0.0
    for name in OUTPUTS:
        target = sum(final[name]) / len(final[name])
        now = next(value for time, value in zip(table["time"], table[name]) if time >= moment)
        error = 100 * (now - target) / target
        print(f"startup: {name} at release {now:.4f} V against {target:.4f} V ({error:+.2f}%)", file=sys.stderr)
        if abs(error) > abs(worst):
            worst = error
    return worst


def pulse_state(table, level):
    """Highest of the flip-flop outputs and the timer at the end of the EN pulse, in % of supply."""
    end = window(table, PULSE_END - 0.2e-9, PULSE_END)
    return 100 * max(max(end[name]) for name in STATE) / level


def held_on_ramp(table, ramp_level):
    """Highest run over the supply during a ramp, from RAMP_SHARE until bgood first rises, in %."""
    time = table["time"]
    supply_now = table["v(en)"]
    good = measure.crossings(time, table["v(bgood)"], 0.5 * ramp_level, "rise", 0.0)
    if not good:
        raise measure.MeasureError("bgood never rose on the supply ramp")
    shares = [run / supply for moment, run, supply in zip(time, table["v(xlo.run)"], supply_now)
              if supply > RAMP_SHARE * ramp_level and moment < good[0]]
    if not shares:
        raise measure.MeasureError("bgood rose before the supply reached RAMP_SHARE of its final value")
    return 100 * max(shares)


def edge_and_pulse(whole, pulse_start, pulse_end):
    """Settling after the EN edge and after the EN-low pulse of one run.

    Returns the part before the pulse, the part after it, the supply, and both settling times.
    """
    edge = window(whole, 0.0, pulse_start)
    after_pulse = window(whole, pulse_start, whole["time"][-1] + 1e-9)
    level = supply(edge)
    after_enable = bias_settle(edge, EN_TIME)
    held_through_pulse(whole, level, pulse_start, pulse_end)
    after_restart = bias_settle(after_pulse, pulse_end)
    measure.emit("enable_settle_ns", after_enable * 1e9)
    measure.emit("pulse_settle_ns", after_restart * 1e9)
    return edge, after_pulse, level, after_enable, after_restart


def mismatch():
    """Settling after the EN edge and after the short pulse, from the shorter mismatch deck."""
    whole = load("startup_mismatch.txt")
    edge, _, level, after_enable, after_restart = edge_and_pulse(
        whole, MISMATCH_PULSE_START, MISMATCH_PULSE_END)
    measure.emit("settle_ns", measure.worst([after_enable, after_restart], "max") * 1e9)
    released_figures("EN edge", lambda: measure.emit(
        "release_ns", (release(edge, EN_TIME, level) - EN_TIME) * 1e9))


def released_figures(name, figures):
    """Print one group of release figures, or say why they are left out.

    A bias that never starts already fails settle_ns; a release that never comes leaves its group
    out, and the rows of that group then report no value.
    """
    try:
        figures()
    except measure.MeasureError as error:
        print(f"startup: {name}: {error}; its figures are not printed", file=sys.stderr)


def main():
    if sys.argv[1:] == ["--mismatch"]:
        mismatch()
        return
    whole = load("startup_en.txt")
    tight = load("startup_tight.txt")
    ramp = load("startup_ramp.txt")
    edge, after_pulse, level, after_enable, after_restart = edge_and_pulse(
        whole, PULSE_START, PULSE_END)
    ramp_level = supply(ramp)
    after_ramp = bias_settle(ramp, RAMP_END)
    measure.emit("ramp_settle_ns", after_ramp * 1e9)
    measure.emit("settle_ns", measure.worst([after_enable, after_ramp, after_restart], "max") * 1e9)

    def enable_and_pulse():
        released = release(edge, EN_TIME, level)
        measure.emit("release_ns", (released - EN_TIME) * 1e9)
        measure.emit("bgood_to_run_ns", (released - bias_good(edge, EN_TIME, released, level)) * 1e9)
        measure.emit("run_rise_ps", rise_time(edge, released, level) * 1e12)
        enable_error = bias_error(whole, released, PULSE_START)

        start = core_start(edge, released)
        tight_released = release(tight, EN_TIME, level)
        shift = abs(tight_released + core_start(tight, tight_released) - released - start)
        measure.emit("core_start_ns", (released + start - EN_TIME) * 1e9)
        measure.emit("release_to_start_ns", start * 1e9)
        measure.emit("start_shift_ns", shift * 1e9)

        again = release(after_pulse, PULSE_END, level)
        measure.emit("pulse_release_ns", (again - PULSE_END) * 1e9)
        measure.emit("pulse_bgood_to_run_ns", (again - bias_good(after_pulse, PULSE_END, again, level)) * 1e9)
        measure.emit("pulse_state_pct", pulse_state(whole, level))
        pulse_error = bias_error(whole, again, whole["time"][-1])
        measure.emit("release_bias_error_pct", measure.worst([abs(enable_error), abs(pulse_error)], "max"))

    def supply_ramp():
        # EN follows the supply from the start of the ramp, so the ramp case counts from there.
        free = release(ramp, 0.0, ramp_level)
        measure.emit("ramp_release_ns", free * 1e9)
        measure.emit("ramp_bgood_to_run_ns", (free - bias_good(ramp, 0.0, free, ramp_level)) * 1e9)
        measure.emit("ramp_held_run_pct", held_on_ramp(ramp, ramp_level))

    released_figures("EN edge and pulse", enable_and_pulse)
    released_figures("supply ramp", supply_ramp)


if __name__ == "__main__":
    measure.run(main, "startup")
