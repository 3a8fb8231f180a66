import os
import sys

import measure

VDD = float(os.environ.get("SIGNOFF_VDD", "nan"))
START = 300e-9


def main():
    table = measure.read_table(os.path.join(os.environ["SIGNOFF_DIR"], "iq_phase.txt"),
                               ["time", "v(ip)", "v(in)", "v(qp)", "v(qn)"])
    time = table["time"]
    level = VDD / 2.0
    ip = measure.crossings(time, table["v(ip)"], level, "rise", START)
    qp = measure.crossings(time, table["v(qp)"], level, "rise", START)
    in_edges = measure.crossings(time, table["v(in)"], level, "rise", START)
    qn = measure.crossings(time, table["v(qn)"], level, "rise", START)
    period = 1.0 / measure.frequency(ip)

    # Both polarities, so that duty-cycle error in one inverter does not hide in the other
    positive = measure.wrap(measure.lag_degrees(ip, qp, period) - 90.0)
    negative = measure.wrap(measure.lag_degrees(in_edges, qn, period) - 90.0)
    measure.emit("error_deg", (positive + negative) / 2.0)


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError, ValueError) as error:
        print(f"iq_phase: {error}", file=sys.stderr)
        sys.exit(1)
