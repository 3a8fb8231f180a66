import argparse

import measure
import session

STOP = 500e-9
SETTLE_FROM = 300e-9

# Offsets in percent of the free-running frequency: the first try and the bracket step.
FIRST_TRY = 4.0
STEP = 1.0
MAX_STEPS = 6
BISECTIONS = 2


def locks(code, free, offset_pct, amplitude_mv, tag):
    reference = 2.0 * free * (1.0 + offset_pct / 100.0)
    table = session.lock_run(code, reference, amplitude_mv, STOP, tag)
    result = session.holds_lock(table, reference, SETTLE_FROM)
    print(f"offset {offset_pct:+.3f}%: {'locked' if result else 'not locked'}")
    return result


def edge(code, free, sign, amplitude_mv, bisections=BISECTIONS):
    """Largest offset on one side that locks, bracketed in steps and then bisected a fixed number of times."""
    side = "up" if sign > 0 else "down"
    offset = FIRST_TRY
    if locks(code, free, sign * offset, amplitude_mv, f"{side}_first"):
        locked_at, free_at = offset, None
        for step in range(MAX_STEPS):
            offset += STEP
            if not locks(code, free, sign * offset, amplitude_mv, f"{side}_wider_{step}"):
                free_at = offset
                break
            locked_at = offset
        if free_at is None:
            raise measure.MeasureError(f"still locked at {sign * locked_at:+.1f}%; widen the search")
    else:
        locked_at, free_at = 0.0, offset
        for step in range(MAX_STEPS):
            offset -= STEP
            if offset <= 0:
                break
            if locks(code, free, sign * offset, amplitude_mv, f"{side}_narrower_{step}"):
                locked_at = offset
                break
            free_at = offset

    for step in range(bisections):
        middle = (locked_at + free_at) / 2.0
        if locks(code, free, sign * middle, amplitude_mv, f"{side}_bisect_{step}"):
            locked_at = middle
        else:
            free_at = middle
    return locked_at


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--amplitude-mv", type=float, required=True)
    parser.add_argument("--code", type=int, help="a fixed trim code instead of the one nearest 200 MHz")
    parser.add_argument("--at-core", action="store_true", help="read the core outputs instead of the pins")
    parser.add_argument("--schematics", nargs="*", default=[], help="cells to include from their schematics")
    arguments = parser.parse_args()
    session.configure("core" if arguments.at_core else "pins", arguments.schematics)

    if arguments.code is None:
        code, free = session.nearest_code()
    else:
        code, free = arguments.code, session.free_frequency(arguments.code, f"free_{arguments.code}")
    print(f"code {code}: {free / 1e6:.3f} MHz free running")
    up = edge(code, free, +1, arguments.amplitude_mv)
    down = edge(code, free, -1, arguments.amplitude_mv)
    measure.emit("code", code)
    measure.emit("free_mhz", free / 1e6)
    measure.emit("up_pct", up)
    measure.emit("down_pct", down)
    measure.emit("range_pct", measure.worst([up, down], "min"))


if __name__ == "__main__":
    measure.run(main, "lock_range")
