CORNER ?= tt
CELLS := $(shell grep -v '^\s*\#' cells.txt | grep -v '^\s*$$')
NETLIST_CELLS := $(sort $(basename $(notdir $(wildcard netlists/c/*.spice))))
VENV ?= build/venv
PYTHON := $(VENV)/bin/python
# The package is run from the working tree, never through the editable install's fixed path, so
# that a copy of the project (signoff's fault builds) runs its own patched sources
BASEFETNET := $(PYTHON) -m basefetnet
TIMED := scripts/timed
LIBRARY := build/lib/basefetnet__$(CORNER)_025C_1v80.lib
SIGNOFF_NETLISTS := build/extract/signoff/netlists
SIGNOFF_REPORT := build/signoff/basefetnet/report.json
JOBS ?= $(shell env -u OMP_NUM_THREADS nproc)
# CI characterises a fixed sample afresh and takes the committed libraries of the other cells. The
# sample's table points are at most 2,700.
CI_SAMPLE := sky130_fd_sc_hd__clkinv_8 sky130_fd_sc_hd__nor3_4
CI_POINT_LIMIT := 2700
COMMITTED := liberty
PYTHON3 ?= python3

export OPENBLAS_NUM_THREADS = 1
export OMP_NUM_THREADS = 1
export MKL_NUM_THREADS = 1

.PHONY: all install models geometries netlists lib ci-lib stamps check test extraction model-hashes refit heldout rerun \
	network-checks network-checks-report pending proofs \
	signoff histograms speed-report split-report box-report extraction-report models-report heldout-report search-pfet_01v8 \
	search-pfet_01v8_hvt seeded-pfet_01v8 every-point-decks every-point-report every-point-check clean

# The main job characterises every cell and then measures every table point of the library in ngspice
# through signoff, whose record make check holds the committed libraries to
all: lib
	$(MAKE) --no-print-directory every-point-decks
	$(MAKE) --no-print-directory every-point-report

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
# Every cell of cells.txt is characterised, and its library and status file are copied into
# liberty/CORNER for committing. POINT_LIMIT, when set, is the count of table points the run may solve.
lib: install
	$(BASEFETNET) lib --cells cells.txt --corner $(CORNER) --jobs $(JOBS) --made-by make --publish $(COMMITTED) \
	  $(if $(POINT_LIMIT),--point-limit $(POINT_LIMIT))
	$(BASEFETNET) merge --corner $(CORNER)

# CI's sample, merged with the committed libraries of the other cells
ci-lib: install
	$(BASEFETNET) lib --cells cells.txt --corner $(CORNER) --jobs $(JOBS) --made-by make --only $(CI_SAMPLE) \
	  --committed $(COMMITTED) --point-limit $(CI_POINT_LIMIT)
	$(BASEFETNET) merge --corner $(CORNER)

# NETWORKS, WITH THE KIT SWEEPS
# Each device's width search trains its candidates side by side, and a final fit continues the
# chosen candidate. The pfets start every candidate from the source device's candidate of the
# same shape. One seeded fit of pfet_01v8 at the shape chosen for nfet_01v8 runs beside its
# search, for the transfer report. Each final fit runs beside the next device's search on four
# threads, and the last on every core. The thread count never changes a fit's result.
DEVICES := nfet_01v8 pfet_01v8 pfet_01v8_hvt
TERMS := log=1,linear=0.2,gate=0.2,drain=0.2,penalty=10
SEARCH_EVALUATIONS := 6000
FINAL_EVALUATIONS := 10000
COST_LIMIT := 4480
SEARCH := build/search
FIT_THREADS ?= 4
SEARCH_OPTIONS = --corner $(CORNER) --evaluations $(SEARCH_EVALUATIONS) --seed 1 --cost-limit $(COST_LIMIT) \
	--terms $(TERMS) --jobs $(JOBS) --folder $(SEARCH)

models: install
	for device in $(DEVICES); do $(BASEFETNET) sweep $$device --corner $(CORNER) || exit 1; done
	$(BASEFETNET) search nfet_01v8 $(SEARCH_OPTIONS) --out $(SEARCH)/nfet_01v8.npz --report reports/search_nfet_01v8.md
	$(MAKE) --no-print-directory -j3 final-nfet_01v8 search-pfet_01v8 seeded-pfet_01v8
	$(MAKE) --no-print-directory -j2 final-pfet_01v8 search-pfet_01v8_hvt
	$(MAKE) --no-print-directory final-pfet_01v8_hvt FIT_THREADS=$(JOBS)
	$(BASEFETNET) transfer-report --seeded $(SEARCH)/pfet_01v8_seeded.npz --transferred $(SEARCH)/pfet_01v8 \
	  --report reports/transfer.md
	$(MAKE) --no-print-directory geometries

search-pfet_01v8: install
	$(BASEFETNET) search pfet_01v8 --transfer-from nfet_01v8 $(SEARCH_OPTIONS) --out $(SEARCH)/pfet_01v8.npz \
	  --report reports/search_pfet_01v8.md

search-pfet_01v8_hvt: install
	$(BASEFETNET) search pfet_01v8_hvt --transfer-from pfet_01v8 $(SEARCH_OPTIONS) --out $(SEARCH)/pfet_01v8_hvt.npz \
	  --report reports/search_pfet_01v8_hvt.md

seeded-pfet_01v8: install
	$(BASEFETNET) fit pfet_01v8 --corner $(CORNER) --hidden-from $(SEARCH)/nfet_01v8.npz \
	  --evaluations $(SEARCH_EVALUATIONS) --seed 1 --terms $(TERMS) --threads 2 --out $(SEARCH)/pfet_01v8_seeded.npz

# CELL-GEOMETRY NETWORKS
# Every geometry that a committed C netlist or a fault uses gets its own sweep and a network
# refined from its device network, several side by side on REFINE_THREADS threads each. This
# target is all that a new cell with a new geometry needs.
REFINE_CONFIG := timing
REFINE_EVALUATIONS := 20000
REFINE_FLOOR := 0.01
REFINE_THREADS ?= 2
GEOMETRY_MODELS := $(sort $(wildcard $(DEVICES:%=models/%/L*_W*.npz)))
RERUN_MODEL := models/nfet_01v8/L0.15_W0.42.npz
RERUN_EVALUATIONS := 1000

geometries: install
	$(BASEFETNET) refine --all --corner $(CORNER) --config $(REFINE_CONFIG) --evaluations $(REFINE_EVALUATIONS) \
	  --floor-factor $(REFINE_FLOOR) --jobs $(JOBS) --threads $(REFINE_THREADS) --checkpoint --out-folder models

final-%: install
	$(BASEFETNET) fit $* --corner $(CORNER) --transfer-from $(SEARCH)/$*.npz --evaluations $(FINAL_EVALUATIONS) \
	  --seed 1 --terms $(TERMS) --threads $(FIT_THREADS) --progress --checkpoint $(SEARCH)/$*_final.checkpoint.npz \
	  --out models/$*.npz

# CI REFIT
# CI sweeps each device again and refits it at the committed shape and seed on a fixed subsample,
# the pfets transferred from the refit of their source device as in make models. The figures are
# printed beside the committed network's and never gated; characterisation uses the committed
# networks.
REFIT := build/refit
REFIT_SUBSAMPLE := 30000
REFIT_EVALUATIONS := 2000
REFIT_OPTIONS = --corner $(CORNER) --seed 1 --subsample $(REFIT_SUBSAMPLE) --evaluations $(REFIT_EVALUATIONS) \
	--terms $(TERMS) --threads $(JOBS)

refit: install
	for device in $(DEVICES); do $(BASEFETNET) sweep $$device --corner $(CORNER) || exit 1; done
	$(BASEFETNET) fit nfet_01v8 --hidden-from models/nfet_01v8.npz $(REFIT_OPTIONS) --out $(REFIT)/nfet_01v8.npz
	$(BASEFETNET) fit pfet_01v8 --transfer-from $(REFIT)/nfet_01v8.npz $(REFIT_OPTIONS) --out $(REFIT)/pfet_01v8.npz
	$(BASEFETNET) fit pfet_01v8_hvt --transfer-from $(REFIT)/pfet_01v8.npz $(REFIT_OPTIONS) \
	  --out $(REFIT)/pfet_01v8_hvt.npz
	for device in $(DEVICES); do \
	  $(BASEFETNET) refit-figures $(REFIT)/$$device.npz --committed models/$$device.npz || exit 1; \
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

# Both styles of every committed netlist are checked (the sweep takes its widths from all the C
# netlists). Magic's RC netlist of o21ai_2 is not reproducible (row extract:rc-reproducible), so it is
# committed but not held to a fresh extraction. signoff extract runs once, and the comparison and
# the proofs read its netlists.
RC_UNREPRODUCIBLE := sky130_fd_sc_hd__o21ai_2
extraction: install
	$(BASEFETNET) extract --check-committed --parasitics c $(NETLIST_CELLS)
	$(BASEFETNET) extract --check-committed --parasitics rc $(filter-out $(RC_UNREPRODUCIBLE),$(NETLIST_CELLS))
	signoff extract signoff/basefetnet.toml $(NETLIST_CELLS) --to $(SIGNOFF_NETLISTS) --out build/extract/signoff/logs
	$(BASEFETNET) extract --compare --reference $(SIGNOFF_NETLISTS) $(NETLIST_CELLS)

model-hashes: install
	$(BASEFETNET) check-models $(DEVICES:%=models/%.npz) $(GEOMETRY_MODELS) --cell-geometries models \
	  --pending signoff/pending

# Both targets run heldout on each network and differ only in where the report goes. A
# cell-geometry network is also measured against its device network on the same points.
HELDOUT = for device in $(DEVICES); do \
	  $(BASEFETNET) heldout models/$$device.npz --pending signoff/pending --report $(1)$$device.md \
	    --plots build/heldout || exit 1; \
	done; \
	for model in $(GEOMETRY_MODELS); do \
	  device=$$(basename $$(dirname $$model)); \
	  $(BASEFETNET) heldout $$model --compare models/$$device.npz --pending signoff/pending \
	    --report $(1)$${device}_$$(basename $$model .npz).md --plots build/heldout || exit 1; \
	done

# gummel and monotonic on every network, one network a worker. The two targets differ only in
# where the monotonic reports go, and the gummel reports and plots stay under build/.
NETWORKS = $(DEVICES:%=models/%.npz) $(GEOMETRY_MODELS)
MONOTONIC_REPORTS ?= build/monotonic/

check-network/%: install
	@model=$*; case $$model in models/*/*) name=$$(basename $$(dirname $$model))_$$(basename $$model .npz);; \
	  *) name=$$(basename $$model .npz);; esac; \
	  $(BASEFETNET) gummel $$model --report build/gummel/gummel_$$name.md --plots build/gummel && \
	  $(BASEFETNET) monotonic $$model --pending signoff/pending --report $(MONOTONIC_REPORTS)monotonic_$$name.md

network-checks: install
	mkdir -p build/gummel build/monotonic
	$(MAKE) --no-print-directory -j$(JOBS) --output-sync=target $(NETWORKS:%=check-network/%)

network-checks-report: install
	$(MAKE) --no-print-directory network-checks MONOTONIC_REPORTS=reports/

rerun: install
	$(BASEFETNET) rerun $(RERUN_MODEL) --evaluations $(RERUN_EVALUATIONS) --threads $(JOBS)

heldout: install
	$(call HELDOUT,build/heldout/)

pending: install
	$(BASEFETNET) check-pending --cells cells.txt --corner $(CORNER)

stamps: install
	$(BASEFETNET) check-stamps --cells cells.txt --corner $(CORNER) --committed $(COMMITTED)

proofs: install
	@test -d $(SIGNOFF_NETLISTS) || { echo "no $(SIGNOFF_NETLISTS); run make extraction first" >&2; exit 1; }
	$(BASEFETNET) proof power $(LIBRARY) --cells cells.txt --corner $(CORNER) --netlists $(SIGNOFF_NETLISTS) \
	  --jobs $(JOBS)

signoff:
	signoff run signoff/basefetnet.toml

# COMMITTED REPORTS
# Each report is written only by its own target, never by the main job. The speed report times our
# solver and ngspice one after the other on one core, and judges the 13-point tables of the library
# that make lib wrote against the change that halving the steps makes.
BENCH_CORE ?= 0
speed-report: lib
	$(PYTHON) scripts/bench_solver --core $(BENCH_CORE) --repeat 3 --step-study \
	  --status build/lib/$(CORNER)/sky130_fd_sc_hd__clkinv_8.status.json --report reports/speed.md

# Each table of the committed libraries that reached 13 points an axis, solved again at its worst
# centre with both step limits halved
split-report: install
	$(BASEFETNET) split-cause $(CELLS:%=$(COMMITTED)/$(CORNER)/%.status.json) --report reports/split_cause.md \
	  --jobs $(JOBS)

# Every single-input edge of the six target cells in ngspice, at the fastest and slowest slews,
# against the voltage box of the networks
box-report: install
	$(PYTHON) scripts/box_probe --folder build/box_probe --workers $(JOBS) --report reports/box_probe.md

histograms: install
	$(BASEFETNET) histograms $(SIGNOFF_REPORT) --report reports/histograms.md --plots build/histograms

extraction-report: install
	$(BASEFETNET) study-extraction $(NETLIST_CELLS) --netlists 'rc=netlists/rc/{cell}.spice' 'c=netlists/c/{cell}.spice' \
	  plain=kit --jobs $(JOBS)

models-report: install
	$(BASEFETNET) check-models $(DEVICES:%=models/%.npz) $(GEOMETRY_MODELS) --report reports/models.md

heldout-report: install
	$(call HELDOUT,reports/heldout_)

# Every grid point of every delay and transition table of the library and every point between
# them, in ngspice through signoff sim, one bench an arc and output edge. The benches read the library
# that signoff judges, which make or basefetnet merge must have written first. They take hours of
# CPU, so make check never runs them, and EVERY_POINT_BENCHES can name some of them. The report
# writes its record beside it, and make check holds the committed libraries and benches to that
# record without simulating.
EVERY_POINT_BENCHES ?=
every-point-decks: install
	$(BASEFETNET) every-point decks $(COMMITTED)/$(CORNER)

every-point-report: install
	$(BASEFETNET) every-point report $(EVERY_POINT_BENCHES) --jobs $(JOBS) --report reports/every_point.md

every-point-check: install
	$(BASEFETNET) every-point check --record reports/every_point.json --cells cells.txt --corner $(CORNER) \
	  --committed $(COMMITTED)

check: install
	$(TIMED) unit-tests $(MAKE) --no-print-directory test
	$(TIMED) extraction $(MAKE) --no-print-directory extraction
	$(TIMED) model-hashes $(MAKE) --no-print-directory model-hashes
	$(TIMED) refit $(MAKE) --no-print-directory refit
	$(TIMED) heldout $(MAKE) --no-print-directory heldout
	$(TIMED) rerun $(MAKE) --no-print-directory rerun
	$(TIMED) network-checks $(MAKE) --no-print-directory network-checks
	$(TIMED) stamps $(MAKE) --no-print-directory stamps
	$(TIMED) every-point-check $(MAKE) --no-print-directory every-point-check
	$(TIMED) characterisation $(MAKE) --no-print-directory ci-lib
	$(TIMED) pending $(MAKE) --no-print-directory pending
	$(TIMED) proofs $(MAKE) --no-print-directory proofs
	$(TIMED) signoff $(MAKE) --no-print-directory signoff
	$(TIMED) histograms $(MAKE) --no-print-directory histograms

clean:
	rm -rf build/lib build/extract build/signoff
