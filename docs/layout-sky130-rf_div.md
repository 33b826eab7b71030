# rf_div on sky130: size of the laid-out block

Written by `make block-views` from `build/block/sky130/rf_div/layout.txt` (the generator's own report of the GDS).

| | this layout (cf_top_rf_div) | paper (refs 000) |
|---|---|---|
| block, um x um | 1182.3 x 669.3 | 1300 x 900 |
| area, mm^2 | 0.791 | 1.170 |
| devices in the description / drawn units | 410 / 480 | |
| nets / via3 cuts | 364 / 17350 | |
