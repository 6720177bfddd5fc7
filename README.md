# basefetnet

basefetnet fits neural compact models to the sky130 transistors and characterises standard cells with them. Each device is swept in ngspice with the foundry models, a small physics-informed network is trained on the sweep with our own numpy code, and our own transient solver runs the networks on Magic-extracted cells to write Liberty. The Liberty is judged against ngspice with the foundry models and against the kit's shipped tables.

The first release covers `sky130_fd_sc_hd__clkinv_8` at the tt corner (25 C, 1.8 V). Everything the plan holds that is not built yet stands in `signoff/pending`, a row each.

## Set-up on a fresh machine

Two commands, from the top of a clone:

| Command | What it does |
| --- | --- |
| `make` | the main job: installs the Python packages into `build/venv`, characterises the cells in `cells.txt` at tt from the committed networks in `models/`, and merges them into `build/lib/basefetnet__tt_025C_1v80.lib` |
| `make check` | installs what the tests need, runs the unit tests, the extraction checks, the model hash check, characterisation, the accuracy report and, last, `signoff run signoff/basefetnet.toml` |

CI runs `.ci/run`, which installs what it uses, calls `make check`, prints each stage's wall time and prints `signoff/pending`.

## Tools the project needs

These come with the machine image and are not installed by the project:

| Tool | Used for |
| --- | --- |
| ngspice (ngspice-45) | device sweeps, charge tables, logic and reference timing with the foundry models |
| Magic 8.3 | extraction of the kit layout |
| OpenSTA (`sta`) and Yosys | reading the written Liberty in tests |
| `signoff` | the project's sign-off |

The kit is sky130A under `$PDK_ROOT` (default `/opt/pdk`). Python packages are pinned in `requirements.txt`. scipy is pinned at 1.17.1 because 1.18 needs Python 3.12 and this machine has Python 3.11.

## Sign-off

`signoff run signoff/basefetnet.toml` is the project's sign-off. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failed item stands in `signoff/pending`, and the library is not released while that list holds a row.

## Commands

| Command | What it does |
| --- | --- |
| `basefetnet sweep DEVICE` | sweeps a device in ngspice over the voltage box and caches the bias table |
| `basefetnet fit DEVICE` | trains the network on the sweep and writes `models/SHORT.npz` |
| `basefetnet charge DEVICE --w W --l L ...` | builds the charge table of one geometry and checks it against BSIM4's capacitances |
| `basefetnet extract CELL [--parasitics c]` | extracts a cell from the kit GDS with Magic |
| `basefetnet lib --cells cells.txt --corner tt` | characterises cells into `build/lib/tt/CELL.lib` |
| `basefetnet merge --corner tt` | merges the per-cell libraries |
| `basefetnet study-extraction CELL` | ngspice on the RC and C netlists against the kit's tables |
| `basefetnet compare-lib LIB --cells CELL` | our Liberty against ngspice at every grid point |

`make models` sweeps the devices and refits the networks, which are committed. `make netlists` extracts the cells again.

## Layout

| Path | Contents |
| --- | --- |
| `basefetnet/` | the package, with SPICE deck and Magic Tcl templates in `basefetnet/decks/` |
| `models/` | fitted networks, committed |
| `netlists/c/`, `netlists/rc/` | extracted cell netlists, generated and committed |
| `liberty/` | a small committed sample of the written library |
| `reports/` | short reports, each naming the command that made it |
| `signoff/` | sign-off configuration, the locked limits and `pending` |
| `tests/` | pytest; `tests/cases/` holds inputs we wrote, `tests/fixtures/` files from elsewhere, `tests/faults/` planted bugs |
| `doc/` | engineering notes and the design review table |
