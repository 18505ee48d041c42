# Datasheet from a recorded signoff run, named on the command line:
#   make datasheet DATASHEET_NAME="the .ci/run of commit abc1234"

DATASHEET_RUN ?= build/signoff/eldtick
DATASHEET_CORE_RUN ?= build/signoff/core
DATASHEET_NAME ?=

.PHONY: datasheet

# It reads the run's recorded figures and data files and simulates nothing.
datasheet: build/datasheet-deps.stamp
	@test -n "$(DATASHEET_NAME)" || { echo 'datasheet: name the run, e.g. DATASHEET_NAME="the .ci/run of commit abc1234"' >&2; exit 1; }
	$(PYTHON) doc/datasheet.py --run $(DATASHEET_RUN) --core-run $(DATASHEET_CORE_RUN) --name "$(DATASHEET_NAME)"

build/datasheet-deps.stamp: doc/requirements.txt | deps
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r doc/requirements.txt
	touch $@
