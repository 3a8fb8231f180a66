import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import measure  # noqa: E402

OUT = os.path.join(ROOT, "doc", "plots")
CORNERS = ["ss_n40C_1v62", "tt_25C_1v80", "ff_85C_1v98"]


def log_lines(run, bench, corner):
    with open(os.path.join(run, bench, corner, "command.log")) as handle:
        return handle.read().splitlines()


def finish(figure, axes, labels, title, name):
    axes.set_xlabel(labels[0])
    axes.set_ylabel(labels[1])
    axes.set_title(title)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(os.path.join(OUT, name), dpi=100)


def trim(run):
    figure, axes = plot.subplots(figsize=(5, 3.4))
    for corner in CORNERS:
        found = [re.match(r"code (\d+): ([\d.]+) MHz", line) for line in log_lines(run, "trim", corner)]
        points = [(int(match.group(1)), float(match.group(2))) for match in found if match]
        if len(points) != 64:
            sys.exit(f"trim at {corner}: {len(points)} codes in the log, not 64")
        axes.plot([code for code, _ in points], [value for _, value in points], label=corner)
    axes.axhline(200, color="grey", linewidth=0.8, linestyle="--")
    finish(figure, axes, ("TRIM code", "free-running frequency (MHz)"), "Trim law, extracted core, signoff run",
           "trim.png")


def lock_time(run):
    figure, axes = plot.subplots(figsize=(5, 3.4))
    for side in ("above", "below"):
        pattern = re.compile(rf"{side} phase +([\d.]+) deg: ([\d.]+) ns")
        found = [pattern.match(line) for line in log_lines(run, "lock_time", "tt_25C_1v80")]
        points = sorted((float(match.group(1)), float(match.group(2))) for match in found if match)
        if not points:
            sys.exit(f"lock_time: no {side} sweep points in the log")
        axes.plot([phase for phase, _ in points], [value for _, value in points], marker=".",
                  label=f"free-running 2% {side}")
    axes.axhline(200, color="grey", linewidth=0.8, linestyle="--")
    finish(figure, axes, ("reference phase at EN (degrees)", "EN to phase within 5 degrees (ns)"),
           "Lock time at tt_25C_1v80, extracted core, signoff run", "lock_time.png")


def startup(run):
    table = measure.read_table(os.path.join(run, "startup", "tt_25C_1v80", "startup_en.txt"),
                               ["time", "i(vprobe)", "v(xlo.oip)", "v(xlo.oin)"])
    time = [moment * 1e9 for moment in table["time"]]
    figure, axes = plot.subplots(figsize=(5, 3.4))
    axes.plot(time, [p - n for p, n in zip(table["v(xlo.oip)"], table["v(xlo.oin)"])], label="core I output (V)")
    axes.plot(time, [-current * 1e5 for current in table["i(vprobe)"]], label="unit bias current (10 uA)")
    axes.axvline(20, color="grey", linewidth=0.8, linestyle="--")
    axes.set_xlim(0, 150)
    finish(figure, axes, ("time (ns), EN rises at 20 ns", "V, or units of 10 uA"),
           "Start-up at tt_25C_1v80, extracted core, signoff run", "startup.png")


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: python3 doc/plots.py RUN, the --out folder of a signoff run")
    run = os.path.join(sys.argv[1], "spec")
    os.makedirs(OUT, exist_ok=True)
    trim(run)
    lock_time(run)
    startup(run)


if __name__ == "__main__":
    main()
