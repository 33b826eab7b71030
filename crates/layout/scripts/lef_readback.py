# KLayout LEF read-back. argv[1]: file with "<lef> <cell> <expected pins>" per line.
# Each LEF must read, define the cell, carry one pin label per expected pin, and a non-empty outline.
import sys
import klayout.db as db

bad = 0
for line in open(sys.argv[1]):
    parts = line.split()
    if len(parts) != 3:
        continue
    lef, cell, want = parts[0], parts[1], int(parts[2])
    try:
        ly = db.Layout()
        ly.read(lef)
    except Exception as e:  # a reader error is the failure we test for
        print(f"LEFREAD-FAIL klayout {cell}: {e}")
        bad += 1
        continue
    c = ly.cell(cell)
    if c is None:
        print(f"LEFREAD-FAIL klayout {cell}: not defined")
        bad += 1
        continue
    labels = set()
    for li in ly.layer_indexes():
        if ly.get_info(li).name.endswith(".LABEL"):
            for s in c.shapes(li).each():
                if s.is_text():
                    labels.add(s.text_string)
    if len(labels) != want or c.bbox().empty():
        print(f"LEFREAD-FAIL klayout {cell}: pins={sorted(labels)} want {want}")
        bad += 1
    else:
        print(f"LEFREAD-OK klayout {cell} pins={len(labels)}")
sys.exit(1 if bad else 0)
