import os

import measure

START = 300e-9
INPUTS = ["xlo.xbufi.sb_in_p", "xlo.xbufi.sb_in_n", "xlo.xbufq.sb_in_p", "xlo.xbufq.sb_in_n"]
PINS = ["ip", "in", "qp", "qn"]


def trip_point(path):
    try:
        with open(path) as handle:
            fields = handle.read().split()
    except OSError as error:
        raise measure.MeasureError(f"cannot read {path}: {error}")
    if len(fields) != 1:
        raise measure.MeasureError(f"{path} holds no trip point")
    value = float(fields[0])
    if not 0.3 < value < 1.3:
        raise measure.MeasureError(f"trip point {value:.3f} V is not plausible")
    return value


def margins(table, trip):
    """Swing beyond the trip point on both sides of each self-biased inverter input."""
    found = []
    for node in INPUTS:
        settled = [value for moment, value in zip(table["time"], table[f"v({node})"]) if moment >= START]
        if not settled:
            raise measure.MeasureError("run ends before the margin window")
        found += [max(settled) - trip, trip - min(settled)]
    return found


def edge_counts(table, supply):
    """Rising edges of each output pin in the margin window, at half the supply."""
    counts = []
    for pin in PINS:
        counts.append(len(measure.crossings(table["time"], table[f"v({pin})"], supply / 2, "rise", START)))
    return counts


def main():
    folder = os.environ["SIGNOFF_DIR"]
    trip = trip_point(os.path.join(folder, "buffer_trip.txt"))
    supply = float(os.environ["SIGNOFF_VDD"])
    names = ["time"] + [f"v({node})" for node in INPUTS] + [f"v({pin})" for pin in PINS]
    table = measure.read_table(os.path.join(folder, "buffer.txt"), names)
    measure.emit("trip_v", trip)
    measure.emit("margin_mv", measure.worst(margins(table, trip), "min") * 1e3)
    measure.emit("edges_min", measure.worst(edge_counts(table, supply), "min"))


if __name__ == "__main__":
    measure.run(main, "buffer")
