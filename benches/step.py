import math
import os
import sys

BAND = 0.01
USAGE = "usage: step.py [RAMP]   (default: $SIGNOFF_DIR/ramp.txt, written by benches/step.sp)"


class Unreadable(Exception):
    pass


def ramp_levels(text):
    """The outputs flagged as the up ramp, in time order. Each line holds a time, v(outp) - v(outn), the time again
    and the flag."""
    levels, flags = [], []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            time, level, again, flag = (float(word) for word in line.split())
        except ValueError:
            raise Unreadable(f"line {number} is not four numbers: '{line.strip()}'")
        if time != again or flag not in (0.0, 1.0) or not math.isfinite(level):
            raise Unreadable(f"line {number} has no time twice, a finite output and a flag of 0 or 1: '{line.strip()}'")
        flags.append(flag)
        if flag:
            levels.append(level)
    first = flags.index(1.0) if 1.0 in flags else None
    if first is None or len(levels) < 3:
        raise Unreadable(f"the ramp has {len(levels)} flagged samples, and at least 3 are needed")
    if flags[first : first + len(levels)] != [1.0] * len(levels):
        raise Unreadable("the flagged samples are not one run")
    return levels


def swing(levels):
    """The lower and upper edge, in volts, of the span around mid-range where the rise per period stays within 1% of
    the rise of the period whose middle lies nearest 0 V. Each edge lies between the last period inside and the first
    outside, where the line between their deviations crosses 1%."""
    rises = [b - a for a, b in zip(levels, levels[1:])]
    middles = [(a + b) / 2 for a, b in zip(levels, levels[1:])]
    if not middles[0] < 0 < middles[-1]:
        raise Unreadable(f"the ramp runs from {middles[0]:+.3f} V to {middles[-1]:+.3f} V and does not cross 0 V upwards")
    mid = min(range(len(middles)), key=lambda k: abs(middles[k]))
    if rises[mid] <= 0:
        raise Unreadable(f"the output falls by {-rises[mid]:.4f} V in the period at mid-range")
    deviation = [abs(rise / rises[mid] - 1) for rise in rises]

    def edge(step):
        k = mid
        while 0 <= k + step < len(rises) and deviation[k + step] <= BAND:
            k += step
        beyond = k + step
        if not 0 <= beyond < len(rises):
            side = "top" if step > 0 else "bottom"
            raise Unreadable(f"the ramp ends at its {side} with the rise still within {100 * BAND:.0f}% of mid-range")
        share = (BAND - deviation[k]) / (deviation[beyond] - deviation[k])
        return middles[k] + share * (middles[beyond] - middles[k])

    return edge(-1), edge(1)


def main(arguments):
    if len(arguments) > 1:
        print(USAGE)
        return 2
    path = arguments[0] if arguments else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "ramp.txt")
    try:
        with open(path) as file:
            low, high = swing(ramp_levels(file.read()))
    except (OSError, Unreadable) as error:
        print(f"error: step.py: {error}")
        return 1
    print(f"swing_low_v = {low:.4f}")
    print(f"swing_high_v = {high:.4f}")
    print(f"swing_vpp = {high - low:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
