# The central block laid out whole (crates/layout/src/block): views, DRC, LVS, PEX and the planted block faults.
# Included by the top Makefile. Every target fails loudly: a sign-off script's non-zero exit stops make.

BLOCK_BUILD   ?= build/block
BLOCK_DESIGNS ?= designs/rf_div.toml
BLOCK_KITS    := sky130 sg13g2
BLOCK_VIEWS   := target/release/block_views
LEF_CHECK     := target/release/lef_check
BLOCK_FAULTS  := narrow_pair short_outputs open_switch spacing small_gate
SIGNOFF_RUN   ?= build/signoff
# the paper's block (refs 000), shown beside ours in docs/layout-<kit>-<design>.md
PAPER_BLOCK_W_UM := 1300
PAPER_BLOCK_H_UM := 900

.PHONY: block-views drc lvs pex faults-layout

$(BLOCK_VIEWS): $(CLI)
	cargo build --release --locked -p ciliafront-layout --bin block_views
	touch $@

$(LEF_CHECK): $(CLI)
	cargo build --release --locked -p ciliafront-layout --bin lef_check
	touch $@

# GDS + LEF + LVS netlist of every laid-out design on every kit (both kits in parallel)
block-views: $(BLOCK_VIEWS) $(LEF_CHECK)
	@for d in $(BLOCK_DESIGNS); do pids=""; for k in $(BLOCK_KITS); do \
	  $(BLOCK_VIEWS) $$k $$d $(BLOCK_BUILD) & pids="$$pids $$!"; done; \
	  for p in $$pids; do wait $$p || exit 1; done; done
	@# the top's LEF read back by Magic and KLayout with every pin of the top subckt
	@for d in $(BLOCK_DESIGNS); do n=$$(basename $$d .toml); for k in $(BLOCK_KITS); do 	  dir=$(BLOCK_BUILD)/$$k/$$n; np=$$(grep -m1 -i "^\.subckt cf_top_$$n " $$dir/cf_top_$$n.spice | awk '{print NF-2}'); 	  echo "$$(pwd)/$$dir/cf_top_$$n.lef cf_top_$$n $$np" > $$dir/leflist.txt; 	  case $$k in sky130) rc=$$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ;; *) rc=$$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc ;; esac; 	  (cd $$dir && LEFLIST=leflist.txt magic -dnull -noconsole -rcfile $$rc $(CURDIR)/crates/layout/scripts/lef_readback.tcl > lef_magic.log 2>&1); 	  grep -q "^LEFREAD-OK magic" $$dir/lef_magic.log && ! grep -q "LEF read, Line" $$dir/lef_magic.log || { echo "LEF $$k $$n: Magic read-back failed"; cat $$dir/lef_magic.log | tail -5; exit 1; }; 	  $${PYTHON_EXE:-python3} crates/layout/scripts/lef_readback.py $$dir/leflist.txt > $$dir/lef_klayout.log 2>&1 && grep -q "^LEFREAD-OK klayout" $$dir/lef_klayout.log || { echo "LEF $$k $$n: KLayout read-back failed"; tail -5 $$dir/lef_klayout.log; exit 1; }; 	  echo "LEF $$k $$n: read back by Magic and KLayout with $$np pins"; 	done; done
	@# each top's LEF held against its GDS: MACRO, SIZE/ORIGIN on the outline, every pin on its label's metal (signoff/lef_check.sh)
	@for d in $(BLOCK_DESIGNS); do n=$$(basename $$d .toml); for k in $(BLOCK_KITS); do dir=$(BLOCK_BUILD)/$$k/$$n; \
	  bash signoff/lef_check.sh $$k $$dir/cf_top_$$n.gds $$dir/cf_top_$$n.lef cf_top_$$n > $$dir/lef_check.log 2>&1; r=$$?; cat $$dir/lef_check.log; \
	  [ $$r -eq 0 ] || { echo "LEF $$k $$n: the LEF does not agree with its GDS (exit $$r, $$dir/lef_check.log)"; exit 1; }; done; done
	@# the block's size per kit beside the paper's, for the datasheet ($(DOCS)/layout-<kit>-<design>.md)
	@mkdir -p $(DOCS); for d in $(BLOCK_DESIGNS); do n=$$(basename $$d .toml); for k in $(BLOCK_KITS); do \
	  t=$(BLOCK_BUILD)/$$k/$$n/layout.txt; f=$(DOCS)/layout-$$k-$$n.md; \
	  awk -v b=$(BLOCK_BUILD) -v k=$$k -v n=$$n -v pw=$(PAPER_BLOCK_W_UM) -v ph=$(PAPER_BLOCK_H_UM) '$$1=="size_um"{w=$$2;h=$$3} $$1=="area_mm2"{a=$$2} \
	    $$1=="devices"{dv=$$2} $$1=="units"{u=$$2} $$1=="nets"{ne=$$2} $$1=="vias"{v=$$2} \
	    END{ if (w=="") exit 1; \
	      printf "# %s on %s: size of the laid-out block\n\n", n, k; \
	      printf "Written by `make block-views` from `%s/%s/%s/layout.txt` (the generator'"'"'s own report of the GDS).\n\n", b, k, n; \
	      printf "| | this layout (cf_top_%s) | paper (refs 000) |\n|---|---|---|\n", n; \
	      printf "| block, um x um | %.1f x %.1f | %d x %d |\n", w, h, pw, ph; \
	      printf "| area, mm^2 | %.3f | %.3f |\n", a, pw*ph/1e6; \
	      printf "| devices in the description / drawn units | %s / %s | |\n", dv, u; \
	      printf "| nets / via3 cuts | %s / %s | |\n", ne, v }' $$t > $$f.tmp && mv $$f.tmp $$f || { echo "no size in $$t"; exit 1; }; \
	  echo "AREA $$k $$n: $$(grep 'block, um' $$f)"; done; done

views: block-views

# full DRC decks (density off: unfinished tile); kits in parallel, logs printed after both
drc: block-views
	@mkdir -p $(SIGNOFF_RUN); rc=0; for d in $(BLOCK_DESIGNS); do n=$$(basename $$d .toml); pids=""; for k in $(BLOCK_KITS); do \
	  bash signoff/drc.sh $$k $(BLOCK_BUILD)/$$k/$$n/cf_top_$$n.gds cf_top_$$n $(SIGNOFF_RUN)/$$k/$$n/drc > $(SIGNOFF_RUN)/drc_$${k}_$${n}.log 2>&1 & pids="$$pids $$!"; done; \
	  for p in $$pids; do wait $$p || rc=1; done; \
	  for k in $(BLOCK_KITS); do tail -n 30 $(SIGNOFF_RUN)/drc_$${k}_$${n}.log; done; done; exit $$rc

# LVS against the generator's own netlist of the same top (netgen, tightened property tolerance)
lvs: block-views
	@mkdir -p $(SIGNOFF_RUN); rc=0; for d in $(BLOCK_DESIGNS); do n=$$(basename $$d .toml); pids=""; for k in $(BLOCK_KITS); do \
	  bash signoff/lvs.sh $$k $(BLOCK_BUILD)/$$k/$$n/cf_top_$$n.gds cf_top_$$n $(BLOCK_BUILD)/$$k/$$n/cf_top_$$n.spice $(SIGNOFF_RUN)/$$k/$$n/lvs > $(SIGNOFF_RUN)/lvs_$${k}_$${n}.log 2>&1 & pids="$$pids $$!"; done; \
	  for p in $$pids; do wait $$p || rc=1; done; \
	  for k in $(BLOCK_KITS); do tail -n 8 $(SIGNOFF_RUN)/lvs_$${k}_$${n}.log; done; done; exit $$rc

# parasitic extraction of the whole top (capacitance and wiring resistance; PEX_R=none: capacitance only), with the
# net map to the schematic's names (signoff/pex.sh)
# kits in parallel (each Magic in its own fixed process image and /tmp folder: signoff/pex.sh), logs printed after both
pex: block-views
	@mkdir -p $(SIGNOFF_RUN); rc=0; for d in $(BLOCK_DESIGNS); do n=$$(basename $$d .toml); pids=""; for k in $(BLOCK_KITS); do \
	  bash signoff/pex.sh $$k $(BLOCK_BUILD)/$$k/$$n/cf_top_$$n.gds cf_top_$$n $(BLOCK_BUILD)/$$k/$$n/cf_top_$$n.pex.spice $(SIGNOFF_RUN)/$$k/$$n/pex $(BLOCK_BUILD)/$$k/$$n/cf_top_$$n.spice > $(SIGNOFF_RUN)/pex_$${k}_$${n}.log 2>&1 & pids="$$pids $$!"; done; \
	  for p in $$pids; do wait $$p || rc=1; done; \
	  for k in $(BLOCK_KITS); do cat $(SIGNOFF_RUN)/pex_$${k}_$${n}.log; done; done; exit $$rc

# planted block faults: each must fail its check (tests/cases/block-faults.sh); damaged copies of each block's LEF
# must fail the LEF-against-GDS check naming the pin or item (tests/cases/lef-faults.sh)
faults-layout: $(BLOCK_VIEWS) block-views
	bash tests/cases/block-faults.sh $(BLOCK_VIEWS) $(BLOCK_BUILD) $(SIGNOFF_RUN) "$(BLOCK_DESIGNS)" "$(BLOCK_FAULTS)"
	bash tests/cases/lef-faults.sh $(BLOCK_BUILD) $(SIGNOFF_RUN)/lef-faults "$(BLOCK_DESIGNS)"
