import os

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
    signed = measure.quadrature_error(ip, qp, in_edges, qn, period)
    measure.emit("signed_error_deg", signed)
    measure.emit("error_deg", abs(signed))


if __name__ == "__main__":
    measure.run(main, "iq_phase")
