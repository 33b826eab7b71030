#!/usr/bin/env python3
"""Bode plot (|T| and phase) of one loop from the stb bench's wrdata files, drawn to PNG by ImageMagick (an MVG
drawing: ImageMagick's own SVG reader here drops paths and colours).

usage: stab-plot.py LOOP OUT.png TITLE LABEL=FILE.stb.dat [LABEL=FILE...]
LOOP is ref, bias, cm or dm (column pairs of benches/stb.spice's wrdata line, in that order).
"""
import math
import subprocess
import sys

COLS = {"ref": 0, "bias": 1, "cm": 2, "dm": 3}
COLOURS = ["#c0392b", "#1f5fbf", "#2e8b57", "#8e44ad"]
FONT = "/usr/share/fonts/truetype/dejavu/DejaVuSans.ttf"
W, H, L, R, T, GAP, PH = 760, 560, 70, 20, 40, 40, 210  # canvas, margins, panel height


def read(path, k):
    f, db, ph = [], [], []
    for line in open(path):
        v = [float(x) for x in line.split()]
        f.append(v[0])
        db.append(v[4 * k + 1])
        ph.append(v[4 * k + 3])
    return f, db, ph


def main():
    loop, out, title = sys.argv[1], sys.argv[2], sys.argv[3]
    series = [(a.split("=", 1)[0], read(a.split("=", 1)[1], COLS[loop])) for a in sys.argv[4:]]
    f0, f1 = 10.0, 1e9
    x = lambda f: L + (W - L - R) * (math.log10(f) - math.log10(f0)) / (math.log10(f1) - math.log10(f0))
    db_lo, db_hi = -40, 80
    ph_lo, ph_hi = -360, 90
    y1 = lambda d: T + PH * (db_hi - max(db_lo, min(db_hi, d))) / (db_hi - db_lo)
    y2 = lambda p: T + PH + GAP + PH * (ph_hi - max(ph_lo, min(ph_hi, p))) / (ph_hi - ph_lo)
    s = [f"font '{FONT}'", "font-size 12", "stroke-antialias true"]
    line = lambda x1, y1, x2, y2, c="black", w=1: s.extend([f"stroke '{c}'", f"stroke-width {w}", "fill none", f"line {x1:.1f},{y1:.1f} {x2:.1f},{y2:.1f}"])
    text = lambda xx, yy, t, anchor="start": s.extend(["stroke none", "fill black", f"text-anchor {anchor}", f'text {xx:.1f},{yy:.1f} "{t}"'])
    text(W / 2, 22, title, "middle")
    for top, lo, hi, step, yf, unit in [(T, db_lo, db_hi, 20, y1, "|T| (dB)"), (T + PH + GAP, ph_lo, ph_hi, 90, y2, "phase (deg)")]:
        for v in range(lo, hi + 1, step):
            line(L, yf(v), W - R, yf(v), "#dddddd")
            text(L - 6, yf(v) + 4, str(v), "end")
        for e in range(1, 10):
            line(x(10.0**e), top, x(10.0**e), top + PH, "#dddddd")
            if top != T:
                text(x(10.0**e), top + PH + 16, f"1e{e}", "middle")
        crit = 0 if unit.startswith("|") else -180
        line(L, yf(crit), W - R, yf(crit), "#555555", 1.5)
        s.extend(["stroke black", "stroke-width 1", "fill none", f"rectangle {L},{top} {W - R},{top + PH}"])
        text(L + 6, top + 14, unit)
    text((W + L) / 2, H - 8, "frequency (Hz)", "middle")
    for i, (label, (f, db, ph)) in enumerate(series):
        c = COLOURS[i % len(COLOURS)]
        pts = [(ff, d, p) for ff, d, p in zip(f, db, ph) if f0 <= ff <= f1]
        s.extend([f"stroke '{c}'", "stroke-width 1.8", "fill none", "polyline " + " ".join(f"{x(ff):.1f},{y1(d):.1f}" for ff, d, _ in pts)])
        s.extend([f"stroke '{c}'", "stroke-width 1.8", "fill none", "polyline " + " ".join(f"{x(ff):.1f},{y2(p):.1f}" for ff, _, p in pts)])
        line(W - 370, T + 16 + 16 * i, W - 345, T + 16 + 16 * i, c, 2.5)
        text(W - 340, T + 20 + 16 * i, label)
    # the drawing goes in as an argument: this ImageMagick's policy refuses `@file`
    subprocess.run(["convert", "-size", f"{W}x{H}", "xc:white", "-draw", "\n".join(s), out], check=True)


if __name__ == "__main__":
    main()
