# Layout generator: views (GDS + LEF of every generated cell, both kits) and the device sign-off sweep.
# Included by the top Makefile; defines `views`, `test-layout`, `bench-layout` and LAYOUT_* variables.

LAYOUT_BUILD ?= build/layout
LAYOUT_KITS := sky130 sg13g2
LAYOUT_VIEWS = cargo run -q --release -p ciliafront-layout --bin layout_views --
LAYOUT_SWEEP := crates/layout/scripts/signoff_sweep.sh

.PHONY: views test-layout

views:
	@for k in $(LAYOUT_KITS); do $(LAYOUT_VIEWS) $$k $(LAYOUT_BUILD) || exit 1; done
	@echo "LAYOUT views written under $(LAYOUT_BUILD)/<kit>/ (sweep.gds, faults.gds, cells/*.gds, cells/*.lef)"

# kits run in parallel; each log is printed after both finish
test-layout: views
	@# the layout crate's unit and integration tests run in test-cargo (`cargo test --workspace`), not twice
	@# a second run of the writer must give byte-identical GDS and LEF files
	@rm -rf $(LAYOUT_BUILD)/repro
	@for k in $(LAYOUT_KITS); do $(LAYOUT_VIEWS) $$k $(LAYOUT_BUILD)/repro || exit 1; \
	  n=0; for f in $(LAYOUT_BUILD)/$$k/*.gds $(LAYOUT_BUILD)/$$k/cells/*; do \
	    cmp -s $$f $(LAYOUT_BUILD)/repro/$$k/$${f#$(LAYOUT_BUILD)/$$k/} || { echo "LAYOUT $$k not reproducible: $$f"; exit 1; }; n=$$((n+1)); \
	  done; echo "LAYOUT $$k reproducible: $$n GDS/LEF files byte-identical on a second run"; done
	@mkdir -p $(LAYOUT_BUILD)
	@$(LAYOUT_SWEEP) sky130 $(LAYOUT_BUILD) > $(LAYOUT_BUILD)/sweep_sky130.log 2>&1 & p=$$!; \
	  $(LAYOUT_SWEEP) sg13g2 $(LAYOUT_BUILD) > $(LAYOUT_BUILD)/sweep_sg13g2.log 2>&1; r2=$$?; \
	  wait $$p; r1=$$?; \
	  cat $(LAYOUT_BUILD)/sweep_sky130.log $(LAYOUT_BUILD)/sweep_sg13g2.log; \
	  test $$r1 = 0 && test $$r2 = 0

# generator benchmark (not a timed test, not in `make test`): the whole block per kit and 100 MOS variants, each over
# BENCH_RUNS runs; figures go to docs/reports/layout.md by hand, with the machine's load
BENCH_RUNS ?= 5
.PHONY: bench-layout
bench-layout:
	cargo build --release --locked -p ciliafront-layout --bin layout_bench
	@mkdir -p $(LAYOUT_BUILD)/bench
	@uptime | sed 's/^/BENCH load: /' | tee $(LAYOUT_BUILD)/bench/bench.txt
	target/release/layout_bench $(firstword $(BLOCK_DESIGNS)) $(LAYOUT_BUILD)/bench $(BENCH_RUNS) | tee -a $(LAYOUT_BUILD)/bench/bench.txt
