# The model's recorded checks, outside signoff run: the fine temperature sweep at each
# corner, the box TC of the 30 mismatch draws, and the trim of a 3 sigma part. The block
# parameters are measured at -20, 27 and 85 C; about 12 minutes on 8 cores.

MODEL_CHECKS_OUT ?= build/model-checks
MODEL_CHECKS_DOC ?= doc/model-checks.md
# the run as the report names it
MODEL_CHECKS_NAME ?= make model-checks on commit $(shell git rev-parse --short HEAD)$(shell \
  git diff --quiet HEAD -- spice layout eldtick model benches signoff Makefile mk || echo ' with uncommitted changes')

.PHONY: model-checks

model-checks: all
	signoff sim signoff/eldtick.toml loop --corner tt,ss_cold,ff_hot --at temp=-20,27,85 -j 8 \
	  --out $(MODEL_CHECKS_OUT)/corners
	signoff sim signoff/eldtick.toml spread --corner tt --samples 30 --at temp=-20,27,85 -j 8 \
	  --out $(MODEL_CHECKS_OUT)/spread
	$(PYTHON) -m eldtick.model_checks report $(MODEL_CHECKS_OUT)/corners $(MODEL_CHECKS_OUT)/spread \
	  "$(MODEL_CHECKS_NAME)" > $(MODEL_CHECKS_OUT)/report.md
	cp $(MODEL_CHECKS_OUT)/report.md $(MODEL_CHECKS_DOC)
