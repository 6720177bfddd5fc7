CORNER ?= tt
CELLS := $(shell grep -v '^\s*\#' cells.txt | grep -v '^\s*$$')
VENV ?= build/venv
PYTHON := $(VENV)/bin/python
BASEFETNET := $(VENV)/bin/basefetnet
TIMED := scripts/timed
LIBRARY := build/lib/basefetnet__$(CORNER)_025C_1v80.lib
JOBS ?= $(shell nproc)

export OPENBLAS_NUM_THREADS = 1
export OMP_NUM_THREADS = 1
export MKL_NUM_THREADS = 1

.PHONY: all install models netlists lib check test extraction model-hashes characterise accuracy signoff clean

all: lib

# INSTALL
$(VENV)/installed: requirements.txt pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	$(VENV)/bin/pip install --quiet --disable-pip-version-check --no-deps -e .
	touch $@

install: $(VENV)/installed

# MAIN JOB
lib: install
	$(BASEFETNET) lib --cells cells.txt --corner $(CORNER)
	$(BASEFETNET) merge --corner $(CORNER)

# NETWORKS, WITH THE KIT SWEEPS
models: install
	$(BASEFETNET) sweep sky130_fd_pr__nfet_01v8 --corner $(CORNER)
	$(BASEFETNET) sweep sky130_fd_pr__pfet_01v8_hvt --corner $(CORNER)
	$(BASEFETNET) fit sky130_fd_pr__nfet_01v8 --out models/nfet_01v8.npz
	$(BASEFETNET) fit sky130_fd_pr__pfet_01v8_hvt --out models/pfet_01v8_hvt.npz

# NETLISTS
netlists: install
	for cell in $(CELLS); do \
	  $(BASEFETNET) extract $$cell --parasitics rc && \
	  $(BASEFETNET) extract $$cell --parasitics c || exit 1; \
	done

# CHECKS
test: install
	$(PYTHON) -m pytest -q -p no:cacheprovider

extraction: install
	$(BASEFETNET) extract --check-committed $(CELLS)
	signoff extract signoff/basefetnet.toml $(CELLS)
	$(BASEFETNET) extract --compare $(CELLS)

model-hashes: install
	$(BASEFETNET) check-models models/nfet_01v8.npz models/pfet_01v8_hvt.npz

characterise: lib
	$(BASEFETNET) check-pending --cells cells.txt --corner $(CORNER)

accuracy: install
	$(BASEFETNET) compare-lib $(LIBRARY) --cells $(CELLS) --netlist-dir build/extracted

signoff:
	signoff run signoff/basefetnet.toml

check: install
	$(TIMED) unit-tests $(MAKE) --no-print-directory test
	$(TIMED) extraction $(MAKE) --no-print-directory extraction
	$(TIMED) model-hashes $(MAKE) --no-print-directory model-hashes
	$(TIMED) characterisation $(MAKE) --no-print-directory characterise
	$(TIMED) accuracy $(MAKE) --no-print-directory accuracy
	$(TIMED) signoff $(MAKE) --no-print-directory signoff

clean:
	rm -rf build/lib build/extract build/signoff
