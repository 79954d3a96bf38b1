#!/usr/bin/env python3
"""Print a kit MOSFET line with its diffusion areas and perimeters.

Usage: mos_geometry.py NAME DRAIN GATE SOURCE BODY MODEL WIDTH [FINGERS]

Fingers share their inner diffusions. The drain takes the inner strips and the
source the outer ones, each strip 0.29 um long, as the bank switches are drawn.
"""
import math
import sys

STRIP = 0.29


def fingers(width):
    if width < 2:
        return 1
    return max(2 * math.ceil(width / 12), 2)


def diffusion(width, count):
    if count == 1:
        area, perimeter = STRIP * width, 2 * width + 2 * STRIP
        return area, area, perimeter, perimeter
    finger = width / count
    drains, sources = count / 2, count / 2 + 1
    return (drains * finger * STRIP, sources * finger * STRIP,
            drains * 2 * (finger + STRIP), sources * 2 * (finger + STRIP))


def number(value):
    return f"{value:.3f}".rstrip("0").rstrip(".")


def line(name, drain, gate, source, body, model, width, count=None):
    count = count or fingers(width)
    ad, as_, pd, ps = diffusion(width, count)
    return (f"{name} {drain} {gate} {source} {body} sky130_fd_pr__{model} w={number(width)} l=0.15 "
            f"nf={count} ad={number(ad)} as={number(as_)} pd={number(pd)} ps={number(ps)}")


if __name__ == "__main__":
    if len(sys.argv) not in (8, 9):
        sys.exit(__doc__)
    name, drain, gate, source, body, model, width = sys.argv[1:8]
    count = int(sys.argv[8]) if len(sys.argv) == 9 else None
    print(line(name, drain, gate, source, body, model, float(width), count))
