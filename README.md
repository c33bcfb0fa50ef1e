# Flowell

Flowell characterises the sky130_fd_sc_hd lpflow cells of an always-on domain under reverse
body bias and writes Liberty that OpenSTA and Yosys read. Every value in its libraries comes
from its own ngspice runs on the kit's transistor netlists. These netlists carry no wiring
capacitance and no drain or source area, so the libraries hold neither the parasitic delay of
the drawn cells nor the junction leakage of their diffusions. Netlists extracted from the
layout are left to a later release and stand in `signoff/pending` as
`release2:magic_extraction`. The design is given in `doc/method.rst`, and its review in
`doc/design_review.rst`.

## 1. Set-up

Two commands do all the set-up on a fresh machine, from the root of the checkout. Each installs
the Debian packages it needs when they are missing.

| command | effect |
|---|---|
| `make` | builds `flowell`, characterises every cell of `config/flowell.toml` at every corner, and merges one library a corner |
| `make test` | builds `flowell` and runs the unit tests |

The build uses gcc 12 with C++17, CMake in `build/cmake`, and Debian's Eigen, GoogleTest,
toml++, CLI11, fmt and OpenSSL. The tools in the following table must be on the machine, and
`PDK_ROOT` must hold sky130A.

| tool | used for |
|---|---|
| ngspice 45 | every simulation |
| OpenSTA (`sta`) and Yosys | reading the libraries, through `signoff` |
| `signoff` | the project's sign-off of its libraries |

## 2. Outputs

The outputs are listed in the following table.

| path | contents |
|---|---|
| `build/cells/CORNER/CELL.lib` | one complete library a cell and corner |
| `build/lib/CORNER/sky130_fd_sc_hd_flowell__CORNER.lib` | the merged library of a corner |
| `build/samples/*.lib` | one cell at two corners, compared with `liberty/` on every sign-off |
| `build/cache/` | simulated records of each corner block (`FLOWELL_CACHE` moves it) |

## 3. Corners

All corners use the typical process, VPWR = KAPWR = 1.80 V and VGND = 0 V. The wells are
biased as VNB = VGND − Vrbb and VPB = VPWR + Vrbb.

| corner | temperature (C) | Vrbb (V) |
|---|---:|---:|
| tt_027C_1v80 | 27 | 0.00 |
| tt_027C_1v80_rbb0v30 | 27 | 0.30 |
| tt_027C_1v80_rbb0v35 | 27 | 0.35 |
| tt_125C_1v80 | 125 | 0.00 |
| tt_125C_1v80_rbb0v30 | 125 | 0.30 |
| tt_125C_1v80_rbb0v35 | 125 | 0.35 |

At every corner each transistor of the six cells stays inside the range of the kit's device
models (`[[device_range]]` in `config/flowell.toml`) in every static state. The source is taken
as the terminal nearer the body's rail, which for the series devices of the isolation cells and
the latch is an inner node.

## 4. Other targets

| command | effect |
|---|---|
| `make grids` | refines each cell's grid and rewrites `config/grids/CELL.toml`; it must be run when a cell, a corner or the models change |
| `make samples` | copies the rebuilt samples into `liberty/` |
| `make crosscheck` | checks the merged libraries' internal energy and leakage, and the latch's setup, hold and pulse width, at one point against ngspice (`flowell crosscheck`), and every transistor's VBS, VDS and VGS in every leakage state at every corner against its model's range (`flowell range`) |
| `make check-ccs` | plays every output current vector of the merged libraries into its load in ngspice and checks each input pin's receiver capacitance against the transistor netlist, or that `signoff/pending` lists it as left out (`flowell playback`) |
| `make bench` | characterises every cell afresh on one core and writes points a second, core-minutes and the share of model loading by session kind to `reports/bench.md` |
| `scripts/bench --stages LOG...` | copies the stage table of each `.ci/run` log, with its commit, workers and cores, into the last section of `reports/bench.md` |
| `make CHARACTERISE_CELL=CELL` | characterises that cell alone, keeps the other cells' files as built and merges libraries of that cell alone; a later `make` characterises and merges every cell again |
| `make JOBS=N` | runs the sessions of every cell on one pool of N ngspice workers, the longest first (default: one a core, `nproc`) |

## 5. Sign-off

`signoff run signoff/flowell.toml` judges the libraries, and `.ci/run` runs it whole after a
fresh characterisation, `make crosscheck` and `make check-ccs`. Its last line is the verdict,
and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failing item stands in `signoff/pending`, the list of the parts
of the design that are not built yet.
