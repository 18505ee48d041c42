# Block benches and the trim search at the crossings of the specification's ranges

CROSSINGS_CONFIG := crossings/eldtick.toml
CROSSINGS_CORNERS := ff_hot_1v62,ff_passives_high,ss_passives_low,sf,fs
CROSSINGS_BLOCKS := mirror rref csw amp vco vco_top
CROSSINGS_OUT ?= build/crossings
CROSSINGS_FIGURES ?= build/crossings.txt

# signoff's summary line stops after about thirty figures, so every figure is
# listed again from the run logs, one line for each bench and corner.
crossings_figures = for log in $(1)/spec/*/*/run.log $(1)/spec/*/*/command.log; do \
	  [ -f "$$log" ] || continue; \
	  where=$${log\#$(1)/spec/}; \
	  printf '%s: ' "$${where%/*}"; \
	  grep -E '^[A-Za-z_][A-Za-z0-9_]* = ' "$$log" | sed 's/ = /=/' | tr '\n' ' '; \
	  echo; \
	done

.PHONY: crossings crossings-blocks

# block benches alone, about 8 minutes on three cores
crossings-blocks: all
	mkdir -p $(CROSSINGS_OUT)
	{ signoff sim $(CROSSINGS_CONFIG) $(CROSSINGS_BLOCKS) --corner $(CROSSINGS_CORNERS) -j 3 \
	    --out $(CROSSINGS_OUT)/blocks; status=$$?; \
	  echo "all figures:"; $(call crossings_figures,$(CROSSINGS_OUT)/blocks); exit $$status; } \
	  > $(CROSSINGS_OUT)/blocks.txt; status=$$?; cat $(CROSSINGS_OUT)/blocks.txt; exit $$status

# The trim search runs one corner at a time, because each search already runs
# three locks side by side.
crossings: crossings-blocks
	{ cat $(CROSSINGS_OUT)/blocks.txt; \
	  signoff sim $(CROSSINGS_CONFIG) trim --corner $(CROSSINGS_CORNERS) -j 1 \
	    --out $(CROSSINGS_OUT)/trim; status=$$?; \
	  echo "all figures:"; $(call crossings_figures,$(CROSSINGS_OUT)/trim); exit $$status; } \
	  > $(CROSSINGS_FIGURES); status=$$?; cat $(CROSSINGS_FIGURES); exit $$status
