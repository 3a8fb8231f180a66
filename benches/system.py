import os
import sys

import measure

VDD = float(os.environ.get("SIGNOFF_VDD", "nan"))
REFERENCE = 400e6
WINDOW = 1e-6


def main():
    table = measure.read_table(os.path.join(os.environ["SIGNOFF_DIR"], "system.txt"),
                               ["time", "v(ip)", "v(lock)"])
    time = table["time"]
    edges = measure.crossings(time, table["v(ip)"], VDD / 2.0, "rise", time[-1] - WINDOW)
    error = measure.ppm_error(measure.frequency(edges), REFERENCE / 2.0)
    lock_level = table["v(lock)"][-1]
    measure.emit("locked", 1 if lock_level > VDD / 2.0 else 0)
    measure.emit("freq_error_ppm", abs(error))


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError, ValueError) as error:
        print(f"system: {error}", file=sys.stderr)
        sys.exit(1)
