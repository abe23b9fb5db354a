#!/usr/bin/env python3
# ------------------------------------------------------------
# fingerprint.py   Synthetic fingerprint pattern for the array run
# ------------------------------------------------------------
#
# Usage: python3 scripts/fingerprint.py OUTPUT [SEED]
#
# OUTPUT holds a line "columns rows" and then one line a pixel row,
# 1 for a ridge (43 fF) and 0 for a valley (0.1 fF).

import math
import random
import sys

COLUMNS = 160
ROWS = 192
PERIOD = 9.0          # pixels, about 460 um at 500 dpi
CORE = (78.0, 80.0)   # column, row
TILT = math.radians(12.0)
SPREAD = 0.3          # outward lean of the loop's legs below the core
WARP = 3.0            # pixels of smooth distortion
WAVES = 4


def warp_terms(generator):
    terms = []
    for _ in range(WAVES):
        wavelength = generator.uniform(70.0, 160.0)
        angle = generator.uniform(0.0, math.pi)
        phase = generator.uniform(0.0, 2.0 * math.pi)
        terms.append((2.0 * math.pi / wavelength * math.cos(angle),
                      2.0 * math.pi / wavelength * math.sin(angle), phase))
    return terms


def ridge_distance(column, row, terms):
    # Smooth distortion of the plane
    shift_x = sum(math.sin(kx * column + ky * row + phase) for kx, ky, phase in terms)
    shift_y = sum(math.cos(ky * column - kx * row + phase) for kx, ky, phase in terms)
    x = column + WARP * shift_x / WAVES - CORE[0]
    y = row + WARP * shift_y / WAVES - CORE[1]

    # Tilted frame, v pointing away from the fingertip
    u = x * math.cos(TILT) + y * math.sin(TILT)
    v = -x * math.sin(TILT) + y * math.cos(TILT)

    # Nested loops: arcs round the core, legs leaning out below it
    if v <= 0.0:
        return math.hypot(u, 0.9 * v)
    return abs(u) + SPREAD * v


def pattern(seed):
    generator = random.Random(seed)
    terms = warp_terms(generator)
    offset = generator.uniform(0.0, 2.0 * math.pi)
    lines = []
    for row in range(ROWS):
        line = ""
        for column in range(COLUMNS):
            distance = ridge_distance(column, row, terms)
            line += "1" if math.cos(2.0 * math.pi * distance / PERIOD + offset) > 0.0 else "0"
        lines.append(line)
    return lines


def main():
    if len(sys.argv) not in (2, 3):
        sys.exit("usage: python3 scripts/fingerprint.py OUTPUT [SEED]")
    seed = int(sys.argv[2]) if len(sys.argv) == 3 else 1
    lines = pattern(seed)
    with open(sys.argv[1], "w") as output:
        output.write(f"# synthetic loop, ridge period {PERIOD:g} pixels, seed {seed}\n")
        output.write(f"{COLUMNS} {ROWS}\n")
        output.write("\n".join(lines) + "\n")
    ridges = sum(line.count("1") for line in lines)
    print(f"fingerprint: {COLUMNS} x {ROWS} pixels, {100.0 * ridges / (COLUMNS * ROWS):.1f} % ridge")


if __name__ == "__main__":
    main()
