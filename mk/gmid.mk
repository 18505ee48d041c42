# gm/ID tables

PYTHON ?= python3

GMID_DEVICES := nfet_01v8 pfet_01v8 pfet_01v8_lvt
GMID_CORNERS := tt ss ff
GMID_TABLES := $(foreach device,$(GMID_DEVICES),$(foreach corner,$(GMID_CORNERS),build/gmid/$(device)_$(corner).csv))

.PHONY: gmid
gmid: $(GMID_TABLES)

# One run writes all nine tables, so they form a grouped target.
$(GMID_TABLES) &: tools/gmid.py signoff/eldtick.limits.toml
	$(PYTHON) tools/gmid.py
