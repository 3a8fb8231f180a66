import os

import measure

START = 300e-9
NODES = ["xlo.xbufi.drain_p", "xlo.xbufi.drain_n", "xlo.xbufq.drain_p", "xlo.xbufq.drain_n"]


def threshold():
    path = os.path.join(os.environ["SIGNOFF_DIR"], "buffer_threshold.txt")
    try:
        with open(path) as handle:
            fields = handle.read().split()
    except OSError as error:
        raise measure.MeasureError(f"cannot read {path}: {error}")
    if len(fields) != 1:
        raise measure.MeasureError(f"{path} holds no threshold")
    value = float(fields[0])
    if not 0.2 < value < 1.8:
        raise measure.MeasureError(f"inverter threshold {value:.3f} V is not plausible")
    return value


def main():
    level = threshold()
    table = measure.read_table(os.path.join(os.environ["SIGNOFF_DIR"], "buffer.txt"),
                               ["time"] + [f"v({node})" for node in NODES])
    margins = []
    for node in NODES:
        settled = [value for moment, value in zip(table["time"], table[f"v({node})"]) if moment >= START]
        if not settled:
            raise measure.MeasureError("run ends before the margin window")
        margins += [max(settled) - level, level - min(settled)]
    measure.emit("threshold_v", level)
    measure.emit("margin_mv", measure.worst(margins, "min") * 1e3)


if __name__ == "__main__":
    measure.run(main, "buffer")
