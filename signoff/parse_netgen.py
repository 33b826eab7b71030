"""Verdict from a netgen LVS report (netgen exits 0 even on a mismatch).

Usage: python3 parse_netgen.py <netgen.out>
Exit 0: final result "Circuits match uniquely", no property errors, no pin-matching failure.
Exit 1: anything else with a final result; the property and pin errors are printed.
Exit 2: no report or no final result (netgen did not finish).
"""
import re
import sys


def main():
    try:
        text = open(sys.argv[1], encoding="utf-8", errors="replace").read()
    except (IndexError, OSError) as e:
        print(f"SIGNOFF-ERROR: cannot read netgen report: {e}", file=sys.stderr)
        return 2
    finals = re.findall(r"^Final result:\s*(.*)$", text, re.M)
    if not finals:
        print("SIGNOFF-ERROR: netgen report has no 'Final result' line (netgen did not finish)", file=sys.stderr)
        return 2
    problems = []
    if not all("Circuits match uniquely" in f for f in finals):
        problems.append("final result: " + "; ".join(f.strip() for f in finals))
    # flat runs end with "Property errors were found."; hierarchical runs print only "with property errors" in the
    # subcell's section and "The following cells had property errors:" after the final result
    if re.search(r"Property errors were found|with property errors|had property errors", text):
        problems.append("property errors were found")
    if re.search(r"failed pin matching", text, re.I):
        problems.append("pin matching failed")
    if re.search(r"Netlists do not match|Cell pin lists .* altered|ERROR", text):
        problems.append("netlists do not match")
    lines = text.splitlines()
    for i, ln in enumerate(lines):
        if re.search(r"circuit1:.*circuit2:", ln):
            print("LVS property: " + (lines[i - 1].strip() + " | " if i else "") + ln.strip())
        elif "**Mismatch**" in ln:
            print("LVS pin: " + ln.strip())
        elif re.match(r"(Net|Instance|Device) .*(mismatch|no matching)", ln, re.I):
            print("LVS: " + ln.strip())
        elif re.match(r"Cell pin lists|Top level cell failed|Netlists do not match|Circuits match", ln):
            print("LVS: " + ln.strip())
    for p in problems:
        print("LVS problem: " + p)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
