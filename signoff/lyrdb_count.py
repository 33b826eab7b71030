"""Count the items of a KLayout report database (.lyrdb) per rule.

Usage: python3 lyrdb_count.py <report.lyrdb> [--items]
Prints "<rule>\t<count>" per rule with items and "TOTAL\t<n>"; with --items also one "MARKER\t<rule>\t<where>" line
per item (its cell and the bounding box of its shape, um). Exit 2 if the file is missing or unreadable.
"""
import re
import sys
import xml.etree.ElementTree as ET
from collections import Counter


def main():
    if len(sys.argv) < 2:
        print("usage: lyrdb_count.py <report.lyrdb>", file=sys.stderr)
        return 2
    try:
        root = ET.parse(sys.argv[1]).getroot()
    except (OSError, ET.ParseError) as e:
        print(f"SIGNOFF-ERROR: cannot read report {sys.argv[1]}: {e}", file=sys.stderr)
        return 2
    if root.tag != "report-database":
        print(f"SIGNOFF-ERROR: {sys.argv[1]} is not a report database", file=sys.stderr)
        return 2
    counts = Counter()
    markers = []
    items = root.find("items")
    for item in (items if items is not None else []):
        cat = (item.findtext("category") or "?").strip().strip("'")
        counts[cat] += 1
        where = (item.findtext("cell") or "?").strip()
        for v in item.iter("value"):
            xy = [float(t) for t in re.findall(r"-?\d+(?:\.\d+)?", v.text or "")]
            if len(xy) >= 4:
                xs, ys = xy[0::2], xy[1::2]
                where += f" ({min(xs):g},{min(ys):g})-({max(xs):g},{max(ys):g})"
                break
        markers.append(f"MARKER\t{cat}\t{where}")
    for cat, n in sorted(counts.items()):
        print(f"{cat}\t{n}")
    if "--items" in sys.argv[2:]:
        for m in markers:
            print(m)
    print(f"TOTAL\t{sum(counts.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
