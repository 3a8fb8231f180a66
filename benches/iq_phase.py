import os

import measure

START = 300e-9
REFERENCE = 400e6

# A sample whose outputs are not at half the reference has not locked, and its phase says nothing.
LOCK_PPM = 100


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    table = measure.read_table(os.path.join(os.environ["SIGNOFF_DIR"], "iq_phase.txt"),
                               ["time", "v(ip)", "v(in)", "v(qp)", "v(qn)"])
    time = table["time"]
    level = vdd / 2.0
    ip = measure.crossings(time, table["v(ip)"], level, "rise", START)
    qp = measure.crossings(time, table["v(qp)"], level, "rise", START)
    in_edges = measure.crossings(time, table["v(in)"], level, "rise", START)
    qn = measure.crossings(time, table["v(qn)"], level, "rise", START)

    frequency = measure.frequency(ip)
    measure.emit("freq_mhz", frequency / 1e6)
    if not measure.locked(ip, REFERENCE, LOCK_PPM, len(ip) - 1):
        raise measure.MeasureError(f"not locked: IP runs at {frequency / 1e6:.4f} MHz")

    # Both polarities, so that duty-cycle error in one inverter does not hide in the other
    measure.emit("error_deg", measure.quadrature_error(ip, qp, in_edges, qn, 1.0 / frequency))


if __name__ == "__main__":
    measure.run(main, "iq_phase")
