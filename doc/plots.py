import argparse
import csv
import glob
import math
import os
import re
import statistics
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import measure  # noqa: E402

OUT = os.path.join(ROOT, "doc", "plots")
CORNERS = ["ss_n40C_1v62", "tt_25C_1v80", "ff_85C_1v98"]
COLOURS = {"ss_n40C_1v62": "tab:blue", "tt_25C_1v80": "tab:green", "ff_85C_1v98": "tab:red"}
SIZE = (6, 3.5)
TOLERANCE = 5.0
LIMIT_NS = 200.0


def fail(message):
    sys.exit(f"plots: {message}")


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        fail(f"cannot read {path}: {error.strerror}")


def log_lines(run, bench, corner):
    return read_text(os.path.join(run, bench, corner, "command.log")).splitlines()


def figures(lines, names):
    """Figures that a bench printed as 'name = value', every one of names required."""
    found = {}
    for line in lines:
        match = re.match(r"(\w+) = (\S+)$", line)
        if match and match.group(1) in names:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        fail(f"{', '.join(missing)} not printed")
    return found


def finish(figure, axes, labels, title, name, legend=True):
    axes.set_xlabel(labels[0])
    axes.set_ylabel(labels[1])
    if title:
        axes.set_title(title, fontsize=10)
    if legend:
        axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(os.path.join(OUT, name), dpi=100)
    plot.close(figure)


# TRIM AND START-UP

def trim(run, source):
    figure, axes = plot.subplots(figsize=SIZE)
    for corner in CORNERS:
        found = [re.match(r"code (\d+): ([\d.]+) MHz", line) for line in log_lines(run, "trim", corner)]
        points = [(int(match.group(1)), float(match.group(2))) for match in found if match]
        if len(points) != 64:
            fail(f"trim at {corner}: {len(points)} codes in the log, not 64")
        axes.plot([code for code, _ in points], [value for _, value in points], label=corner,
                  color=COLOURS[corner])
    axes.axhline(200, color="grey", linewidth=0.8, linestyle="--")
    finish(figure, axes, ("TRIM code", "free-running frequency (MHz)"), f"Trim law, {source}", "trim.png")


def startup(run, source):
    table = measure.read_table(os.path.join(run, "startup", "tt_25C_1v80", "startup_en.txt"),
                               ["time", "i(vprobe)", "v(xlo.oip)", "v(xlo.oin)"])
    time = [moment * 1e9 for moment in table["time"]]
    figure, axes = plot.subplots(figsize=SIZE)
    axes.plot(time, [p - n for p, n in zip(table["v(xlo.oip)"], table["v(xlo.oin)"])], label="core I output (V)")
    axes.plot(time, [-current * 1e5 for current in table["i(vprobe)"]], label="unit bias current (10 uA)")
    axes.axvline(20, color="grey", linewidth=0.8, linestyle="--")
    axes.set_xlim(0, 150)
    finish(figure, axes, ("time (ns), EN rises at 20 ns", "V, or units of 10 uA"),
           f"Start-up at tt_25C_1v80, {source}", "startup.png")


# LOCK

def sweep_points(run, corner):
    """Lock time in ns at each reference phase at EN, for each offset sign, from the bench's log."""
    points = {}
    for side in ("above", "below"):
        pattern = re.compile(rf"{side} phase +([\d.]+) deg: ([\d.]+) ns")
        found = [pattern.match(line) for line in log_lines(run, "lock_time", corner)]
        points[side] = sorted((float(match.group(1)), float(match.group(2))) for match in found if match)
        if len(points[side]) < 64:
            fail(f"lock_time at {corner}: {len(points[side])} {side} phases in the log, fewer than 64")
    return points


def lock_time(run, source):
    figure, axes = plot.subplots(figsize=SIZE)
    for corner in CORNERS:
        points = sweep_points(run, corner)
        for side, style in (("above", "-"), ("below", "--")):
            axes.plot([phase for phase, _ in points[side]], [value for _, value in points[side]], style,
                      color=COLOURS[corner], linewidth=1.0)
    axes.axhline(LIMIT_NS, color="black", linewidth=0.8, linestyle=":")

    # One legend entry for each corner and each offset sign
    keys = [plot.Line2D([], [], color=COLOURS[corner], label=corner) for corner in CORNERS]
    keys += [plot.Line2D([], [], color="grey", linestyle=style, label=f"2% {side}")
             for side, style in (("above", "-"), ("below", "--"))]
    keys += [plot.Line2D([], [], color="black", linestyle=":", linewidth=0.8, label="limit")]
    axes.legend(handles=keys, fontsize=7, ncol=3, loc="lower center")
    axes.set_xlim(0, 360)
    axes.set_ylim(0, LIMIT_NS * 1.1)
    axes.set_xticks(range(0, 361, 45))
    finish(figure, axes, ("reference phase at EN (degrees)", "EN to phase within 5 degrees (ns)"),
           f"Lock time at 2% offset, {source}", "lock_time.png", legend=False)


def deck_runs(folder):
    """Every lock run of the bench in folder: (deck, waveform file, reference phase at EN)."""
    runs = []
    for deck in sorted(glob.glob(os.path.join(folder, "*.sp"))):
        phase = None
        for line in read_text(deck).splitlines():
            match = re.match(r"alterparam ref_phase=(\S+)", line)
            if match:
                phase = float(match.group(1))
            match = re.match(r"wrdata (\S+)", line)
            if match and phase is not None:
                runs.append((deck, match.group(1), phase))
                phase = None
    return runs


def deck_parameter(deck, name):
    match = re.search(rf"^\.param {name}=(\S+)$", read_text(deck), re.MULTILINE)
    if not match:
        fail(f"{deck} sets no {name}")
    return float(match.group(1))


def lock_transient(run, source):
    corner = "tt_25C_1v80"
    folder = os.path.join(run, "lock_time", corner)
    points = sweep_points(run, corner)
    side, phase, logged = max(((side, phase, value) for side in points for phase, value in points[side]),
                              key=lambda point: point[2])

    # The worst instant of the sweep, found among the decks by its sign and phase
    matches = [(deck, name) for deck, name, deck_phase in deck_runs(folder)
               if os.path.basename(deck).startswith(side) and abs(deck_phase - phase) < 1e-3]
    if not matches:
        fail(f"no {side} run at {phase} degrees in {folder}")
    deck, name = matches[0]
    reference = deck_parameter(deck, "fref")
    enable = deck_parameter(deck, "t_en")

    table = measure.read_table(os.path.join(folder, name), ["time", "v(ip)", "v(in)", "v(xlo.run)"])
    run_level = max(table["v(xlo.run)"]) / 2.0
    releases = measure.crossings(table["time"], table["v(xlo.run)"], run_level, "rise", enable)
    if not releases:
        fail(f"{name}: the core is never released")
    release = (releases[0] - enable) * 1e9
    difference = [p - n for p, n in zip(table["v(ip)"], table["v(in)"])]
    edges = measure.crossings(table["time"], difference, 0.0, "rise", enable)
    phases = measure.phase_track(edges, reference)
    settled = measure.settle_time(edges, phases, TOLERANCE)
    if abs((settled - enable) * 1e9 - logged) > 0.01:
        fail(f"{name}: settles {(settled - enable) * 1e9:.2f} ns after EN, the log says {logged:.2f} ns")
    final = measure.circular_mean(phases[-8:])

    figure, (upper, lower) = plot.subplots(2, 1, figsize=SIZE, sharex=True, height_ratios=(1, 1.4))
    upper.plot([(moment - enable) * 1e9 for moment in table["time"]], difference, linewidth=0.6)
    upper.axvline(release, color="tab:orange", linewidth=0.8)
    upper.set_ylabel("IP - IN (V)", fontsize=8)
    upper.set_title(f"Lock transient at {corner}, 2% {side}, reference at {phase:g} degrees at EN,\n{source}",
                    fontsize=9)

    times = [(edge - enable) * 1e9 for edge in edges]
    lower.plot(times, [measure.wrap(value - final) for value in phases], ".", markersize=3,
               label=f"IP rising edges, final phase {final:.1f} degrees")
    lower.axhspan(-TOLERANCE, TOLERANCE, color="tab:green", alpha=0.3, label=f"+-{TOLERANCE:g} degrees")
    lower.axvline(release, color="tab:orange", linewidth=0.8, label=f"core released, {release:.1f} ns")
    lower.axvline((settled - enable) * 1e9, color="black", linewidth=0.8, linestyle="--",
                  label=f"settled, {(settled - enable) * 1e9:.1f} ns")
    lower.set_ylim(-180, 180)
    lower.set_yticks(range(-180, 181, 90))
    lower.set_xlim(0, (table["time"][-1] - enable) * 1e9)
    lower.legend(fontsize=7, loc="lower right", ncol=2, framealpha=0.9)
    finish(figure, lower, ("time after EN (ns)", "phase from final (degrees)"), None,
           "lock_transient.png", legend=False)


# I/Q PHASE

def iq_histogram(run, source):
    figure, panels = plot.subplots(len(CORNERS), 1, figsize=(6, 6), sharex=True)
    samples = {}
    for corner in CORNERS:
        folders = sorted(glob.glob(os.path.join(run, "iq_phase", f"{corner}_sample_*")))
        if not folders:
            fail(f"no iq_phase samples at {corner} in {run}")
        samples[corner] = [figures(read_text(os.path.join(folder, "command.log")).splitlines(),
                                   ["code", "error_deg"]) for folder in folders]
    widest = max(abs(found["error_deg"]) for corner in CORNERS for found in samples[corner])
    quarters = max(8, math.ceil(4.0 * widest))
    for axes, corner in zip(panels, CORNERS):
        errors = [found["error_deg"] for found in samples[corner]]
        codes = sorted({int(found["code"]) for found in samples[corner]})
        axes.hist(errors, bins=[edge / 4.0 for edge in range(-quarters, quarters + 1)], edgecolor="white",
                  color=COLOURS[corner])
        axes.axvline(0, color="grey", linewidth=0.8)
        axes.text(0.98, 0.92, f"{corner}, code {', '.join(str(code) for code in codes)}\n"
                  f"{len(errors)} samples, mean {statistics.mean(errors):+.3f}, "
                  f"sigma {statistics.stdev(errors):.3f} degrees", transform=axes.transAxes, va="top", ha="right",
                  fontsize=8)
        axes.set_ylabel("samples")
    panels[0].set_title(f"I/Q phase error, mismatch samples at each corner's code,\n{source}", fontsize=10)
    finish(figure, panels[-1], ("I/Q phase error, signed (degrees)", "samples"), None, "iq_histogram.png",
           legend=False)


# LOCK RANGE

def transistor_edges(run, bench, corner):
    """Amplitude in mV and the lock edges in percent that the bench found at one corner."""
    command = read_text(os.path.join(run, bench, corner, "command.log.cmd"))
    match = re.search(r"--amplitude-mv (\S+?)'?$", command.strip())
    if not match:
        fail(f"{bench} at {corner}: no amplitude in its command")
    found = figures(log_lines(run, bench, corner), ["up_pct", "down_pct"])
    return float(match.group(1)), found["up_pct"], found["down_pct"]


def read_sweep(path):
    lines = read_text(path).splitlines()
    comments = [line[1:].strip() for line in lines if line.startswith("#")]
    rows = list(csv.DictReader(line for line in lines if not line.startswith("#")))
    if len(rows) < 2:
        fail(f"{path} holds {len(rows)} amplitudes")
    return comments, [{name: float(value) for name, value in row.items()} for row in rows]


def lock_range_amplitude(run, source, rows, model_source):
    amplitudes = [row["amplitude_mv"] for row in rows]

    figure, axes = plot.subplots(figsize=SIZE)
    axes.plot(amplitudes, [row["up_pct"] for row in rows], "-", color="black", marker=".",
              label="model, upper edge")
    axes.plot(amplitudes, [-row["down_pct"] for row in rows], "--", color="black", marker=".",
              label="model, lower edge")
    for corner in CORNERS:
        points = [transistor_edges(run, bench, corner) for bench in ("lock_range", "weak_lock")]
        axes.plot([amplitude for amplitude, _, _ in points] * 2,
                  [up for _, up, _ in points] + [-down for _, _, down in points], "o", markersize=5,
                  markerfacecolor="none", color=COLOURS[corner], label=corner)
    axes.axhline(0, color="grey", linewidth=0.6)
    axes.axvline(20, color="grey", linewidth=0.6, linestyle=":")
    axes.set_xlim(0, max(amplitudes) * 1.02)
    axes.legend(fontsize=7, loc="upper left")
    finish(figure, axes, ("REF amplitude (mV peak EMF, 20 mV is -30 dBm)", "reference offset from 2 f_free (%)"),
           f"Lock edges, {model_source} (lines),\n{source} (circles)", "lock_range_amplitude.png",
           legend=False)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="the --out folder of a signoff run")
    parser.add_argument("model_sweep", help="the CSV that model/lock_range.py wrote")
    parser.add_argument("--source", required=True, help="the run, as named on the plots")
    parser.add_argument("--model-source", required=True, help="the model's parameter run, as named on the plot")
    arguments = parser.parse_args()

    run = os.path.join(arguments.run, "spec")
    if not os.path.isdir(run):
        fail(f"{run} is not a folder")
    comments, rows = read_sweep(arguments.model_sweep)
    print(f"model sweep {arguments.model_sweep}: {'; '.join(comments)}")
    os.makedirs(OUT, exist_ok=True)
    trim(run, arguments.source)
    startup(run, arguments.source)
    lock_time(run, arguments.source)
    lock_transient(run, arguments.source)
    iq_histogram(run, arguments.source)
    lock_range_amplitude(run, arguments.source, rows, arguments.model_source)


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        fail(str(error))
