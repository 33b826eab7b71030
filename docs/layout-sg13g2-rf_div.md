# rf_div on sg13g2: size of the laid-out block

Written by `make block-views` from `build/block/sg13g2/rf_div/layout.txt` (the generator's own report of the GDS).

| | this layout (cf_top_rf_div) | paper (refs 000) |
|---|---|---|
| block, um x um | 1264.1 x 757.8 | 1300 x 900 |
| area, mm^2 | 0.958 | 1.170 |
| devices in the description / drawn units | 662 / 732 | |
| nets / via3 cuts | 613 / 27999 | |
