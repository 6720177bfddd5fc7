# basefetnet

basefetnet fits neural compact models to the sky130 transistors and characterises standard cells with them. Each device is swept in ngspice with the foundry models, a small physics-informed network is trained on the sweep with our own numpy code, and our own transient solver runs the networks on Magic-extracted cells to write Liberty. The Liberty is judged against ngspice with the foundry models at every grid point and against the kit's shipped tables.

The first release covers `sky130_fd_sc_hd__clkinv_8` at the tt corner (25 C, 1.8 V). Everything the plan holds that is not built yet stands in `signoff/pending`, a row each.

## Set-up on a fresh machine

Two commands, from the top of a clone:

| Command | What it does |
| --- | --- |
| `make` | the main job: installs the Python packages into `build/venv`, characterises the cells in `cells.txt` at tt from the committed networks in `models/`, judges each cell against ngspice at every grid point, and merges the cells that pass into `build/lib/basefetnet__tt_025C_1v80.lib` |
| `make check` | installs what the tests need and runs the unit tests, the extraction checks, the network hash check, the main job, the check of `signoff/pending` and, last, `signoff run signoff/basefetnet.toml` |

CI runs `.ci/run`, which installs what it uses, calls `make check`, prints each stage's wall time and prints `signoff/pending`.

## Tools the project needs

These come with the machine image and are not installed by the project. `.ci/run` stops with a message naming any that is missing.

| Tool | Used for |
| --- | --- |
| ngspice (ngspice-45) | device sweeps, charge and junction tables, logic and reference timing with the foundry models |
| Magic 8.3 | extraction of the kit layout |
| OpenSTA (`sta`) and Yosys | reading back every written Liberty file |
| `signoff` | the project's sign-off |

The kit is sky130A under `$PDK_ROOT` (default `/opt/pdk`). Python packages are pinned in `requirements.txt`. scipy is pinned at 1.17.1, the newest release the package registry serves for Python 3.11 (1.18 needs Python 3.12).

## Sign-off

`signoff run signoff/basefetnet.toml` is the project's sign-off. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failed item stands in `signoff/pending`, and the library is not released while that list holds a row.

## How a library is made

1. `basefetnet sweep DEVICE` sweeps one transistor per length and width in one ngspice session over the voltage box and caches the channel current under the hash of the deck.
2. `basefetnet fit DEVICE` trains the network Ids = Vds W exp(NN) on the sweep with L-BFGS-B. `make models` runs four stages a device (a seeded start on a subsample, the whole sweep, and two focus stages on the bias planes where the cells work) and copies the result to `models/`. The committed networks record the command that made them and the hash of the sweep deck. They were made stage by stage with exactly these commands; `make models` has not been run end to end as one job.
3. `basefetnet lib` characterises each cell on its capacitance-only netlist with the solver, the networks and per-geometry charge tables. Logic, timing senses and start states come from ngspice DC solutions with the foundry models.
4. `basefetnet accept` runs ngspice with the foundry models at every grid point of every table, and compares pin capacitance, leakage and internal power. A cell that misses 5% or 2 ps anywhere is set aside (`CELL.lib.rejected`) and recorded with its worst error, and the report goes to `reports/accuracy_tt.md`.
5. `basefetnet merge` merges the cells that passed. `basefetnet check-pending` fails when a set-aside cell or arc is not named in `signoff/pending`, or when a row there names one that passed.

## Commands

| Command | What it does |
| --- | --- |
| `basefetnet sweep DEVICE` | sweeps a device in ngspice and caches the bias table |
| `basefetnet fit DEVICE` | trains a network on the sweep |
| `basefetnet check-models MODEL...` | fails when a network records another sweep deck than the current one; `--report` writes its figures |
| `basefetnet charge DEVICE --w W --l L ...` | builds the charge table of one geometry and checks it against BSIM4's capacitances |
| `basefetnet extract CELL [--parasitics c]` | extracts a cell from the kit GDS with Magic; `--check-committed` and `--compare` check it |
| `basefetnet lib --cells cells.txt --corner tt` | characterises cells into `build/lib/tt/CELL.lib` |
| `basefetnet accept --cells cells.txt` | judges each cell against ngspice at every grid point |
| `basefetnet merge --corner tt` | merges the per-cell libraries |
| `basefetnet check-pending` | compares the set-aside cells and arcs with `signoff/pending` |
| `basefetnet study-extraction CELL` | ngspice on the RC and C netlists against the kit's tables |
| `basefetnet compare-lib LIB --cells CELL` | any Liberty file against ngspice at every grid point |

## Layout

| Path | Contents |
| --- | --- |
| `basefetnet/` | the package, with SPICE deck and Magic Tcl templates in `basefetnet/decks/` |
| `models/` | fitted networks, committed |
| `netlists/c/`, `netlists/rc/` | extracted cell netlists, generated and committed |
| `liberty/` | a small committed sample of the written library |
| `reports/` | short reports, each naming the command that made it |
| `signoff/` | sign-off configuration, the locked limits and `pending` |
| `tests/` | pytest; `tests/cases/` holds inputs we wrote, `tests/fixtures/` files from elsewhere |
| `doc/` | the design review table and the changes to the plan |
