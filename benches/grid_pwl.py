#!/usr/bin/env python3
"""Write the X and Y staircases of the grid bench."""
import argparse

LEVELS = [-0.16, -0.08, 0.0, 0.08, 0.16]


def staircase(name, start, dwell, edge, values, hold):
    """Return the PWL source lines of a staircase that begins at start."""
    points = [(0.0, hold), (start, hold)]
    time = start
    for value in values:
        points += [(time + edge, value), (time + dwell, value)]
        time += dwell
    pairs = [f"{t * 1e9:g}n {v:g}" for t, v in points]
    lines = [f"V{name} {name} 0 pwl("]
    for index in range(0, len(pairs), 6):
        lines.append("+ " + " ".join(pairs[index:index + 6]))
    lines.append("+ )")
    return lines


def parser():
    options = argparse.ArgumentParser(description=__doc__)
    options.add_argument("--start", type=float, default=1480e-9)
    options.add_argument("--dwell", type=float, default=40e-9)
    options.add_argument("--edge", type=float, default=1e-9)
    return options


def main():
    arguments = parser().parse_args()

    # hold each X level while Y walks through all five
    x_values = [x for x in LEVELS for _ in LEVELS]
    y_values = [y for _ in LEVELS for y in LEVELS]
    print("* X at +FS while trimming, then five levels within 80% of FS")
    print("\n".join(staircase("xd", arguments.start, arguments.dwell, arguments.edge, x_values, 0.2)))
    print("* Y quiet while trimming, then five levels at each X level")
    print("\n".join(staircase("yd", arguments.start, arguments.dwell, arguments.edge, y_values, 0.0)))


if __name__ == "__main__":
    main()
