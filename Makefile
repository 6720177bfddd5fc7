CORNER ?= tt
CELLS := $(shell grep -v '^\s*\#' cells.txt | grep -v '^\s*$$')
NETLIST_CELLS := $(sort $(basename $(notdir $(wildcard netlists/c/*.spice))))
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

.PHONY: all install models netlists lib check test extraction model-hashes heldout pending proofs signoff histograms \
	extraction-report models-report heldout-report clean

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
# Two stages a device: a seeded start on the planes at L = 0.15 and 0.30 um, then the whole
# sweep from there. A stage can end before its count when float32 rounding stalls the line
# search. The two devices fit side by side, each on half the cores.
DEVICES := nfet_01v8 pfet_01v8_hvt
TERMS := log=1,linear=0.2,gate=0.2,drain=0.2,penalty=10
HIDDEN := 64,64
SUBSAMPLE := 46080
STAGE1_EVALUATIONS := 5000
STAGE2_EVALUATIONS := 13000
FIT_THREADS ?= $(shell n=$$(( $(JOBS) / 2 )); echo $$(( n > 0 ? n : 1 )))
STAGES := build/models

models: install
	$(MAKE) --no-print-directory -j2 $(addprefix model-,$(DEVICES))

model-%: install
	$(BASEFETNET) sweep $* --corner $(CORNER)
	$(BASEFETNET) fit $* --hidden $(HIDDEN) --subsample $(SUBSAMPLE) --evaluations $(STAGE1_EVALUATIONS) --seed 1 \
	  --terms $(TERMS) --threads $(FIT_THREADS) --progress --checkpoint $(STAGES)/$*_stage1.checkpoint.npz \
	  --out $(STAGES)/$*_stage1.npz
	$(BASEFETNET) fit $* --transfer-from $(STAGES)/$*_stage1.npz --evaluations $(STAGE2_EVALUATIONS) --seed 1 \
	  --terms $(TERMS) --threads $(FIT_THREADS) --progress --checkpoint $(STAGES)/$*_stage2.checkpoint.npz \
	  --out models/$*.npz

# NETLISTS
netlists: install
	for cell in $(CELLS); do \
	  $(BASEFETNET) extract $$cell --parasitics rc && \
	  $(BASEFETNET) extract $$cell --parasitics c || exit 1; \
	done

# CHECKS
test: install
	$(PYTHON) -m pytest -q -p no:cacheprovider

# Every committed C netlist is checked, since the sweep takes its widths from all of them, and
# both styles of the cells in cells.txt. signoff extract runs once, and the comparison and the
# proofs read its netlists.
extraction: install
	$(BASEFETNET) extract --check-committed --parasitics c $(NETLIST_CELLS)
	$(BASEFETNET) extract --check-committed --parasitics rc $(CELLS)
	signoff extract signoff/basefetnet.toml $(NETLIST_CELLS) --to $(SIGNOFF_NETLISTS) --out build/extract/signoff/logs
	$(BASEFETNET) extract --compare --reference $(SIGNOFF_NETLISTS) $(NETLIST_CELLS)

model-hashes: install
	$(BASEFETNET) check-models $(DEVICES:%=models/%.npz)

# Both targets run heldout on each network and differ only in where the report goes
HELDOUT = for device in $(DEVICES); do \
	  $(BASEFETNET) heldout models/$$device.npz --pending signoff/pending --report $(1)$$device.md \
	    --plots build/heldout || exit 1; \
	done

heldout: install
	$(call HELDOUT,build/heldout/)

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
	$(BASEFETNET) check-models $(DEVICES:%=models/%.npz) --report reports/models.md

heldout-report: install
	$(call HELDOUT,reports/heldout_)

check: install
	$(TIMED) unit-tests $(MAKE) --no-print-directory test
	$(TIMED) extraction $(MAKE) --no-print-directory extraction
	$(TIMED) model-hashes $(MAKE) --no-print-directory model-hashes
	$(TIMED) heldout $(MAKE) --no-print-directory heldout
	$(TIMED) characterisation $(MAKE) --no-print-directory lib
	$(TIMED) pending $(MAKE) --no-print-directory pending
	$(TIMED) proofs $(MAKE) --no-print-directory proofs
	$(TIMED) signoff $(MAKE) --no-print-directory signoff
	$(TIMED) histograms $(MAKE) --no-print-directory histograms

clean:
	rm -rf build/lib build/extract build/signoff
