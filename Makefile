CORNER ?= tt
CELLS := $(shell grep -v '^\s*\#' cells.txt | grep -v '^\s*$$')
VENV ?= build/venv
PYTHON := $(VENV)/bin/python
BASEFETNET := $(VENV)/bin/basefetnet
TIMED := scripts/timed
LIBRARY := build/lib/basefetnet__$(CORNER)_025C_1v80.lib
SIGNOFF_NETLISTS := build/extract/signoff/netlists
SIGNOFF_REPORT := build/signoff/basefetnet/report.json
JOBS ?= $(shell env -u OMP_NUM_THREADS nproc)
PYTHON3 ?= python3

export OPENBLAS_NUM_THREADS = 1
export OMP_NUM_THREADS = 1
export MKL_NUM_THREADS = 1

.PHONY: all install models netlists lib check test extraction model-hashes pending proofs signoff histograms \
	extraction-report models-report clean

all: lib

# INSTALL
$(VENV)/installed: requirements.txt pyproject.toml
	@$(PYTHON3) -c 'import sys; sys.exit(sys.version_info[:2] != (3, 11))' || \
	  { echo "basefetnet needs Python 3.11 with venv, and $(PYTHON3) is $$($(PYTHON3) --version 2>&1)" >&2; exit 1; }
	@$(PYTHON3) -m venv --help >/dev/null 2>&1 || \
	  { echo "basefetnet needs the venv module of Python 3.11, which $(PYTHON3) lacks" >&2; exit 1; }
	$(PYTHON3) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	$(VENV)/bin/pip install --quiet --disable-pip-version-check --no-deps -e .
	touch $@

install: $(VENV)/installed

# MAIN JOB
lib: install
	$(BASEFETNET) lib --cells cells.txt --corner $(CORNER) --jobs $(JOBS)
	$(BASEFETNET) merge --corner $(CORNER)

# NETWORKS, WITH THE KIT SWEEPS
# Four stages a device: a seeded start on a subsample, the whole sweep, and two focus stages
# on the bias planes where the cells work. The paths are those the committed networks record.
FOCUS := --focus-lengths 0.15 --focus-widths 0.42,0.65,1 --focus-body 0,-0.6,0.25 --focus-weight 10 \
	--on-weight 3 --share 0.1 --terms log=1,linear=0.2,gate=0.2,drain=0.2,penalty=10 --precision 64
models: install
	for device in nfet_01v8 pfet_01v8_hvt; do \
	  $(BASEFETNET) sweep $$device --corner $(CORNER) && \
	  $(BASEFETNET) fit $$device --hidden 64,64 --subsample 48000 --evaluations 5000 --seed 1 \
	    --out build/network/v2/$${device}_stage1.npz && \
	  $(BASEFETNET) fit $$device --transfer-from build/network/v2/$${device}_stage1.npz --evaluations 8000 --seed 1 \
	    --out build/network/v2/$$device.npz && \
	  $(BASEFETNET) fit $$device --transfer-from build/network/v2/$$device.npz $(FOCUS) --evaluations 3000 --seed 1 \
	    --out build/models/$${device}_focus.npz && \
	  $(BASEFETNET) fit $$device --transfer-from build/models/$${device}_focus.npz $(FOCUS) --evaluations 3000 \
	    --seed 1 --out build/models/$${device}_focus2.npz && \
	  cp build/models/$${device}_focus2.npz models/$$device.npz || exit 1; \
	done

# NETLISTS
netlists: install
	for cell in $(CELLS); do \
	  $(BASEFETNET) extract $$cell --parasitics rc && \
	  $(BASEFETNET) extract $$cell --parasitics c || exit 1; \
	done

# CHECKS
test: install
	$(PYTHON) -m pytest -q -p no:cacheprovider

# signoff extract runs once, and the comparison and the proofs read its netlists
extraction: install
	$(BASEFETNET) extract --check-committed $(CELLS)
	signoff extract signoff/basefetnet.toml $(CELLS) --to $(SIGNOFF_NETLISTS) --out build/extract/signoff/logs
	$(BASEFETNET) extract --compare --reference $(SIGNOFF_NETLISTS) $(CELLS)

model-hashes: install
	$(BASEFETNET) check-models models/nfet_01v8.npz models/pfet_01v8_hvt.npz

pending: install
	$(BASEFETNET) check-pending --cells cells.txt --corner $(CORNER)

proofs: install
	@test -d $(SIGNOFF_NETLISTS) || { echo "no $(SIGNOFF_NETLISTS); run make extraction first" >&2; exit 1; }
	$(BASEFETNET) proof power $(LIBRARY) --cells cells.txt --corner $(CORNER) --netlists $(SIGNOFF_NETLISTS) \
	  --jobs $(JOBS)

signoff:
	signoff run signoff/basefetnet.toml

# COMMITTED REPORTS
# Each report is written only by its own target, never by the main job
histograms: install
	$(BASEFETNET) histograms $(SIGNOFF_REPORT) --report reports/histograms.md --plots build/histograms

extraction-report: install
	$(BASEFETNET) study-extraction $(CELLS) --netlists 'rc=netlists/rc/{cell}.spice' 'c=netlists/c/{cell}.spice' \
	  plain=kit --jobs $(JOBS)

models-report: install
	$(BASEFETNET) check-models models/nfet_01v8.npz models/pfet_01v8_hvt.npz --report reports/models.md

check: install
	$(TIMED) unit-tests $(MAKE) --no-print-directory test
	$(TIMED) extraction $(MAKE) --no-print-directory extraction
	$(TIMED) model-hashes $(MAKE) --no-print-directory model-hashes
	$(TIMED) characterisation $(MAKE) --no-print-directory lib
	$(TIMED) pending $(MAKE) --no-print-directory pending
	$(TIMED) proofs $(MAKE) --no-print-directory proofs
	$(TIMED) signoff $(MAKE) --no-print-directory signoff
	$(TIMED) histograms $(MAKE) --no-print-directory histograms

clean:
	rm -rf build/lib build/extract build/signoff
