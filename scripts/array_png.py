#!/usr/bin/env python3
# ------------------------------------------------------------
# array_png.py   Array images side by side as a greyscale PNG
# ------------------------------------------------------------
#
# Usage: python3 scripts/array_png.py OUTPUT IMAGE ...
#
# Each IMAGE is in the form that fingerprint.py writes. Ridges are
# drawn black, valleys white, one pixel a pixel, with a grey gap.

import struct
import sys
import zlib

GAP = 4
GAP_GREY = 128


def read_image(path):
    with open(path) as source:
        lines = [line.strip() for line in source if line.strip() and not line.startswith("#")]
    if not lines:
        sys.exit(f"array_png: {path} is empty")
    columns, rows = (int(word) for word in lines[0].split())
    body = lines[1:]
    if len(body) != rows or any(len(line) != columns or set(line) - {"0", "1"} for line in body):
        sys.exit(f"array_png: {path} does not hold {rows} rows of {columns} pixels")
    return columns, rows, body


def chunk(kind, data):
    body = kind + data
    return struct.pack(">I", len(data)) + body + struct.pack(">I", zlib.crc32(body) & 0xFFFFFFFF)


def main():
    if len(sys.argv) < 3:
        sys.exit("usage: python3 scripts/array_png.py OUTPUT IMAGE ...")
    images = [read_image(path) for path in sys.argv[2:]]
    rows = images[0][1]
    if any(image[1] != rows for image in images):
        sys.exit("array_png: the images differ in height")
    width = sum(image[0] for image in images) + GAP * (len(images) - 1)

    # One filter byte (none) ahead of each scan line
    raw = bytearray()
    for row in range(rows):
        raw.append(0)
        for index, (_, _, body) in enumerate(images):
            if index > 0:
                raw.extend([GAP_GREY] * GAP)
            raw.extend(0 if pixel == "1" else 255 for pixel in body[row])

    header = struct.pack(">IIBBBBB", width, rows, 8, 0, 0, 0, 0)
    with open(sys.argv[1], "wb") as output:
        output.write(b"\x89PNG\r\n\x1a\n")
        output.write(chunk(b"IHDR", header))
        output.write(chunk(b"IDAT", zlib.compress(bytes(raw), 9)))
        output.write(chunk(b"IEND", b""))
    print(f"array_png: {sys.argv[1]}, {width} x {rows} pixels")


if __name__ == "__main__":
    main()
