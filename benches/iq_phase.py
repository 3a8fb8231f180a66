import argparse
import os

import measure
import session

START = 300e-9
STOP = 450e-9
REFERENCE = 400e6

# A sample whose outputs are not at half the reference has not locked, and its phase says nothing.
LOCK_PPM = 100

# CODE PER CORNER
# The code nearest 200 MHz at each corner without mismatch, as the lock benches pick it with the
# extracted core. Every sample of a corner runs at that one code, so no sample is trimmed on its own.
# The table must follow the core and the buffers' load whenever they move f.
CODES = {
    "tt_25C_1v80": 29,
    "ss_n40C_1v62": 61,
    "ff_85C_1v98": 7,
}

VECTORS = ["ip", "in", "qp", "qn"]


def simulate(code):
    control = ["save " + " ".join(VECTORS)] + session.tran_lines(f"{STOP:g}", "iq_phase.txt", VECTORS)
    session.run("iq_phase", session.deck(f"Gamil I/Q phase error at code {code}", {"code": code}, control))


def judge():
    vdd = float(os.environ["SIGNOFF_VDD"])
    table = measure.read_table(os.path.join(os.environ["SIGNOFF_DIR"], "iq_phase.txt"),
                               ["time"] + [f"v({vector})" for vector in VECTORS])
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


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--simulate", action="store_true", help="run the macro first, at the corner's code")
    parser.add_argument("--code", type=int, help="a fixed trim code instead of the corner's")
    arguments = parser.parse_args()

    if arguments.simulate:
        code = arguments.code
        if code is None:
            corner = os.environ.get("SIGNOFF_CORNER", "")
            if corner not in CODES:
                raise measure.MeasureError(f"no trim code for corner '{corner}'; give --code")
            code = CODES[corner]
        measure.emit("code", code)
        simulate(code)
    judge()


if __name__ == "__main__":
    measure.run(main, "iq_phase")
