#!/usr/bin/env python3
"""The tuning bench's vin source: steps of vd with a short overdrive that lands the pins on each level."""

import argparse
import math

FIRST_V = 0.56
STEP_V = 0.02
STEPS = 13


def corners(dwell_ns, boost_ns, tau_ns):
    gain = 1.0 / (1.0 - math.exp(-boost_ns / tau_ns))
    levels = [FIRST_V + STEP_V * index for index in range(STEPS)]
    points = [(0.0, levels[0]), (dwell_ns, levels[0])]
    for index in range(1, STEPS):
        start = index * dwell_ns
        over = levels[index - 1] + gain * (levels[index] - levels[index - 1])
        points += [(start + 0.1, over), (start + boost_ns, over), (start + boost_ns + 0.1, levels[index])]
        points.append(((index + 1) * dwell_ns, levels[index]))
    return points


def deck_line(points, width=105):
    words = ["vinsrc", "vinsrc", "0", "PWL(" + f"{points[0][0]:g} {points[0][1]:g}"]
    words += [f"{time:g}n {level:.5g}" for time, level in points[1:]]
    words[-1] += ")"
    lines, line = [], ""
    for word in words:
        if line and len(line) + len(word) + 1 > width:
            lines.append(line)
            line = "+"
        line = f"{line} {word}" if line else word
    lines.append(line)
    return "\n".join(lines)


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--dwell", type=float, default=100.0, help="ns a step")
    parser.add_argument("--boost", type=float, default=20.0, help="ns of overdrive")
    parser.add_argument("--tau", type=float, default=32.0, help="ns, vin pin settling through 10 kOhm")
    arguments = parser.parse_args()
    print(deck_line(corners(arguments.dwell, arguments.boost, arguments.tau)))
