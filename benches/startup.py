import os
import sys

import measure

EN_TIME = 20e-9
RAMP_END = 1e-6

BAND = 0.05

# A unit that carries under 2 uA at the end of a run has not started. It is given the whole run
# after origin, which is a lower bound of its settling time and fails the row.
UNIT_MINIMUM = 2e-6

# The core has started when the differential output first reaches half its final swing.
START_SHARE = 0.5


def load(name):
    table = measure.read_table(os.path.join(os.environ["SIGNOFF_DIR"], name),
                               ["time", "i(vprobe)", "v(xlo.oip)", "v(xlo.oin)"])
    table["unit"] = [-current for current in table["i(vprobe)"]]
    return table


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


def main():
    edge = load("startup_en.txt")
    tight = load("startup_tight.txt")
    ramp = load("startup_ramp.txt")

    after_enable = bias_settle(edge, EN_TIME)
    after_ramp = bias_settle(ramp, RAMP_END)
    measure.emit("enable_settle_ns", after_enable * 1e9)
    measure.emit("ramp_settle_ns", after_ramp * 1e9)
    measure.emit("settle_ns", measure.worst([after_enable, after_ramp], "max") * 1e9)

    start = core_start(edge, EN_TIME)
    shift = abs(core_start(tight, EN_TIME) - start)
    measure.emit("core_start_ns", start * 1e9)
    measure.emit("start_shift_ns", shift * 1e9)


if __name__ == "__main__":
    measure.run(main, "startup")
