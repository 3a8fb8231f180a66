import argparse

import measure
import session

# The code steps through 0 to 63 in one run. Each code holds for SEGMENT, and its frequency is taken
# over the last MEASURE of it, once the oscillator has followed the new trim current. Code 0 holds
# until START; without REF the release timer lets the core go about 100 ns after EN at ss, so the
# first window must end well after that.
START = 200e-9
SEGMENT = 50e-9
MEASURE = 30e-9
EDGE = 100e-12

# A code reached by a jump of several codes is held longer. Units that switch on leave triode and
# hand their channel charge to vlsb, and with the W=1 um, L=4 um units the bank takes 10 to 15 ns to
# return it, so after a jump of seven codes f was still about 0.3% high at the end of a 50 ns hold.
JUMP_SEGMENT = 100e-9


def schedule(codes):
    """Start and end of each code's hold."""
    moments = []
    start = START
    for index, code in enumerate(codes):
        jump = index > 0 and abs(code - codes[index - 1]) > 1
        end = start + (JUMP_SEGMENT if jump else SEGMENT)
        moments.append((start, end))
        start = end
    return moments


def trim_sources(codes, moments, vdd):
    """One PWL source a bit, holding each code of the list from the start of its hold in moments."""
    sources = []
    for bit in range(6):
        level = (codes[0] >> bit) & 1
        points = [(0.0, level * vdd)]
        for index, code in enumerate(codes):
            value = (code >> bit) & 1
            if value != level:
                moment = moments[index][0]
                points += [(moment, level * vdd), (moment + EDGE, value * vdd)]
                level = value
        text = " ".join(f"{moment:.6g} {value:.4g}" for moment, value in points)
        sources.append(f"vtrim{bit} trim{bit}_src 0 pwl({text})")
    return sources


def sweep(codes):
    """Free-running frequency of each code, in one run."""
    vdd = session.vdd()
    moments = schedule(codes)
    stop = moments[-1][1]
    control = ["save " + " ".join(session.CORE)] + session.tran_lines(f"{stop:g}", "trim.txt", session.CORE)
    text = session.deck("Gamil trim sweep, free running, injection off", {"ref_mv": 0, "test_level": 1},
                        control, trim_sources(codes, moments, vdd))
    session.run("trim", text)

    table = session.waveform("trim.txt", session.CORE)
    edges = session.core_edges(table, 0.0)
    frequencies = {}
    for index, code in enumerate(codes):
        end = moments[index][1]
        window = [edge for edge in edges if end - MEASURE <= edge < end]
        frequencies[code] = measure.frequency(window)
        print(f"code {code}: {frequencies[code] / 1e6:.3f} MHz")
    return frequencies


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--transitions", type=int, nargs="+",
                        help="measure only these codes and the next, for the steps between them")
    arguments = parser.parse_args()

    if arguments.transitions:
        codes = sorted({32} | {code + offset for code in arguments.transitions for offset in (0, 1)})
        if codes[0] < 0 or codes[-1] > 63:
            raise measure.MeasureError("transitions must lie between codes 0 and 62")
        frequencies = sweep(codes)
        steps = [abs(frequencies[code + 1] - frequencies[code]) / frequencies[32] * 100.0
                 for code in arguments.transitions]
        for code, step in zip(arguments.transitions, steps):
            measure.emit(f"step_{code}_pct", step)
        measure.emit("major_step_max_pct", measure.worst(steps, "max"))
        return

    frequencies = sweep(list(range(64)))
    down, up, step = measure.trim_figures([frequencies[code] for code in range(64)])
    measure.emit("f32_mhz", frequencies[32] / 1e6)
    measure.emit("down_pct", down)
    measure.emit("up_pct", up)
    measure.emit("step_max_pct", step)


if __name__ == "__main__":
    measure.run(main, "trim")
