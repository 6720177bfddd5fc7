# basefetnet

basefetnet fits neural compact models to the sky130 transistors and characterises standard cells with them. Each device is swept in ngspice with the foundry models, a small physics-informed network is trained on the sweep with our own numpy code, and our own transient solver runs the networks on Magic-extracted cells to write Liberty. `signoff run` is the only judge of that Liberty. It reads it with OpenSTA and Yosys, simulates delay and slew in ngspice on its own extraction of the kit layout, compares pin capacitance, leakage and energy, and takes the median error against the kit's shipped tables.

The first release covers five cells at the tt corner (25 C, 1.8 V): `sky130_fd_sc_hd__clkinv_8`, `sky130_fd_sc_hd__nor3_4`, `sky130_fd_sc_hd__o21ai_2`, `sky130_fd_sc_hd__a2bb2oi_1` and `sky130_fd_sc_hd__mux2i_1`. Everything the plan holds that is not built yet, and every cell or arc left out with its measured error, stands in `signoff/pending`, a row each.

## Set-up on a fresh machine

The project needs Python 3.11 with its venv module as `python3` (`make install` stops with a message on another version; `make PYTHON3=/path/to/python3.11` picks another interpreter). Two commands, from the top of a clone:

| Command | What it does |
| --- | --- |
| `make` | the main job: installs the Python packages into `build/venv`, characterises every cell in `cells.txt` at tt from the committed cell-geometry networks in `models/`, copies each cell's library and status file into `liberty/tt/` for committing, merges them into `build/lib/basefetnet__tt_025C_1v80.lib`, writes the every-point decks from them and runs every-point benches through `signoff sim` (17 minutes on eight cores in the run of 2026-12-21), which writes `reports/every_point.md` and its record |
| `make check` | installs what the tests need and runs the unit tests, the extraction checks, the network hash check, the CI refit of the three devices, `basefetnet heldout` on every network, the rerun of one refinement, `basefetnet gummel` and `basefetnet monotonic` on every network, the stamp check of the committed libraries, the check of the committed every-point record against those libraries (`make every-point-check`), the characterisation of CI's sample (clkinv_8 and nor3_4) merged with the committed libraries of the other cells, `basefetnet check-pending`, `basefetnet proof power`, `signoff run signoff/basefetnet.toml` and the histograms of its report |

CI runs `.ci/run`, which installs what it uses, calls `make check`, prints each stage's wall time and prints `signoff/pending`.

## Tools the project needs

These come with the machine image and are not installed by the project. `.ci/run` stops with a message naming any that is missing.

| Tool | Used for |
| --- | --- |
| ngspice (ngspice-45) | device sweeps, charge and junction tables, logic and start states, the extraction study and `proof power`, all with the foundry models |
| Magic 8.3 | extraction of the kit layout |
| `signoff` | the project's sign-off, which also runs OpenSTA (`sta`) and Yosys on the Liberty |

The kit is sky130A under `$PDK_ROOT` (default `/opt/pdk`). Python packages are pinned in `requirements.txt`. scipy is pinned at 1.17.1, the newest release the package registry serves for Python 3.11 (1.18 needs Python 3.12).

## Sign-off

`signoff run signoff/basefetnet.toml` is the project's sign-off. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failed item stands in `signoff/pending`, and the library is not released while that list holds a row. Nothing of ours simulates delay, slew, pin capacitance, leakage or a pin's energy against ngspice to judge the library, reads it back with OpenSTA or Yosys, or takes the kit median. Our own bench `slow_edges` holds chosen delay points to the arcs check's bound. Its deck is generated from `signoff/benches/slow_edges.toml`, signoff runs it in ngspice on its own extraction, and its post prints each point's error as a share of the bound for the `[[spec]]` rows that signoff judges.

The every-point benches measure every grid point of every delay and transition table and every point between grid points (the geometric midpoints of neighbouring index values, in both axes), one bench for each timing arc and output edge. Their decks and the bench file `signoff/benches/every_point.toml`, which `signoff/basefetnet.toml` includes, are generated from the committed libraries by `make every-point-decks`. No `[[spec]]` row uses them, because the whole library takes hours of CPU, so `signoff run` leaves them out. `make every-point-report` runs them with `signoff sim` on the library that signoff judges and writes `reports/every_point.md`, and `EVERY_POINT_BENCHES` names a subset.

The report writes a record beside it, `reports/every_point.json`, which holds the SHA-256 of the merged library and of every per-cell library merged into it, and each bench's outcome with the points past the allowance and the worst share of each class. `make check` runs `basefetnet every-point check` on the committed record without simulating. It fails when a committed library of `cells.txt` differs from the recorded one, when a bench of the bench file failed, was not run or is missing, and when a point is past the allowance on an arc that `signoff/pending` does not name. A library committed without a fresh, passing every-point run therefore fails CI.

## How a library is made

1. `basefetnet sweep DEVICE` sweeps one transistor per length and width in one ngspice session over the voltage box and caches the channel current under the hash of the deck.
2. `basefetnet fit DEVICE` trains the network Ids = Vds W exp(NN) on the sweep with L-BFGS-B, over the whole voltage box at the widths of the committed C netlists, from a seeded start or, with `--transfer-from`, from the weights of another network of the same shape. `basefetnet search DEVICE` chooses the hidden widths: it computes the range of Equation 8 of the lead paper, trains candidates inside and past it side by side, and writes `reports/search_DEVICE.md`. `make models` sweeps the three devices, searches nfet_01v8 from seeded starts, pfet_01v8 with transfer from nfet_01v8 and pfet_01v8_hvt with transfer from pfet_01v8, continues each chosen candidate in a final fit, and writes `models/`, the search reports and `reports/transfer.md`. The final fit writes the best parameters so far to a checkpoint under `build/search/` every 1000 evaluations, which `heldout` can read while the fit runs. The committed networks record the command that made them, the hash of the sweep deck and the widths and lengths they were trained at, and the solver and the charge tables refuse any other width.
3. `basefetnet refine DEVICE --geometry L,W` refines the device network on the sweep of one cell geometry (`basefetnet sweep DEVICE --geometry L,W`, which steps the cell box finely) and writes `models/DEVICE/L{L}_W{W}.npz` with its start parameters and loss history. The `timing` configuration of the committed networks gives ten times the weight to the grid points whose foundry current reaches 100 nA per square, where the cells' delays are set, and to the points with Vgs at or below 0, where their leakage is set. `make geometries` refines every geometry that a committed C netlist or a fault uses, several side by side on `REFINE_THREADS` threads each, without refitting the devices, and `make models` runs it after the device fits. `basefetnet rerun MODEL` repeats a refinement's first evaluations from the start parameters in its file and fails unless the loss history matches the stored one.
4. `basefetnet heldout MODEL` compares a network with ngspice on the held-out grid of its sweep, per length, region and Vbs band. It fails with "gross error" when a held-out point of a trained geometry above 1 nA per square is off by more than a factor of 2, and with `--pending` when a missed figure to reach has no row in `signoff/pending`. `basefetnet gummel MODEL` sweeps Vds through zero about the channel midpoint and fails with "odd symmetry" or "derivative jump", and `basefetnet monotonic MODEL` counts where the current falls with Vgs (which fails the command), with Vds, or against the foundry's sign in L on a grid four times denser than the sweep. `make refit` sweeps again and refits each device on a subsample, and prints the refit's held-out figures beside the committed network's.
5. `basefetnet lib` characterises each cell on its capacitance-only netlist with the solver, the cell-geometry network of each instance's geometry and per-geometry charge tables, each checked against BSIM4's capacitances at one bias point when it is used. Like BSIM4 in ngspice at its default gmin, the solver puts 1e-12 S across each drain and source junction, which sets where a node between off devices rests, except in the leakage solution. The points of every arc, edge and side state of a cell are stepped together round by round, each point until its output has settled, and `--point-limit N` stops a run before a round that would pass N table points. Logic, timing senses and start states come from ngspice DC solutions with the foundry models. A cell or arc that `signoff/pending` names is not characterised. A point that fails in the solver leaves its arc without a table, and the cell's status file records the point and the reason.
6. Each per-cell library opens with the command that made it and the SHA-256 of the cell-geometry networks, the netlist and the solver and characterisation sources (every module `lib` imports and the SPICE deck templates). `make` commits the libraries and their status files under `liberty/tt/`, and `basefetnet check-stamps` fails when a committed library's stamp differs from the tree. CI characterises clkinv_8 and nor3_4 afresh (`lib --only`) and takes the committed libraries of the other cells, and `[[rebuilt]]` holds the fresh ones equal to the committed ones. `basefetnet merge` merges the per-cell libraries. `basefetnet check-pending` fails with "delay error" for every requested arc that has no table and no row in `signoff/pending`, for a row that names an arc or cell that has a table, and for a row that names one of our own accuracy gates once it is built.
7. `basefetnet proof power` compares our split of internal energy between the rise and fall edges with ngspice at the middle of every power table, within 10% of the cycle's energy. signoff judges only the sum of the two.
8. `signoff run` judges the merged library, and `basefetnet histograms` draws the timing errors of its items and of the kit comparison from its `report.json`.

## Commands

| Command | What it does |
| --- | --- |
| `basefetnet sweep DEVICE` | sweeps a device in ngspice and caches the bias table |
| `basefetnet fit DEVICE` | trains a network on the sweep, from a seeded start or `--transfer-from` another network |
| `basefetnet search DEVICE` | width search: the range of Equation 8, candidates trained side by side, the choice and `reports/search_DEVICE.md` |
| `basefetnet transfer-report` | evaluations to the same validation loss from a seeded and a transferred start, for `reports/transfer.md` |
| `basefetnet refine DEVICE --geometry L,W` | refines the device network on one cell geometry's sweep; `--all` refines every cell geometry, `--threads` shares each evaluation between threads without changing its result |
| `basefetnet rerun MODEL` | reruns a refinement's first evaluations and compares the loss history with the stored one |
| `basefetnet gummel MODEL` | odd symmetry of the current in Vds and the jumps of its first and second derivatives at Vds = 0, with a plot under `build/gummel` |
| `basefetnet monotonic MODEL` | counts of dIds/dVgs <= 0, dIds/dVds <= 0 and dIds/dL against the foundry's sign on a dense grid; `--pending` checks their rows |
| `basefetnet refit-figures REFIT --committed MODEL` | held-out figures of a CI refit beside the committed network's, never gated |
| `basefetnet heldout MODEL` | held-out figures of a network, its gross-error gate, and `--report` to write them; a cell-geometry network is measured inside and outside the cell box, and `--compare` measures another network on the same points |
| `basefetnet check-models MODEL...` | fails when a network records another sweep deck than the current one; `--report` writes its figures |
| `basefetnet charge DEVICE --w W --l L ...` | builds the charge table of one geometry and checks it against BSIM4's capacitances |
| `basefetnet extract CELL [--parasitics c]` | extracts a cell from the kit GDS with Magic; `--check-committed` and `--compare` check it |
| `basefetnet export-spice MODEL` | a network's channel current as an ngspice B-source subcircuit; the solver's charge, junction and GIDL functions are not carried yet (`signoff/pending`) |
| `basefetnet tran DECK --model nn\|foundry` | runs a deck with our solver and the networks, or with ngspice and the foundry models, and prints its `.meas` results in ngspice's layout; `--plot FILE.png` draws the waveforms |
| `basefetnet lib --cells cells.txt --corner tt` | characterises cells into `build/lib/tt/CELL.lib`, leaving out what `--pending` (default `signoff/pending`) names; `--arcs CELL:RELATED:OUTPUT[:EDGE]` limits it to arcs (and one output edge), `--only CELL...` to a sample whose other cells come from `--committed liberty`, and `--publish liberty` copies the results into the committed folder |
| `basefetnet check-stamps` | fails when a committed library's stamp of networks, netlist and sources differs from the tree |
| `basefetnet split-cause STATUS...` | solves the worst centre of each table that reached 13 points again with the step limits halved and says whether curvature or step noise kept it splitting; `make split-report` writes `reports/split_cause.md` |
| `basefetnet merge --corner tt` | merges the per-cell libraries |
| `basefetnet check-pending` | compares the arcs without a table with `signoff/pending`, and fails when a fault's target arc is listed without a row for the fault |
| `basefetnet proof power LIBERTY --cells cells.txt` | our split of internal energy between edges against ngspice |
| `basefetnet slow-edges deck POINTS LIBERTY...`, `slow-edges errors POINTS LIBERTY` | `deck` writes the ngspice deck of the bench `slow_edges` from its points, and `errors`, the bench's post, prints each point's library and ngspice values and the share of the arcs check's bound that its error takes |
| `basefetnet every-point decks LIBERTY...`, `every-point errors BENCH LIBERTY`, `every-point report [BENCH...]` | `decks` writes the deck of every arc and output edge and the bench file that the configuration includes, `errors`, each bench's post, prints the worst share of the arcs check's bound and the count of points past it for the grid points and the points between them, and `report` runs the benches with `signoff sim` and writes `reports/every_point.md` and its record `reports/every_point.json` |
| `basefetnet every-point check` | holds the committed libraries and the bench file to the committed record without simulating, prints one line a bench, and fails on a changed library, a failed, missing or unrun bench, or a point past the allowance on an arc that `signoff/pending` does not name |
| `basefetnet histograms REPORT_JSON` | timing-error histograms from signoff's report, to `reports/histograms.md` and plots under `build/histograms` |
| `basefetnet study-extraction CELL` | ngspice on the RC and C netlists against the kit's tables, figures only |
| `scripts/box_probe` | every single-input edge of the six target cells in ngspice against the voltage box of the networks; `make box-report` writes `reports/box_probe.md` |
| `scripts/bench_solver` | CPU time a point of our solver against ngspice on clkinv_8's tables, one core each; `--step-study` halves the step limits, and `make speed-report` writes `reports/speed.md` |

The Makefile and the fault entries of `signoff/basefetnet.toml` run the package as `build/venv/bin/python -m basefetnet` from the project's folder, so that a copy of the project runs its own sources. The console script `build/venv/bin/basefetnet` of the editable install always imports the sources of the clone it was installed from.

`sweep`, `heldout` and `check-models` take the cell widths from `netlists/c` under the project root (the folder holding `pyproject.toml`), from whatever folder they are started in, or from the folder given with `--netlists`. Their outputs and caches (`build/sweep`, `build/cache`) stay relative to the working folder, as every command's outputs do.

## Layout

| Path | Contents |
| --- | --- |
| `basefetnet/` | the package, with SPICE deck and Magic Tcl templates in `basefetnet/decks/` |
| `models/` | fitted networks, committed: `models/DEVICE.npz` for each device and `models/DEVICE/L*_W*.npz` for each cell geometry |
| `netlists/c/`, `netlists/rc/` | extracted cell netlists, generated and committed |
| `liberty/` | the per-cell libraries and status files that `make` writes, committed and stamped |
| `reports/` | short reports, each naming the command that made it and written by its own make target |
| `signoff/` | sign-off configuration, the locked limits, `pending`, the points and generated deck of the bench `slow_edges` in `signoff/benches/`, and the generated every-point bench file and decks (`signoff/benches/every_point.toml`, `signoff/benches/every_point/`) |
| `tests/` | pytest; `tests/cases/` holds inputs we wrote, `tests/fixtures/` files from elsewhere, `tests/faults/` the planted bugs that signoff's fault entries apply to a copy |
| `doc/` | the design review table and the changes to the plan |
