import sys

import measure
import session

# The code steps through 0 to 63 in one run. Each code holds for SEGMENT, and its frequency is taken
# over the last MEASURE of it, once the oscillator has followed the new trim current.
START = 100e-9
SEGMENT = 50e-9
MEASURE = 30e-9
EDGE = 100e-12


def trim_sources(vdd):
    sources = []
    for bit in range(6):
        points = [(0.0, 0.0)]
        level = 0
        for code in range(64):
            value = (code >> bit) & 1
            if value != level:
                moment = START + code * SEGMENT
                points += [(moment, level * vdd), (moment + EDGE, value * vdd)]
                level = value
        text = " ".join(f"{moment:.6g} {value:.4g}" for moment, value in points)
        sources.append(f"vtrim{bit} trim{bit}_src 0 pwl({text})")
    return sources


def main():
    vdd = session.vdd()
    stop = START + 64 * SEGMENT
    control = ["save " + " ".join(session.CORE)] + session.tran_lines(f"{stop:g}", "trim.txt", session.CORE)
    text = session.deck("Gamil trim sweep, free running, injection off", {"ref_mv": 0, "test_level": 1},
                        control, trim_sources(vdd))
    session.run("trim", text)

    table = session.waveform("trim.txt", session.CORE)
    edges = session.core_edges(table, 0.0)
    frequencies = []
    for code in range(64):
        end = START + (code + 1) * SEGMENT
        window = [edge for edge in edges if end - MEASURE <= edge < end]
        frequencies.append(measure.frequency(window))
    for code, value in enumerate(frequencies):
        print(f"code {code}: {value / 1e6:.3f} MHz")
    down, up, step = measure.trim_figures(frequencies)
    measure.emit("f32_mhz", frequencies[32] / 1e6)
    measure.emit("down_pct", down)
    measure.emit("up_pct", up)
    measure.emit("step_max_pct", step)


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError, ValueError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
