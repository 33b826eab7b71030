# ciliafront datasheet

Every row of `spec/preamp.toml` at every corner the run held (the line below names the run; CI's points of the PVT
grid, named like `fs_60_1p1`, hold only the rows of the benches run there), with the brief's figure beside the limit and the margin
(distance to the nearest limit, in the row's unit; negative fails). Rows marked `+mc` come from the fixed-seed
mismatch Monte Carlo (|mean| + 3 sigma). Corners are named as the kit names its sections.
